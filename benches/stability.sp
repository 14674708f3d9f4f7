* Brecyl OTA and common-mode loop stability on the MDAC core, in every configuration of a conversion
.include circuits/mdac_core.sp

.option method=gear reltol=1e-4
* 1 Tohm on every node: the clocked parts left floating here (comparator latches, the boost
* nodes of open switches) otherwise cost minutes of gmin stepping at slow_cold.
.option rshunt=1e12

* supplies, references and mode pins
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1 - slow)*vdd}
rslow slow_src slow 1k
rslowb slowb_src slowb 1k

* One configuration of the core with its own bias, because the OTA feeds the CMFB reference
* diode in the bias. The sub-ADC sits on the C1 bottom plates and the input switches on b1p and
* b1n as in the converter, and its clock is high from the decision window through amplify. Every
* conducting bootstrapped switch has its gate held at the boosted level, 0.9 vdd above the 0.55 V
* it passes, and an open one at ground, where its pull-down holds it.
*
* DC paths: 1 kohm in series with 1 MegH ties the floating top plates, bridge nodes and C2 top
* plates to VREFN, where tracking left them, and cmc to the level where the switched-capacitor
* CMFB settles (cmc - ocm = vcmref - VCM). The inductor is a short for the operating point and
* over 600 Gohm at 100 kHz, so it adds nothing in the band. A resistor alone either leaks or,
* large enough to stay out of the band, lets junction leakage move the node at 125 C.
*
* Loops are broken at the split pins of the core (top plate to OTA gate, cmc to its gate, cm1
* to its gates) with Tian's two injections: vz in series, iz into the gate side.
.subckt loop_case vdd vrefp vrefn vcm slow slowb trke_on=0 trksw_on=0 conv_on=0 t2r_on=0 t2tp_on=0 b2o_on=0 dp_on=0 dm_on=0 dz_on=0 ph1_on=0 ph2_on=0 clk_on=0
.param boosted = {0.55 + 0.9*vdd}
vtrke trke 0 {trke_on*vdd}
vtrksw trksw 0 {trksw_on*vdd}
vtrkswb trkswb 0 {(1 - trksw_on)*vdd}
vconv conv 0 {conv_on*vdd}
vconvb convb 0 {(1 - conv_on)*vdd}
vt2r t2r 0 {t2r_on*vdd}
vt2tp t2tp 0 {t2tp_on*vdd}
vb2o b2o 0 {b2o_on*vdd}
vb2ob b2ob 0 {(1 - b2o_on)*vdd}
vdp dp 0 {dp_on*vdd}
vdpb dpb 0 {(1 - dp_on)*vdd}
vdm dm 0 {dm_on*vdd}
vdmb dmb 0 {(1 - dm_on)*vdd}
vdz dz 0 {dz_on*vdd}
vdzb dzb 0 {(1 - dz_on)*vdd}
vph1 ph1 0 {ph1_on*vdd}
vph1b ph1b 0 {(1 - ph1_on)*vdd}
vph2 ph2 0 {ph2_on*vdd}
vph2b ph2b 0 {(1 - ph2_on)*vdd}
vclk clk 0 {clk_on*vdd}
vlo lo 0 0

* trim code 32
.param code = 32
.include benches/trim_lines.inc

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
iiref vdd iref 10u
xcore vdd 0 b1p b1n outp outn tpp tpn gtpp gtpn cmc cmcg cm1 cm1g vrefn
+ vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb trke trksw trkswb
+ conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb ph1 ph1b ph2 ph2b t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core
xswinp in b1p trksw trkswb vdd 0 bootstrap_switch
xswinn in b1n trksw trkswb vdd 0 bootstrap_switch
vin in_src 0 0.55
rin in_src in 500
xsub b1p b1n vrefp vrefn clk lo h hb l lb vdd 0 subadc

* boosted gates
vg_xswb1p xcore.xswb1p.g 0 {conv_on*boosted}
vg_xswb1n xcore.xswb1n.g 0 {conv_on*boosted}
vg_xswb2p xcore.xswb2p.g 0 {b2o_on*boosted}
vg_xswb2n xcore.xswb2n.g 0 {b2o_on*boosted}
vg_xswzp xcore.xswzp.g 0 {dz_on*boosted}
vg_xswzn xcore.xswzn.g 0 {dz_on*boosted}
vg_xswshort xcore.xswshort.g 0 {trksw_on*boosted}
vg_xswinp xswinp.g 0 {trksw_on*boosted}
vg_xswinn xswinn.g 0 {trksw_on*boosted}

