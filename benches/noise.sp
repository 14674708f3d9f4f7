* Brecyl noise estimate: what C1 stores in tracking and C2 stores in hold and amplify, from .noise
.include circuits/mdac_core.sp

* A 1 Tohm shunt on every node speeds up the operating point where open switches leave nodes
* nearly floating. Every node that is measured has its own DC path.
.option rshunt=1e12

* 0 tracking, 1 hold (C2 samples the output), 2 amplify with dk = 0
.param phase = 0
.param code = 32

* Boosted gate drive of a conducting bootstrapped switch, its gate load shared with the boost capacitor
.param boost = {0.9*vdd}

* Pass gain is 1 + C2/C1 = 2 at code 32
.csparam c2_over_c1 = 1

* Supplies and references, the top plates on VREFN as in the converter
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50
iref vdd iref 10u
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1 - slow)*vdd}
rslow slow_src slow 1k
rslowb slowb_src slowb 1k

* Switch controls of the phase under test
vtrke trke 0 {phase == 0 ? vdd : 0}
vtrksw trksw 0 {phase == 0 ? vdd : 0}
vtrkswb trkswb 0 {phase == 0 ? 0 : vdd}
vconv conv 0 {phase == 0 ? 0 : vdd}
vconvb convb 0 {phase == 0 ? vdd : 0}
vt2r t2r 0 {phase == 2 ? 0 : vdd}
vt2tp t2tp 0 {phase == 2 ? vdd : 0}
vb2o b2o 0 {phase == 2 ? 0 : vdd}
vb2ob b2ob 0 {phase == 2 ? vdd : 0}
vdz dz 0 {phase == 2 ? vdd : 0}
vdzb dzb 0 {phase == 2 ? 0 : vdd}
vph1 ph1 0 {phase == 1 ? vdd : 0}
vph1b ph1b 0 {phase == 1 ? 0 : vdd}
vph2 ph2 0 {phase == 1 ? 0 : vdd}
vph2b ph2b 0 {phase == 1 ? vdd : 0}
vhi hi 0 {vdd}
vlo lo 0 0

* Boosted gates of the conducting bootstrapped switches
* Nothing boosts a gate in a static analysis, so each one is driven from its switch's input side and
* follows it, as the boost capacitor makes it do. Off gates sit at ground, as their pull-downs leave them.
bgin_p xswinp.g 0 v = {phase == 0 ? 1 : 0} * (v(inp) + {boost})
bgin_n xswinn.g 0 v = {phase == 0 ? 1 : 0} * (v(inn) + {boost})
bgshort xcore.xswshort.g 0 v = {phase == 0 ? 1 : 0} * (v(outp) + {boost})
bgb1p xcore.xswb1p.g 0 v = {phase == 0 ? 0 : 1} * (v(outp) + {boost})
bgb1n xcore.xswb1n.g 0 v = {phase == 0 ? 0 : 1} * (v(outn) + {boost})
bgb2p xcore.xswb2p.g 0 v = {phase == 2 ? 0 : 1} * (v(outp) + {boost})
bgb2n xcore.xswb2n.g 0 v = {phase == 2 ? 0 : 1} * (v(outn) + {boost})
bgzp xcore.xswzp.g 0 v = {phase == 2 ? 1 : 0} * (v(vcm) + {boost})
bgzn xcore.xswzn.g 0 v = {phase == 2 ? 1 : 0} * (v(vcm) + {boost})

* Input at VCM through its source resistance
vin in_src 0 dc 0.55 ac 1
rinp in_src inp 500
rinn in_src inn 500

* DC paths for the nodes that the clocked circuit sets by stored charge
* Each goes through 1 Mohm and 1 MH, which holds the operating point against leakage at 125 C and is
* open from 100 kHz up, so it adds neither load nor noise in the band. The CMFB node follows the
* switched-capacitor steady state, the top plates the charge C1 holds at zero input, and the
* bridge nodes their reset level.
bcmc cmc_hold 0 v = (v(outp) + v(outn))/2 + v(vcmref) - v(vcm)
rcmc cmc_hold cmc_l 1meg
lcmc cmc_l cmc 1meg
btpp tpp_hold 0 v = v(outp) + v(vrefn) - v(vcm)
rtpp tpp_hold tpp_l 1meg
ltpp tpp_l tpp 1meg
btpn tpn_hold 0 v = v(outn) + v(vrefn) - v(vcm)
rtpn tpn_hold tpn_l 1meg
ltpn tpn_l tpn 1meg
rnbp vrefn nbp_l 1meg
lnbp nbp_l xcore.xhalfp.nb 1meg
rnbn vrefn nbn_l 1meg
lnbn nbn_l xcore.xhalfn.nb 1meg

.include benches/trim_lines.inc

* Stored voltages, differential: across C1 (bottom minus top plate) and across C2
ec1p c1_half 0 b1p tpp 1
ec1 c1_probe c1_half tpn b1n 1
ec2p c2_half 0 xcore.b2p xcore.xhalfp.top2 1
ec2 c2_probe c2_half xcore.xhalfn.top2 xcore.b2n 1

* Bias, input switches, sub-ADC in reset and the core
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vrefn vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb
+ trke trksw trkswb conv convb t2r t2tp b2o b2ob lo hi lo hi dz dzb ph1 ph1b ph2 ph2b t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 mdac_core
cb1p_w b1p 0 15f
cb1n_w b1n 0 15f

.control
set num_threads=1
set failed = 0

foreach phase 0 1 2
  alterparam phase = $phase
  reset

  * operating point check
  op
  let offsets = vector(5)
  let offsets[0] = abs((v(outp) + v(outn))/2 - v(vcm))
  let offsets[1] = abs(v(tpp) - v(vrefn))
  let offsets[2] = abs(v(tpn) - v(vrefn))
  let offsets[3] = abs(v(xcore.xhalfp.nb) - v(vrefn))
  let offsets[4] = abs(v(xcore.xhalfn.nb) - v(vrefn))
  echo "phase $phase: output common mode, top plates and bridge nodes off by $&offsets V"
  if vecmax(offsets) > 0.01
    set failed = 1
  end
  if $failed = 1
    echo "noise: operating point off in phase $phase"
    quit 1
  end

  * integrate the stored voltage
  if $phase = 0
    noise v(c1_probe) vin dec 20 100k 10G
    set sampled = "$&onoise_total"
  else
    noise v(c2_probe) vin dec 20 100k 10G
    let stored = onoise_total * c2_over_c1
    if $phase = 1
      set hold = "$&stored"
    else
      set amplify = "$&stored"
    end
  end
end

* Hold and amplify of the first cycle reach the input halved, those of pass k divided by 2^k,
* so the passes sum to (hold^2 + amplify^2) (1/4 + 1/16 + ...) = (hold^2 + amplify^2) / 3.
let input_uv = sqrt($sampled^2 + ($hold^2 + $amplify^2) / 3) * 1e6
let sampled_uv = $sampled * 1e6
let hold_uv = $hold * 1e6
let amplify_uv = $amplify * 1e6
echo "sampled_uv = $&sampled_uv"
echo "hold_uv = $&hold_uv"
echo "amplify_uv = $&amplify_uv"
echo "input_uv = $&input_uv"
.endc
.end
