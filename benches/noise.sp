* Brecyl noise estimate: the charge that the top-plate, bridge and C2 islands keep, from .noise

* The core is built here from its leaf cells with the connections of circuits/mdac_core.sp, except
* that each half's top-plate reference pin has its own 0 V sense source. That pin feeds the reset
* switches of the top plate, the bridge node and the C2 top plate, so its current integrates to the
* charge that those islands take. The product netlist cannot carry sense sources.
.option rshunt=1e12

* 0 tracking, 1 hold (C2 samples the output), 2 amplify with dk = 0
.param phase = 1
.param code = 32

* Boosted gate drive of a conducting bootstrapped switch, its gate load shared with the boost capacitor
.param boost = {0.9*vdd}

* Integration band
* The islands are reset once a conversion (11 clocks, T = 2 us, 8 us in slow mode), so a white
* current into an island, such as the shot noise of gate and junction leakage, gathers charge for
* at most T. Over T it gives the variance that .noise gives from 1/(2 pi^2 T) up (25 kHz, 6.3 kHz
* in slow mode), which is the lower end. The OTA's flicker noise below it, down to one bin of a
* 4096-point record (122 Hz), is left out; its size is in the design notes. The upper end lies a
* decade above the fastest corner of a switch with its island (about 1 GHz), where every spectrum
* falls as 1/f^2.
.csparam flow = {5.5e6/(11*2*3.14159265*3.14159265*(1 + 3*slow))}
.csparam fhigh = 10e9

* Island coefficients, filled in from the hold operating point before tracking and amplify run
.param cint = 1n
.param c2p = 800f
.param c2n = 800f
.param ct2p = 15f
.param ct2n = 15f
.param cbp = 60f
.param cbn = 60f
.param cselp = 200f
.param cseln = 200f
.param coffp = 200f
.param coffn = 200f
.param cnbp = 20f
.param cnbn = 20f
.param bridge_weight = 0.4
.csparam cint = {cint}
.csparam code = {code}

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
bgshort xswshort.g 0 v = {phase == 0 ? 1 : 0} * (v(outp) + {boost})
bgb1p xswb1p.g 0 v = {phase == 0 ? 0 : 1} * (v(outp) + {boost})
bgb1n xswb1n.g 0 v = {phase == 0 ? 0 : 1} * (v(outn) + {boost})
bgb2p xswb2p.g 0 v = {phase == 2 ? 0 : 1} * (v(outp) + {boost})
bgb2n xswb2n.g 0 v = {phase == 2 ? 0 : 1} * (v(outn) + {boost})
bgzp xswzp.g 0 v = {phase == 2 ? 1 : 0} * (v(vcm) + {boost})
bgzn xswzn.g 0 v = {phase == 2 ? 1 : 0} * (v(vcm) + {boost})

* Input at VCM through its source resistance
vin in_src 0 dc 0.55 ac 1
rinp in_src inp 500
rinn in_src inn 500

* DC paths for the nodes that the clocked circuit sets by stored charge
* Each goes through 1 Mohm and 1e10 H, which holds the operating point against leakage at 125 C and
* is open over the band (400 Tohm at 6.3 kHz against 20 Mohm for the islands, 60 Tohm against 130 Mohm at the 1 kHz of the hold transfers), so it adds neither
* load nor noise there. The CMFB node follows the switched-capacitor steady state, the top plates the
* charge C1 holds at zero input, and the bridge nodes their reset level.
bcmc cmc_hold 0 v = (v(outp) + v(outn))/2 + v(vcmref) - v(vcm)
rcmc cmc_hold cmc_l 1meg
lcmc cmc_l cmc 1e10
btpp tpp_hold 0 v = v(outp) + v(vrefn) - v(vcm)
rtpp tpp_hold tpp_l 1meg
ltpp tpp_l tpp 1e10
btpn tpn_hold 0 v = v(outn) + v(vrefn) - v(vcm)
rtpn tpn_hold tpn_l 1meg
ltpn tpn_l tpn 1e10
rnbp vrefn nbp_l 1meg
lnbp nbp_l xhalfp.nb 1e10
rnbn vrefn nbn_l 1meg
lnbn nbn_l xhalfn.nb 1e10

.include benches/trim_lines.inc

* Bias, input switches and sub-ADC in reset
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc
cb1p_w b1p 0 15f
cb1n_w b1n 0 15f

* MDAC core, each half with its own sensed top-plate reference
vsensep vrefn vtopp dc 0
vsensen vrefn vtopn dc 0
xota tpn tpp outp outn cmc cm1 cm1 vcmref vbn vbnc vbp vbpc vcm1 slow slowb trksw trkswb vdd 0 ota
xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
xhalfp vdd 0 tpp b1p b2p vtopp vrefp vrefn trke t2r t2tp hi lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 mdac
xhalfn vdd 0 tpn b1n b2n vtopn vrefp vrefn trke t2r t2tp hi lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 mdac
xswb1p outp b1p conv convb vdd 0 bootstrap_switch
xswb1n outn b1n conv convb vdd 0 bootstrap_switch
xswb2p outp b2p b2o b2ob vdd 0 bootstrap_switch
xswb2n outn b2n b2o b2ob vdd 0 bootstrap_switch
xswzp vcm b2p dz dzb vdd 0 bootstrap_switch
xswzn vcm b2n dz dzb vdd 0 bootstrap_switch
xswshort outp outn trksw trkswb vdd 0 bootstrap_switch
coutp_w outp 0 20f
coutn_w outn 0 20f
ccmc_w cmc 0 5f
ccm1_w cm1 0 5f

