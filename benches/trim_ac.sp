* Brecyl residue gain of trim codes code to last_code, MDAC core held in amplify with dk = -1 and +1
.include circuits/mdac_core.sp

* A 1 Tohm shunt on every node about halves the time of each operating point at -40 C, where
* the open switches leave nodes nearly floating. Every node that is measured has its own DC path.
.option rshunt=1e12
.param code = 0
.param last_code = 63
.param sweep = 1
.param states = 2

* Boosted gate drive of a conducting bootstrapped switch, its gate load shared with the boost capacitor
.param boost = {0.9*vdd}

* Supplies and references; VREFN carries the test signal into the C2 that the DAC state takes to it
* VREFP stays quiet because it also holds the unselected trim elements, and the top plates get a
* quiet source of their own so that no signal leaks in through their open switches.
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 dc 0.3 ac 1
vtop vtop_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rtop vtop_src vtop 50
rcm vcm_src vcm 50
iref vdd iref 10u

* Static controls for the amplify phase of a conversion cycle, CMFB in phase 2
vhi hi 0 {vdd}
vlo lo 0 0

* DAC state, dk = -1 to start with
* A signal on one side alone swings the top plates in common mode by about half the output, and
* the trim network's code-dependent load to ground then enters the gain through each half's own
* mismatch. With states = 2 each code is taken in both DAC states and the two gains are averaged,
* which is the gain of the antisymmetric drive of a conversion. Matched halves give the same gain
* in either state, so a nominal run takes dk = -1 alone.
vdp dp 0 0
vdpb dpb 0 {vdd}
vdm dm 0 {vdd}
vdmb dmb 0 0
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1 - slow)*vdd}
rslow slow_src slow 1k
rslowb slowb_src slowb 1k

* Boosted gates of the C1 bottom-plate switches, which close the feedback loop
* Nothing boosts a gate in a static analysis, so each is driven from the output that boosts it.
bgb1p xcore.xswb1p.g 0 v = v(outp) + {boost}
bgb1n xcore.xswb1n.g 0 v = v(outn) + {boost}

* DC paths for the nodes that the clocked circuit sets by stored charge
* Each goes through 1 Mohm and 1 MH, which holds the operating point against leakage at 125 C and is
* open at the test frequency. The CMFB node follows the switched-capacitor steady state, the top
* plates the charge C1 holds for a zero residue, and the bridge nodes their reset level.
bcmc cmc_hold 0 v = (v(outp) + v(outn))/2 + v(vcmref) - v(vcm)
rcmc cmc_hold cmc_l 1meg
lcmc cmc_l cmc 1meg
btpp tpp_hold 0 v = v(outp) + v(vtop) - v(vcm)
rtpp tpp_hold tpp_l 1meg
ltpp tpp_l tpp 1meg
btpn tpn_hold 0 v = v(outn) + v(vtop) - v(vcm)
rtpn tpn_hold tpn_l 1meg
ltpn tpn_l tpn 1meg
rnbp vtop nbp_l 1meg
lnbp nbp_l xcore.xhalfp.nb 1meg
rnbn vtop nbn_l 1meg
lnbn nbn_l xcore.xhalfn.nb 1meg

.include benches/trim_lines.inc

* Bias and core
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vtop vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb
+ lo lo hi hi lo lo hi lo hi dp dpb dm dmb lo hi lo hi hi lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 mdac_core

* Loads on the C1 bottom plates: input switches off, sub-ADC in reset
vin vin 0 0.55
xswinp vin b1p lo hi vdd 0 bootstrap_switch
xswinn vin b1n lo hi vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc
cb1p_w b1p 0 15f
cb1n_w b1n 0 15f

* Trim lines go high one at a time from the first code, so no code needs a new parse
.csparam vhigh = {vdd}
.csparam first = {code}
.csparam last = {last_code}
.csparam sweep = {sweep}
.csparam states = {states}

.control
set num_threads=1

* operating point check in both DAC states
* With sweep = 0 the deck stops after dk = -1 and leaves its node voltages, which the bench feeds
* back as .nodeset lines. Each code's operating point then starts next to its answer and needs a
* few Newton steps in place of gmin stepping. Every later session checks both states.
let offsets = vector(6) * 0
op
let offsets[0] = abs((v(outp) + v(outn))/2 - v(vcm))
let offsets[1] = abs(v(tpp) - v(vtop))
let offsets[2] = abs(v(tpn) - v(vtop))
if sweep = 0
  echo "output common mode and top plates off by $&offsets V"
  if vecmax(offsets) > 0.01
    echo "trim_ac: operating point off"
    quit 1
  end
  print all > op_nodes.txt
  quit 0
end
if states > 1
  alter vdp dc = $&vhigh
  alter vdpb dc = 0
  alter vdm dc = 0
  alter vdmb dc = $&vhigh
  op
  let offsets[3] = abs((v(outp) + v(outn))/2 - v(vcm))
  let offsets[4] = abs(v(tpp) - v(vtop))
  let offsets[5] = abs(v(tpn) - v(vtop))
  alter vdp dc = 0
  alter vdpb dc = $&vhigh
  alter vdm dc = $&vhigh
  alter vdmb dc = 0
end
echo "output common mode and top plates off by $&offsets V"
if vecmax(offsets) > 0.01
  echo "trim_ac: operating point off"
  quit 1
end

* Loop vectors in the constants plot, so every ac plot sees them. A phase more than one degree
* from 180 means a switch in the loop is not fully on, and its gain is not the network's.
setplot const
let count = last - first + 1
let gains = vector(count)
let codes = vector(count)
let magnitude = 0
let k = first
while k <= last
  if k > first
    let line = k - 1
    alter vt$&line dc = $&vhigh
  end

  * dk = -1, signal into the p side
  ac lin 1 10k 10k
  let transfer = v(outp, outn) / v(vrefn)
  let phase_error = abs(180 - abs(ph(transfer)) * 180 / pi)
  if phase_error > 1
    echo "trim_ac: code $&k, dk = -1, phase $&phase_error degrees from 180"
    quit 1
  end
  let magnitude = mag(transfer)

  * dk = +1, signal into the n side
  if states > 1
    alter vdp dc = $&vhigh
    alter vdpb dc = 0
    alter vdm dc = 0
    alter vdmb dc = $&vhigh
    ac lin 1 10k 10k
    let transfer = v(outn, outp) / v(vrefn)
    let phase_error = abs(180 - abs(ph(transfer)) * 180 / pi)
    if phase_error > 1
      echo "trim_ac: code $&k, dk = +1, phase $&phase_error degrees from 180"
      quit 1
    end
    alter vdp dc = 0
    alter vdpb dc = $&vhigh
    alter vdm dc = $&vhigh
    alter vdmb dc = 0
    let magnitude = (magnitude + mag(transfer)) / 2
  end

  let index = k - first
  let gains[index] = 1 + magnitude
  let codes[index] = k
  let k = k + 1
end

* A plot of its own, so the gains are written as rows and not against the one-point ac scale
setplot new
let code = const.codes
let gain = const.gains
set wr_singlescale
set wr_vecnames
wrdata gains.dat gain
.endc
.end