* DC paths
rdc_tpp tpp dc_tpp 1k
ldc_tpp dc_tpp vrefn 1meg
rdc_tpn tpn dc_tpn 1k
ldc_tpn dc_tpn vrefn 1meg
rdc_nbp xcore.xhalfp.nb dc_nbp 1k
ldc_nbp dc_nbp vrefn 1meg
rdc_nbn xcore.xhalfn.nb dc_nbn 1k
ldc_nbn dc_nbn vrefn 1meg
rdc_t2p xcore.xhalfp.top2 dc_t2p 1k
ldc_t2p dc_t2p vrefn 1meg
rdc_t2n xcore.xhalfn.top2 dc_t2n 1k
ldc_t2n dc_t2n vrefn 1meg
ecmc cmc_src 0 vol='v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)'
rdc_cmc cmc_src dc_cmc 1k
ldc_cmc dc_cmc cmc 1meg

* loop breaks
vzp gtpp tpp dc 0 ac 0
vzn gtpn tpn dc 0 ac 0
izp 0 gtpp dc 0 ac 0
izn 0 gtpn dc 0 ac 0
vzc cmcg cmc dc 0 ac 0
izc 0 cmcg dc 0 ac 0
vz1 cm1g cm1 dc 0 ac 0
iz1 0 cm1g dc 0 ac 0
.ends loop_case

* Configurations, numbered 0 ap, 1 a0, 2 h, 3 w, 4 t:
* ap  amplify, dk = +1: C2 bottom plates on VREFP (p) and VREFN (n) through xmup and xmdn
* a0  amplify, dk = 0: C2 bottom plates on VCM through the bootstrapped xswz
* h   hold: C2 sampling the outputs onto VREFN
* w   decision window: C2 top plates open, bottom plates still on the outputs
* t   tracking: top plates on VREFN, outputs and first-stage outputs shorted
* Amplify with dk = -1 is the mirror image of dk = +1 in a matched core, and gave the same margins
* to 0.001 degree, so it is not simulated.
* Each configuration is solved on its own. Five cores in one operating point failed at slow_cold
* and fell back to a transient operating point that left the outputs 0.49 V off.
.param case = 0
xcase vdd vrefp vrefn vcm slow slowb loop_case
+ trke_on={case == 4 ? 1 : 0} trksw_on={case == 4 ? 1 : 0} conv_on={case < 4 ? 1 : 0}
+ t2r_on={(case == 2 || case == 4) ? 1 : 0} t2tp_on={case < 2 ? 1 : 0} b2o_on={case >= 2 ? 1 : 0}
+ dp_on={case == 0 ? 1 : 0} dm_on=0 dz_on={case == 1 ? 1 : 0}
+ ph1_on={case >= 2 ? 1 : 0} ph2_on={case < 2 ? 1 : 0} clk_on={(case < 2 || case == 3) ? 1 : 0}

.control
set num_threads=1
set cases = ( ap a0 h w t )
setplot const
let worst = vector(3)
let worst_case = vector(3)
let worst[0] = 1e3
let worst[1] = 1e3
let worst[2] = 1e3
let worst_case[0] = -1
let worst_case[1] = -1
let worst_case[2] = -1
set worst_name_0 = none
set worst_name_1 = none
set worst_name_2 = none
let index = 0