* Charge meters
* The sensed currents are integrated on cint with a noiseless 1 uS leak (corner 160 Hz). A
* smaller leak leaves these nodes at hundreds of volts, and the tracking operating point failed.
fchargep 0 chargep vsensep 1
fchargen 0 chargen vsensen 1
cchargep chargep 0 {cint}
cchargen chargen 0 {cint}
gleakp chargep 0 chargep 0 1u
gleakn chargen 0 chargen 0 1u

* Charges kept, differential, over cint
* Hold and amplify: C2's top plate, from its plate voltages, because the gate leakage of its own
* reset switch passes through the sensed pin without staying on the plate. In amplify it is the
* charge that C2's top plate takes from the top-plate island through xmt2tp.
* Tracking: the top-plate island plus the bridge island weighted by its hold transfer. The sensed
* charge also holds all of the bridge island and C2's top plate, which are taken out from their
* plate voltages (MIM and wire, and the drain of each reset switch).
bkept_track kept_track 0 v = v(chargep) - v(chargen)
+ - ({c2p}*(v(xhalfp.top2) - v(b2p)) + {ct2p}*v(xhalfp.top2) - {c2n}*(v(xhalfn.top2) - v(b2n)) - {ct2n}*v(xhalfn.top2))/{cint}
+ - (1 - {bridge_weight})*({cbp}*(v(xhalfp.nb) - v(b1p)) + {cselp}*(v(xhalfp.nb) - v(tpp)) + {coffp}*(v(xhalfp.nb) - v(vrefp)) + {cnbp}*v(xhalfp.nb)
+ - {cbn}*(v(xhalfn.nb) - v(b1n)) - {cseln}*(v(xhalfn.nb) - v(tpn)) - {coffn}*(v(xhalfn.nb) - v(vrefp)) - {cnbn}*v(xhalfn.nb))/{cint}
bkept_c2 kept_c2 0 v = -({c2p}*(v(xhalfp.top2) - v(b2p)) + {ct2p}*v(xhalfp.top2)
+ - {c2n}*(v(xhalfn.top2) - v(b2n)) - {ct2n}*v(xhalfn.top2))/{cint}

* Charge injected into each island for the hold transfers
iinjtpp 0 tpp dc 0 ac 0
iinjtpn 0 tpn dc 0 ac 0
iinjnbp 0 xhalfp.nb dc 0 ac 0
iinjnbn 0 xhalfn.nb dc 0 ac 0

.control
set num_threads=1

