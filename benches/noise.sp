* Brecyl noise estimate: .noise of the tracking, hold and amplify configurations
* ngspice has no periodic noise analysis, so each phase is held static and its output noise
* integrated; the figure is an estimate, referred to the input.
.include circuits/mdac_core.sp

* 0 tracking, 1 hold (C2 samples the output), 2 amplify with dk = 0
.param phase = 0
* Floating top plates and bridge nodes need a DC path for the operating point
.option rshunt=1e12

vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vtop vtop_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rtop vtop_src vtop 50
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
vhi hi 0 {vdd}
vlo lo 0 0

* Input through its source resistance
vin in_src 0 dc 0.55 ac 1
rinp in_src inp 500
rinn in_src inn 500

* DC paths that the clocked circuit gets from its stored charge
.param shift = 0.3
* 1 Gohm from each output and from a 0.05 V source puts the top plates near 0.3 V, and a
* resistive average of the outputs, shifted by vshift, holds cmc where the output common mode
* is VCM. Their noise falls below 100 kHz, where the integration starts.
vfix fix 0 0.05
rdcp1 outp tpp 1G
rdcp2 tpp fix 1G
rdcn1 outn tpn 1G
rdcn2 tpn fix 1G
rcmp outp average 1G
rcmn outn average 1G
vshift average shifted {shift}
rcmc shifted cmc 1G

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

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc
* dp, dm low, CMFB parked in phase 2
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vtop vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb
+ trke trksw trkswb conv convb t2r t2tp b2o b2ob lo hi lo hi dz dzb lo hi hi lo t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 mdac_core

.control
set num_threads=1

* sampled on C1: input side and top-plate side
alterparam phase = 0
reset
noise v(b1p, b1n) vin dec 20 100k 10G
set sample_bottom = "$&onoise_total"
noise v(tpp, tpn) vin dec 20 100k 10G
set sample_top = "$&onoise_total"

* output noise in hold and in amplify, sampled by the next stage
* output common mode to VCM in hold, kept for amplify
alterparam phase = 1
reset
op
let shift = 0.3 + 0.55 - (v(outp) + v(outn))/2
set first_shift = "$&shift"
alterparam shift = $first_shift
reset
op
let shift = $first_shift + 0.55 - (v(outp) + v(outn))/2
alterparam shift = $&shift
reset
noise v(outp, outn) vin dec 20 100k 10G
set hold = "$&onoise_total"
alterparam phase = 2
reset
noise v(outp, outn) vin dec 20 100k 10G
set amplify = "$&onoise_total"

* The first residue carries hold and amplify noise at a gain of 2, each later pass 2 more,
* so their input share sums to (hold^2 + amplify^2) (1/4 + 1/16 + ...) = (hold^2 + amplify^2) / 3.
let sampled = sqrt($sample_bottom^2 + $sample_top^2)
let mdac = sqrt(($hold^2 + $amplify^2) / 3)
let input_uv = sqrt(sampled^2 + mdac^2) * 1e6
let sampled_uv = sampled * 1e6
let hold_uv = $hold * 1e6
let amplify_uv = $amplify * 1e6
echo "sampled_uv = $&sampled_uv"
echo "hold_uv = $&hold_uv"
echo "amplify_uv = $&amplify_uv"
echo "input_uv = $&input_uv"
.endc
.end