foreach case $cases
  setplot const
  set number = "$&index"
  alterparam case = $number
  reset

  * operating point, every check preset to fail so a missing vector fails it too
  op
  let ocm_mv = 1e3
  let tp_mv = 1e3
  let o1cm_mv = 1e3
  let o1d_mv = 1e3
  let ocm_mv = ((v(xcase.outp) + v(xcase.outn))/2 - 0.55)*1e3
  let tp_mv = ((v(xcase.tpp) + v(xcase.tpn))/2 - v(vrefn))*1e3
  let o1cm_mv = ((v(xcase.xcore.xota.o1p) + v(xcase.xcore.xota.o1n))/2 - v(xcase.vcm1))*1e3
  let o1d_mv = (v(xcase.xcore.xota.o1p) - v(xcase.xcore.xota.o1n))*1e3
  echo "op $case: ocm $&ocm_mv mV, top plates $&tp_mv mV, o1 cm $&o1cm_mv mV, o1 diff $&o1d_mv mV"
  if (abs(ocm_mv) gt 10) | (abs(tp_mv) gt 10) | (abs(o1cm_mv) gt 30) | (abs(o1d_mv) gt 30)
    echo "error: operating point off in $case (output common mode 10 mV, top plates 10 mV, o1 30 mV)"
    quit 1
  end

  * Each loop takes two sweeps, one for each injection. The differential and output CMFB loops
  * share their sweeps, because in a matched core a differential injection leaves the common mode
  * alone and a common-mode one the difference (the dk = +1 case is not symmetric, and its margins
  * moved by 0.1 degree when the sweeps were merged). Tracking has no differential loop.
  foreach kind v i
    if index < 4
      alter @{$kind}.xcase.{$kind}zp[acmag] = 1
      alter @{$kind}.xcase.{$kind}zn[acmag] = -1
    end
    alter @{$kind}.xcase.{$kind}zc[acmag] = 1
    ac dec 20 100k 3g
    set loop0_{$kind} = $curplot
    set loop1_{$kind} = $curplot
    alter @{$kind}.xcase.{$kind}zp[acmag] = 0
    alter @{$kind}.xcase.{$kind}zn[acmag] = 0
    alter @{$kind}.xcase.{$kind}zc[acmag] = 0
    alter @{$kind}.xcase.{$kind}z1[acmag] = 1
    ac dec 20 100k 3g
    set loop2_{$kind} = $curplot
    alter @{$kind}.xcase.{$kind}z1[acmag] = 0
  end

  * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i/(1 - i) with i through vz
  * Loops: 0 differential, 1 output CMFB, 2 first-stage common mode.
  foreach loop 0 1 2
    if $loop > 0 | index < 4
    if $loop = 0
      setplot $loop0_i
      let tv = -1*({$loop0_v}.v(xcase.tpp) - {$loop0_v}.v(xcase.tpn))/({$loop0_v}.v(xcase.gtpp) - {$loop0_v}.v(xcase.gtpn))
      let iz = (i(v.xcase.vzp) - i(v.xcase.vzn))/2
    end
    if $loop = 1
      setplot $loop1_i
      let tv = -1*{$loop1_v}.v(xcase.cmc)/{$loop1_v}.v(xcase.cmcg)
      let iz = i(v.xcase.vzc)
    end
    if $loop = 2
      setplot $loop2_i
      let tv = -1*{$loop2_v}.v(xcase.cm1)/{$loop2_v}.v(xcase.cm1g)
      let iz = i(v.xcase.vz1)
    end
    let ti = iz/(1 - iz)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let mag = db(t)
    let phase = 180/pi*cph(t)
    let fc = -1
    let ph = -1e3
    let low = -1e3
    meas ac fc when mag=0 fall=1
    meas ac ph find phase when mag=0 fall=1
    meas ac low find mag at=100k

    * the unwrapped phase can start a turn away, so the margin is taken modulo 360
    let pm = 180 + ph
    let pm = pm - 360*floor((pm + 180)/360)
    let fc_mhz = fc/1e6
    echo "loop $loop in $case: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm deg"
    set margin = "$&pm"
    setplot const
    if $margin < worst[$loop]
      let worst[$loop] = $margin
      let worst_case[$loop] = index
      set worst_name_{$loop} = $case
    end
    end
  end
  setplot const
  let index = index + 1
end

* worst of each loop and the configuration it came from (index in ap a0 h w t)
setplot const
if worst_case[0] < 0 | worst_case[1] < 0 | worst_case[2] < 0
  echo "error: a loop was not measured in any configuration"
  quit 1
end
echo "worst margins: differential in $worst_name_0, output CMFB in $worst_name_1, first-stage CM in $worst_name_2"
let ota_pm_deg = worst[0]
let cmc_pm_deg = worst[1]
let cm1_pm_deg = worst[2]
let cmfb_pm_deg = min(worst[1], worst[2])
let ota_case = worst_case[0]
let cmc_case = worst_case[1]
let cm1_case = worst_case[2]
echo "cmc_pm_deg = $&cmc_pm_deg"
echo "cm1_pm_deg = $&cm1_pm_deg"
echo "ota_case = $&ota_case"
echo "cmc_case = $&cmc_case"
echo "cm1_case = $&cm1_case"
echo "ota_pm_deg = $&ota_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