* Hold first, because its operating point gives the island capacitances and the hold transfers
* that the other two phases use.
foreach phase 1 0 2
  alterparam phase = $phase
  reset

  * operating point check, the first-stage outputs against the bias's vcm1 as in the stability deck
  op
  let offsets = vector(5)
  let offsets[0] = abs((v(outp) + v(outn))/2 - v(vcm))
  let offsets[1] = abs(v(tpp) - v(vrefn))
  let offsets[2] = abs(v(tpn) - v(vrefn))
  let offsets[3] = abs(v(xhalfp.nb) - v(vrefn))
  let offsets[4] = abs(v(xhalfn.nb) - v(vrefn))
  let first = vector(2)
  let first[0] = abs((v(xota.o1p) + v(xota.o1n))/2 - v(vcm1))
  let first[1] = abs(v(xota.o1p) - v(xota.o1n))
  echo "phase $phase: output common mode, top plates and bridge nodes off by $&offsets V, first stage off by $&first V"
  if vecmax(offsets) > 0.01 | vecmax(first) > 0.03
    echo "noise: operating point off in phase $phase (outputs, top plates and bridge nodes 10 mV, first stage 30 mV)"
    quit 1
  end

  if $phase = 1
    * island capacitances a side
    foreach half p n
      let c1_{$half} = 0
      foreach unit 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
        let c1_{$half} = c1_{$half} + @c.xhalf{$half}.xc1_{$unit}.c1[capacitance]
      end
      let c2_{$half} = 0
      foreach unit 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
        let c2_{$half} = c2_{$half} + @c.xhalf{$half}.xc2_{$unit}.c1[capacitance]
      end
      let cb_{$half} = @c.xhalf{$half}.xcb.c1[capacitance]
      let csel_{$half} = 0
      let coff_{$half} = 0
      let element = 0
      while element < 63
        set element = "$&element"
        if element < code
          let csel_{$half} = csel_{$half} + @c.xhalf{$half}.xce{$element}.c1[capacitance]
        else
          let coff_{$half} = coff_{$half} + @c.xhalf{$half}.xce{$element}.c1[capacitance]
        end
        let element = element + 1
      end
      let ct2_{$half} = 15e-15 + @n.xhalf{$half}.xmt2r.nsg13_lv_nmos[cjd] + @n.xhalf{$half}.xmt2r.nsg13_lv_nmos[cgdol] + @n.xhalf{$half}.xmt2tp.nsg13_lv_nmos[cjd] + @n.xhalf{$half}.xmt2tp.nsg13_lv_nmos[cgdol]
      let cnb_{$half} = 20e-15 + @n.xhalf{$half}.xmnb.nsg13_lv_nmos[cjd] + @n.xhalf{$half}.xmnb.nsg13_lv_nmos[cgdol]
    end
    let gates = @n.xota.xin_p.nsg13_lv_pmos[cgg]
    let switches = @n.xhalfp.xmtp.nsg13_lv_nmos[cjd] + @n.xhalfp.xmtp.nsg13_lv_nmos[cgdol] + @n.xhalfp.xmt2tp.nsg13_lv_nmos[cjs] + @n.xhalfp.xmt2tp.nsg13_lv_nmos[cgsol]
    let element = 0
    while element < code
      set element = "$&element"
      let switches = switches + @n.xhalfp.xmsel{$element}.nsg13_lv_nmos[cjd] + @n.xhalfp.xmsel{$element}.nsg13_lv_nmos[cjs] + @n.xhalfp.xmsel{$element}.nsg13_lv_nmos[cgg]
      let switches = switches + @n.xhalfp.xmoff{$element}.nsg13_lv_pmos[cjd]
      let element = element + 1
    end
    let c1_ff = c1_p*1e15
    let bridge_ff = cb_p*1e15
    let selected_ff = csel_p*1e15
    let unselected_ff = coff_p*1e15
    let gates_ff = gates*1e15
    let switches_ff = switches*1e15
    echo "island a side: C1 $&c1_ff fF, bridge $&bridge_ff fF, trim $&selected_ff fF selected and $&unselected_ff fF not, input-pair gate $&gates_ff fF, switches $&switches_ff fF"

    * tracking and amplify take these coefficients
    alterparam c2p = $&c2_p
    alterparam c2n = $&c2_n
    alterparam ct2p = $&ct2_p
    alterparam ct2n = $&ct2_n
    alterparam cbp = $&cb_p
    alterparam cbn = $&cb_n
    alterparam cselp = $&csel_p
    alterparam cseln = $&csel_n
    alterparam coffp = $&coff_p
    alterparam coffn = $&coff_n
    alterparam cnbp = $&cnb_p
    alterparam cnbn = $&cnb_n

    * hold transfers of charge into each island, differential, at 1 kHz
    alter @iinjtpp[acmag] = 1
    alter @iinjtpn[acmag] = -1
    ac lin 1 1k 1k
    set tp_plot = $curplot
    alter @iinjtpp[acmag] = 0
    alter @iinjtpn[acmag] = 0
    alter @iinjnbp[acmag] = 1
    alter @iinjnbn[acmag] = -1
    ac lin 1 1k 1k
    alter @iinjnbp[acmag] = 0
    alter @iinjnbn[acmag] = 0
    let out_tp = {$tp_plot}.v(outp) - {$tp_plot}.v(outn)
    let out_nb = v(outp) - v(outn)
    let transfer = mag(out_tp)*2*pi*1e3/2
    let weight = real(out_nb/out_tp)
    let c1_effective_ff = 1e15/transfer
    set transfer = "$&transfer"
    set weight = "$&weight"
    echo "hold transfer: effective C1 $&c1_effective_ff fF a side, bridge island weight $&weight"
    if weight < 0.05 | weight > 0.95 | c1_effective_ff < 400 | c1_effective_ff > 1200
      echo "noise: hold transfers out of range"
      quit 1
    end
    alterparam bridge_weight = $weight
    reset
  end

  * integrate the kept charge and refer it through the hold transfer
  if $phase = 0
    noise v(kept_track) vin dec 20 $&flow $&fhigh 1
    let sampled = onoise_total*cint*$transfer
    set sampled = "$&sampled"
  end
  if $phase = 1
    noise v(kept_c2) vin dec 20 $&flow $&fhigh 1
    let held = onoise_total*cint*$transfer
    set hold = "$&held"
  end
  if $phase = 2
    noise v(kept_c2) vin dec 20 $&flow $&fhigh 1
    let amplified = onoise_total*cint*$transfer
    set amplify = "$&amplified"
  end

  * input pair's share of the phase's noise power, in percent
  let pair = 0
  foreach device xin_p xin_n
    let pair = pair + onoise_total_n.xota.{$device}.nsg13_lv_pmos_idid^2 + onoise_total_n.xota.{$device}.nsg13_lv_pmos_ididedge^2 + onoise_total_n.xota.{$device}.nsg13_lv_pmos_flicker^2
  end
  let pair_pct = 100*pair/onoise_total^2
  if $phase = 0
    echo "sampled_pair_pct = $&pair_pct"
  end
  if $phase = 1
    echo "hold_pair_pct = $&pair_pct"
  end
  if $phase = 2
    echo "amplify_pair_pct = $&pair_pct"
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
