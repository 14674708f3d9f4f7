* Brecyl residue settling: a full-reference residue step in one amplify phase
.include circuits/mdac_core.sp
.option method=gear reltol=1e-4 itl4=40

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param stretch = 1
.param digit = -1

* Sampling at the sixth rising edge, then phase 1 and a phase 2 stretched by the factor
.param tsample = {tfirst + 5*tclk}
.param tend = {tsample + tclk/2 + stretch*tclk/2}

* The core supply comes up in 50 ns and the run starts from zero charge, because the latches of
* the clock generator have no preferred state for an operating point. Tracking lasts five cycles.
vdd vdd 0 pwl(0 0 50n {vdd})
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

* Tracking ends at the sampling edge, as the logic gives it
vtrk trk_src 0 pwl(0 0 {tsample + 0.5n} 0 {tsample + 0.7n} {vdd})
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

* Trim at mid-code
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 {vdd}
vt8 t8 0 {vdd}
vt9 t9 0 {vdd}
vt10 t10 0 {vdd}
vt11 t11 0 {vdd}
vt12 t12 0 {vdd}
vt13 t13 0 {vdd}
vt14 t14 0 {vdd}
vt15 t15 0 {vdd}
vt16 t16 0 {vdd}
vt17 t17 0 {vdd}
vt18 t18 0 {vdd}
vt19 t19 0 {vdd}
vt20 t20 0 {vdd}
vt21 t21 0 {vdd}
vt22 t22 0 {vdd}
vt23 t23 0 {vdd}
vt24 t24 0 {vdd}
vt25 t25 0 {vdd}
vt26 t26 0 {vdd}
vt27 t27 0 {vdd}
vt28 t28 0 {vdd}
vt29 t29 0 {vdd}
vt30 t30 0 {vdd}
vt31 t31 0 {vdd}
vt32 t32 0 0
vt33 t33 0 0
vt34 t34 0 0
vt35 t35 0 0
vt36 t36 0 0
vt37 t37 0 0
vt38 t38 0 0
vt39 t39 0 0
vt40 t40 0 0
vt41 t41 0 0
vt42 t42 0 0
vt43 t43 0 0
vt44 t44 0 0
vt45 t45 0 0
vt46 t46 0 0
vt47 t47 0 0
vt48 t48 0 0
vt49 t49 0 0
vt50 t50 0 0
vt51 t51 0 0
vt52 t52 0 0
vt53 t53 0 0
vt54 t54 0 0
vt55 t55 0 0
vt56 t56 0 0
vt57 t57 0 0
vt58 t58 0 0
vt59 t59 0 0
vt60 t60 0 0
vt61 t61 0 0
vt62 t62 0 0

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

* Phase ends with the normal and the ten times longer amplify phase
.csparam tstep = {tclk/200}
.csparam tfinal1 = {tsample + tclk - 1n}
.csparam tstop1 = {tsample + tclk + 2n}
.csparam tfinal10 = {tsample + 5.5*tclk - 1n}
.csparam tstop10 = {tsample + 5.5*tclk + 2n}

.control
set num_threads=1
save v(outp) v(outn)

* The circuit is symmetric, so the step to +Vref stands for both signs.
alterparam stretch = 1
reset
tran $&tstep $&tstop1 uic
let out = v(outp) - v(outn)
meas tran normal find out at=$&tfinal1
set normal_value = "$&normal"

alterparam stretch = 10
reset
tran $&tstep $&tstop10 uic
let out = v(outp) - v(outn)
meas tran long find out at=$&tfinal10
let error_uv = abs($normal_value - long) * 1e6
echo "final_v = $&long"
echo "error_uv = $&error_uv"
.endc
.end
