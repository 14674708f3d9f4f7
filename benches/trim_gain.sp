* Brecyl residue gain at two trim codes, each from two conversions of opposite sign
.include circuits/mdac_core.sp
.option reltol=3e-4 itl4=40

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param code = 32
.param next_code = 32
.param pairs = 2

* dk = 0 takes the residue to about 90 % of plus and minus Vref, the swing a conversion uses
.param vin = 0.225

* Rising clock edge n
.func edge(n) {tfirst + n*tclk}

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
* Pad capacitance of the reference pins, as in the converter bench. Without it a sample in slow
* mode stopped during the supply ramp with "trouble with node vrefp".
cpadrp vrefp 0 1p
cpadrn vrefn 0 1p
cpadcm vcm 0 1p
iref vddb iref 10u
vslow slow_src 0 {slow*vdd}
rslow slow_src slowin 1k

vclk clk_src 0 pulse({vdd} 0 {tfirst} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
xclkdrv clk clk_src vddb 0 sg13g2_inv_4

* The input switches stay open for the first two clock periods, so that their boost capacitors
* charge before the first tracking phase, as in operation.
* Conversions sampled at edges 2, 4, 6, 8 and 10, one tracking cycle apart
* The first only settles the loop after power-up and is not measured. The trim code changes to
* next_code in the tracking cycle after edge 7, while the bridge node is held in reset.
vtrk trk_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + 0.2n} 0 {edge(2) + 0.5n} 0 {edge(2) + 0.7n} {vdd}
+ {edge(3) + 0.5n} {vdd} {edge(3) + 0.7n} 0 {edge(4) + 0.5n} 0 {edge(4) + 0.7n} {vdd}
+ {edge(5) + 0.5n} {vdd} {edge(5) + 0.7n} 0 {edge(6) + 0.5n} 0 {edge(6) + 0.7n} {vdd}
+ {edge(7) + 0.5n} {vdd} {edge(7) + 0.7n} 0 {edge(8) + 0.5n} 0 {edge(8) + 0.7n} {vdd}
+ {edge(9) + 0.5n} {vdd} {edge(9) + 0.7n} 0 {edge(10) + 0.5n} 0 {edge(10) + 0.7n} {vdd})
xtrkdrv trk trk_src vddb 0 sg13g2_inv_2

* dk = 0 in every cycle, set by the bench so that comparator offsets cannot move it
vh h_src 0 0
vl l_src 0 {vdd}
rh h_src h 1k
rl l_src l 1k

* +vin, +vin, -vin, +vin, -vin
vinp inp_src 0 pwl(0 {0.55 + vin/2} {edge(5) + 2n} {0.55 + vin/2} {edge(5) + 3n} {0.55 - vin/2}
+ {edge(7) + 2n} {0.55 - vin/2} {edge(7) + 3n} {0.55 + vin/2} {edge(9) + 2n} {0.55 + vin/2} {edge(9) + 3n} {0.55 - vin/2})
vinn inn_src 0 pwl(0 {0.55 - vin/2} {edge(5) + 2n} {0.55 - vin/2} {edge(5) + 3n} {0.55 + vin/2}
+ {edge(7) + 2n} {0.55 + vin/2} {edge(7) + 3n} {0.55 - vin/2} {edge(9) + 2n} {0.55 - vin/2} {edge(9) + 3n} {0.55 + vin/2})
rinp inp_src inp 500
rinn inn_src inn 500

