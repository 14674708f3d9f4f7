* Brecyl residue settling: a full-reference residue step in one amplify phase
.include circuits/mdac_core.sp
.option method=gear reltol=1e-4 itl4=40

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param digit = -1
.param code = 32

* Sampling at the sixth rising edge, then phase 1 and a phase 2 held for the reference
* The reference is taken 250 ns into the phase (four times that in slow mode, which scales time
* by four), because over longer holds the floating CMFB node leaks at 125 C.
.param tsample = {tfirst + 5*tclk}
.param tref = {250n*(1 + 3*slow)}
.param tend = {tsample + tclk/2 + tref}

* The core supply comes up in one clock period and the run starts from zero charge, because the
* latches of the clock generator have no preferred state for an operating point.
vdd vdd 0 pwl(0 0 {tclk} {vdd})
* A corner of this source every 1/200 of the supply ramp, so that the time step stays short
* while the supply passes 0.5 V, where the two-phase loop of the clock generator resolves.
* Longer steps there left Newton with no solution at any shorter step (see the design notes).
vpace pace 0 pulse(0 1 0 {tclk/200} {tclk/200} {tclk/200} {tclk/50} 50)
rpace pace 0 1meg
vddb vddb 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50
iref vddb iref 10u
vslow slow_src 0 {slow*vdd}
rslow slow_src slowin 1k

* Clock through a kit inverter; the source is its complement
vclk clk_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + 0.2n} 0
+ {tfirst + tclk/2} 0 {tfirst + tclk/2 + 0.2n} {vdd}
+ {tfirst + tclk} {vdd} {tfirst + tclk + 0.2n} 0
+ {tfirst + 1.5*tclk} 0 {tfirst + 1.5*tclk + 0.2n} {vdd}
+ {tfirst + 2*tclk} {vdd} {tfirst + 2*tclk + 0.2n} 0
+ {tfirst + 2.5*tclk} 0 {tfirst + 2.5*tclk + 0.2n} {vdd}
+ {tfirst + 3*tclk} {vdd} {tfirst + 3*tclk + 0.2n} 0
+ {tfirst + 3.5*tclk} 0 {tfirst + 3.5*tclk + 0.2n} {vdd}
+ {tfirst + 4*tclk} {vdd} {tfirst + 4*tclk + 0.2n} 0
+ {tfirst + 4.5*tclk} 0 {tfirst + 4.5*tclk + 0.2n} {vdd}
+ {tsample} {vdd} {tsample + 0.2n} 0
+ {tsample + tclk/2} 0 {tsample + tclk/2 + 0.2n} {vdd}
+ {tend} {vdd} {tend + 0.2n} 0)
xclkdrv clk clk_src vddb 0 sg13g2_inv_4

* The input switches stay open for the first two clock periods, so that their boost capacitors
* charge before tracking, as in operation. Tracking then lasts five cycles and ends at the sampling
* edge, as the logic gives it.
vtrk trk_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + 0.2n} 0 {tsample + 0.5n} 0 {tsample + 0.7n} {vdd})
xtrkdrv trk trk_src vddb 0 sg13g2_inv_2

* The bench sets the digit in place of the sub-ADC: -1 gives h = l = 0, +1 gives h = l = 1
vh h_src 0 {digit > 0 ? vdd : 0}
vl l_src 0 {digit > 0 ? vdd : 0}
rh h_src h 1k
rl l_src l 1k

* Zero input, so the residue is digit x -Vref, the full reference
vin in_src 0 0.55
rinp in_src inp 500
rinn in_src inn 500

.include benches/trim_lines.inc

* Bias, phases and core, loaded by the input switches and the sub-ADC as in the converter
vzsel zsel 0 0
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xclock clk trk h l slowin trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb
+ ph1 ph1b ph2 ph2b compclk slow slowb vdd 0 clockgen
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn compclk zsel hs hsb ls lsb vdd 0 subadc
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vrefn vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb
+ trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb ph1 ph1b ph2 ph2b t0 t1 t2 t3
+ t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53
+ t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core

* End of the amplify phase as the clock gives it, and of the same phase held
* Nothing in the circuit knows of the longer phase before its clock edge, so the run up to the
* normal phase end is the normal run.
.csparam tstep = {tclk/200}
.csparam tfinal = {tsample + tclk - 1n}
.csparam treference = {tend - 1n}
.csparam tstop = {tend + 2n}

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran $&tstep $&tstop uic
let out = v(outp) - v(outn)

* output common mode at the phase end
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_error find cm at=$&tfinal
echo "output common mode $&cm_error V off VCM"
if abs(cm_error) > 0.01
  echo "settling: output common mode off"
  quit 1
end

* The circuit is symmetric, so the step to +Vref stands for both signs.
meas tran normal find out at=$&tfinal
meas tran reference find out at=$&treference
let error_uv = abs(normal - reference) * 1e6
echo "final_v = $&reference"
echo "error_uv = $&error_uv"
.endc
.end