* Trim lines, code then next_code
.param tswitch = {edge(7) + 5n}
vt0 t0 0 pwl(0 {code > 0 ? vdd : 0} {tswitch} {code > 0 ? vdd : 0} {tswitch + 0.2n} {next_code > 0 ? vdd : 0})
vt1 t1 0 pwl(0 {code > 1 ? vdd : 0} {tswitch} {code > 1 ? vdd : 0} {tswitch + 0.2n} {next_code > 1 ? vdd : 0})
vt2 t2 0 pwl(0 {code > 2 ? vdd : 0} {tswitch} {code > 2 ? vdd : 0} {tswitch + 0.2n} {next_code > 2 ? vdd : 0})
vt3 t3 0 pwl(0 {code > 3 ? vdd : 0} {tswitch} {code > 3 ? vdd : 0} {tswitch + 0.2n} {next_code > 3 ? vdd : 0})
vt4 t4 0 pwl(0 {code > 4 ? vdd : 0} {tswitch} {code > 4 ? vdd : 0} {tswitch + 0.2n} {next_code > 4 ? vdd : 0})
vt5 t5 0 pwl(0 {code > 5 ? vdd : 0} {tswitch} {code > 5 ? vdd : 0} {tswitch + 0.2n} {next_code > 5 ? vdd : 0})
vt6 t6 0 pwl(0 {code > 6 ? vdd : 0} {tswitch} {code > 6 ? vdd : 0} {tswitch + 0.2n} {next_code > 6 ? vdd : 0})
vt7 t7 0 pwl(0 {code > 7 ? vdd : 0} {tswitch} {code > 7 ? vdd : 0} {tswitch + 0.2n} {next_code > 7 ? vdd : 0})
vt8 t8 0 pwl(0 {code > 8 ? vdd : 0} {tswitch} {code > 8 ? vdd : 0} {tswitch + 0.2n} {next_code > 8 ? vdd : 0})
vt9 t9 0 pwl(0 {code > 9 ? vdd : 0} {tswitch} {code > 9 ? vdd : 0} {tswitch + 0.2n} {next_code > 9 ? vdd : 0})
vt10 t10 0 pwl(0 {code > 10 ? vdd : 0} {tswitch} {code > 10 ? vdd : 0} {tswitch + 0.2n} {next_code > 10 ? vdd : 0})
vt11 t11 0 pwl(0 {code > 11 ? vdd : 0} {tswitch} {code > 11 ? vdd : 0} {tswitch + 0.2n} {next_code > 11 ? vdd : 0})
vt12 t12 0 pwl(0 {code > 12 ? vdd : 0} {tswitch} {code > 12 ? vdd : 0} {tswitch + 0.2n} {next_code > 12 ? vdd : 0})
vt13 t13 0 pwl(0 {code > 13 ? vdd : 0} {tswitch} {code > 13 ? vdd : 0} {tswitch + 0.2n} {next_code > 13 ? vdd : 0})
vt14 t14 0 pwl(0 {code > 14 ? vdd : 0} {tswitch} {code > 14 ? vdd : 0} {tswitch + 0.2n} {next_code > 14 ? vdd : 0})
vt15 t15 0 pwl(0 {code > 15 ? vdd : 0} {tswitch} {code > 15 ? vdd : 0} {tswitch + 0.2n} {next_code > 15 ? vdd : 0})
vt16 t16 0 pwl(0 {code > 16 ? vdd : 0} {tswitch} {code > 16 ? vdd : 0} {tswitch + 0.2n} {next_code > 16 ? vdd : 0})
vt17 t17 0 pwl(0 {code > 17 ? vdd : 0} {tswitch} {code > 17 ? vdd : 0} {tswitch + 0.2n} {next_code > 17 ? vdd : 0})
vt18 t18 0 pwl(0 {code > 18 ? vdd : 0} {tswitch} {code > 18 ? vdd : 0} {tswitch + 0.2n} {next_code > 18 ? vdd : 0})
vt19 t19 0 pwl(0 {code > 19 ? vdd : 0} {tswitch} {code > 19 ? vdd : 0} {tswitch + 0.2n} {next_code > 19 ? vdd : 0})
vt20 t20 0 pwl(0 {code > 20 ? vdd : 0} {tswitch} {code > 20 ? vdd : 0} {tswitch + 0.2n} {next_code > 20 ? vdd : 0})
vt21 t21 0 pwl(0 {code > 21 ? vdd : 0} {tswitch} {code > 21 ? vdd : 0} {tswitch + 0.2n} {next_code > 21 ? vdd : 0})
vt22 t22 0 pwl(0 {code > 22 ? vdd : 0} {tswitch} {code > 22 ? vdd : 0} {tswitch + 0.2n} {next_code > 22 ? vdd : 0})
vt23 t23 0 pwl(0 {code > 23 ? vdd : 0} {tswitch} {code > 23 ? vdd : 0} {tswitch + 0.2n} {next_code > 23 ? vdd : 0})
vt24 t24 0 pwl(0 {code > 24 ? vdd : 0} {tswitch} {code > 24 ? vdd : 0} {tswitch + 0.2n} {next_code > 24 ? vdd : 0})
vt25 t25 0 pwl(0 {code > 25 ? vdd : 0} {tswitch} {code > 25 ? vdd : 0} {tswitch + 0.2n} {next_code > 25 ? vdd : 0})
vt26 t26 0 pwl(0 {code > 26 ? vdd : 0} {tswitch} {code > 26 ? vdd : 0} {tswitch + 0.2n} {next_code > 26 ? vdd : 0})
vt27 t27 0 pwl(0 {code > 27 ? vdd : 0} {tswitch} {code > 27 ? vdd : 0} {tswitch + 0.2n} {next_code > 27 ? vdd : 0})
vt28 t28 0 pwl(0 {code > 28 ? vdd : 0} {tswitch} {code > 28 ? vdd : 0} {tswitch + 0.2n} {next_code > 28 ? vdd : 0})
vt29 t29 0 pwl(0 {code > 29 ? vdd : 0} {tswitch} {code > 29 ? vdd : 0} {tswitch + 0.2n} {next_code > 29 ? vdd : 0})
vt30 t30 0 pwl(0 {code > 30 ? vdd : 0} {tswitch} {code > 30 ? vdd : 0} {tswitch + 0.2n} {next_code > 30 ? vdd : 0})
vt31 t31 0 pwl(0 {code > 31 ? vdd : 0} {tswitch} {code > 31 ? vdd : 0} {tswitch + 0.2n} {next_code > 31 ? vdd : 0})
vt32 t32 0 pwl(0 {code > 32 ? vdd : 0} {tswitch} {code > 32 ? vdd : 0} {tswitch + 0.2n} {next_code > 32 ? vdd : 0})
vt33 t33 0 pwl(0 {code > 33 ? vdd : 0} {tswitch} {code > 33 ? vdd : 0} {tswitch + 0.2n} {next_code > 33 ? vdd : 0})
vt34 t34 0 pwl(0 {code > 34 ? vdd : 0} {tswitch} {code > 34 ? vdd : 0} {tswitch + 0.2n} {next_code > 34 ? vdd : 0})
vt35 t35 0 pwl(0 {code > 35 ? vdd : 0} {tswitch} {code > 35 ? vdd : 0} {tswitch + 0.2n} {next_code > 35 ? vdd : 0})
vt36 t36 0 pwl(0 {code > 36 ? vdd : 0} {tswitch} {code > 36 ? vdd : 0} {tswitch + 0.2n} {next_code > 36 ? vdd : 0})
vt37 t37 0 pwl(0 {code > 37 ? vdd : 0} {tswitch} {code > 37 ? vdd : 0} {tswitch + 0.2n} {next_code > 37 ? vdd : 0})
vt38 t38 0 pwl(0 {code > 38 ? vdd : 0} {tswitch} {code > 38 ? vdd : 0} {tswitch + 0.2n} {next_code > 38 ? vdd : 0})
vt39 t39 0 pwl(0 {code > 39 ? vdd : 0} {tswitch} {code > 39 ? vdd : 0} {tswitch + 0.2n} {next_code > 39 ? vdd : 0})
vt40 t40 0 pwl(0 {code > 40 ? vdd : 0} {tswitch} {code > 40 ? vdd : 0} {tswitch + 0.2n} {next_code > 40 ? vdd : 0})
vt41 t41 0 pwl(0 {code > 41 ? vdd : 0} {tswitch} {code > 41 ? vdd : 0} {tswitch + 0.2n} {next_code > 41 ? vdd : 0})
vt42 t42 0 pwl(0 {code > 42 ? vdd : 0} {tswitch} {code > 42 ? vdd : 0} {tswitch + 0.2n} {next_code > 42 ? vdd : 0})
vt43 t43 0 pwl(0 {code > 43 ? vdd : 0} {tswitch} {code > 43 ? vdd : 0} {tswitch + 0.2n} {next_code > 43 ? vdd : 0})
vt44 t44 0 pwl(0 {code > 44 ? vdd : 0} {tswitch} {code > 44 ? vdd : 0} {tswitch + 0.2n} {next_code > 44 ? vdd : 0})
vt45 t45 0 pwl(0 {code > 45 ? vdd : 0} {tswitch} {code > 45 ? vdd : 0} {tswitch + 0.2n} {next_code > 45 ? vdd : 0})
vt46 t46 0 pwl(0 {code > 46 ? vdd : 0} {tswitch} {code > 46 ? vdd : 0} {tswitch + 0.2n} {next_code > 46 ? vdd : 0})
vt47 t47 0 pwl(0 {code > 47 ? vdd : 0} {tswitch} {code > 47 ? vdd : 0} {tswitch + 0.2n} {next_code > 47 ? vdd : 0})
vt48 t48 0 pwl(0 {code > 48 ? vdd : 0} {tswitch} {code > 48 ? vdd : 0} {tswitch + 0.2n} {next_code > 48 ? vdd : 0})
vt49 t49 0 pwl(0 {code > 49 ? vdd : 0} {tswitch} {code > 49 ? vdd : 0} {tswitch + 0.2n} {next_code > 49 ? vdd : 0})
vt50 t50 0 pwl(0 {code > 50 ? vdd : 0} {tswitch} {code > 50 ? vdd : 0} {tswitch + 0.2n} {next_code > 50 ? vdd : 0})
vt51 t51 0 pwl(0 {code > 51 ? vdd : 0} {tswitch} {code > 51 ? vdd : 0} {tswitch + 0.2n} {next_code > 51 ? vdd : 0})
vt52 t52 0 pwl(0 {code > 52 ? vdd : 0} {tswitch} {code > 52 ? vdd : 0} {tswitch + 0.2n} {next_code > 52 ? vdd : 0})
vt53 t53 0 pwl(0 {code > 53 ? vdd : 0} {tswitch} {code > 53 ? vdd : 0} {tswitch + 0.2n} {next_code > 53 ? vdd : 0})
vt54 t54 0 pwl(0 {code > 54 ? vdd : 0} {tswitch} {code > 54 ? vdd : 0} {tswitch + 0.2n} {next_code > 54 ? vdd : 0})
vt55 t55 0 pwl(0 {code > 55 ? vdd : 0} {tswitch} {code > 55 ? vdd : 0} {tswitch + 0.2n} {next_code > 55 ? vdd : 0})
vt56 t56 0 pwl(0 {code > 56 ? vdd : 0} {tswitch} {code > 56 ? vdd : 0} {tswitch + 0.2n} {next_code > 56 ? vdd : 0})
vt57 t57 0 pwl(0 {code > 57 ? vdd : 0} {tswitch} {code > 57 ? vdd : 0} {tswitch + 0.2n} {next_code > 57 ? vdd : 0})
vt58 t58 0 pwl(0 {code > 58 ? vdd : 0} {tswitch} {code > 58 ? vdd : 0} {tswitch + 0.2n} {next_code > 58 ? vdd : 0})
vt59 t59 0 pwl(0 {code > 59 ? vdd : 0} {tswitch} {code > 59 ? vdd : 0} {tswitch + 0.2n} {next_code > 59 ? vdd : 0})
vt60 t60 0 pwl(0 {code > 60 ? vdd : 0} {tswitch} {code > 60 ? vdd : 0} {tswitch + 0.2n} {next_code > 60 ? vdd : 0})
vt61 t61 0 pwl(0 {code > 61 ? vdd : 0} {tswitch} {code > 61 ? vdd : 0} {tswitch + 0.2n} {next_code > 61 ? vdd : 0})
vt62 t62 0 pwl(0 {code > 62 ? vdd : 0} {tswitch} {code > 62 ? vdd : 0} {tswitch + 0.2n} {next_code > 62 ? vdd : 0})

* Bias, phases and core, loaded by the input switches and the sub-ADC as in the converter
vzsel zsel 0 0
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xclock clk trk h l slowin trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb
+ ph1 ph1b ph2 ph2b compclk slow slowb vdd 0 clockgen
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn compclk zsel hs hsb ls lsb vdd 0 subadc
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vrefn vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow 
+ slowb trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb ph1 ph1b ph2 ph2b t0 t1 
+ t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core

* End of phase 1 (hold) and of phase 2 (amplify) of the measured conversions
.func hold_end(k) {edge(k) + tclk/2 - 2n}
.func amplify_end(k) {edge(k + 1) - 1n}
.csparam tstep = {tclk/100}
.csparam tstop = {tfirst + (pairs > 1 ? 11 : 7)*tclk + 2n}
.csparam pair_count = {pairs}
.csparam thold1 = {hold_end(4)}
.csparam tamp1 = {amplify_end(4)}
.csparam thold2 = {hold_end(6)}
.csparam tamp2 = {amplify_end(6)}
.csparam thold3 = {hold_end(8)}
.csparam tamp3 = {amplify_end(8)}
.csparam thold4 = {hold_end(10)}
.csparam tamp4 = {amplify_end(10)}

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran $&tstep $&tstop uic
let out = v(outp) - v(outn)

* output common mode at the end of the first measured hold
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_error find cm at=$&thold1
echo "output common mode $&cm_error V off VCM"
if abs(cm_error) > 0.01
  echo "trim_gain: output common mode off"
  quit 1
end
meas tran hold1 find out at=$&thold1
meas tran amp1 find out at=$&tamp1
meas tran hold2 find out at=$&thold2
meas tran amp2 find out at=$&tamp2
let gain = (amp1 - amp2) / (hold1 - hold2)
print gain
if pair_count > 1
  meas tran hold3 find out at=$&thold3
  meas tran amp3 find out at=$&tamp3
  meas tran hold4 find out at=$&thold4
  meas tran amp4 find out at=$&tamp4
  let next_gain = (amp3 - amp4) / (hold3 - hold4)
  print next_gain
end
.endc
.end
