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
vin in_src 0 0.55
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
vtb0 tb0 0 0
vt1 t1 0 {vdd}
vtb1 tb1 0 0
vt2 t2 0 {vdd}
vtb2 tb2 0 0
vt3 t3 0 {vdd}
vtb3 tb3 0 0
vt4 t4 0 {vdd}
vtb4 tb4 0 0
vt5 t5 0 {vdd}
vtb5 tb5 0 0
vt6 t6 0 {vdd}
vtb6 tb6 0 0
vt7 t7 0 {vdd}
vtb7 tb7 0 0
vt8 t8 0 {vdd}
vtb8 tb8 0 0
vt9 t9 0 {vdd}
vtb9 tb9 0 0
vt10 t10 0 {vdd}
vtb10 tb10 0 0
vt11 t11 0 {vdd}
vtb11 tb11 0 0
vt12 t12 0 {vdd}
vtb12 tb12 0 0
vt13 t13 0 {vdd}
vtb13 tb13 0 0
vt14 t14 0 {vdd}
vtb14 tb14 0 0
vt15 t15 0 {vdd}
vtb15 tb15 0 0
vt16 t16 0 {vdd}
vtb16 tb16 0 0
vt17 t17 0 {vdd}
vtb17 tb17 0 0
vt18 t18 0 {vdd}
vtb18 tb18 0 0
vt19 t19 0 {vdd}
vtb19 tb19 0 0
vt20 t20 0 {vdd}
vtb20 tb20 0 0
vt21 t21 0 {vdd}
vtb21 tb21 0 0
vt22 t22 0 {vdd}
vtb22 tb22 0 0
vt23 t23 0 {vdd}
vtb23 tb23 0 0
vt24 t24 0 {vdd}
vtb24 tb24 0 0
vt25 t25 0 {vdd}
vtb25 tb25 0 0
vt26 t26 0 {vdd}
vtb26 tb26 0 0
vt27 t27 0 {vdd}
vtb27 tb27 0 0
vt28 t28 0 {vdd}
vtb28 tb28 0 0
vt29 t29 0 {vdd}
vtb29 tb29 0 0
vt30 t30 0 {vdd}
vtb30 tb30 0 0
vt31 t31 0 {vdd}
vtb31 tb31 0 0
vt32 t32 0 0
vtb32 tb32 0 {vdd}
vt33 t33 0 0
vtb33 tb33 0 {vdd}
vt34 t34 0 0
vtb34 tb34 0 {vdd}
vt35 t35 0 0
vtb35 tb35 0 {vdd}
vt36 t36 0 0
vtb36 tb36 0 {vdd}
vt37 t37 0 0
vtb37 tb37 0 {vdd}
vt38 t38 0 0
vtb38 tb38 0 {vdd}
vt39 t39 0 0
vtb39 tb39 0 {vdd}
vt40 t40 0 0
vtb40 tb40 0 {vdd}
vt41 t41 0 0
vtb41 tb41 0 {vdd}
vt42 t42 0 0
vtb42 tb42 0 {vdd}
vt43 t43 0 0
vtb43 tb43 0 {vdd}
vt44 t44 0 0
vtb44 tb44 0 {vdd}
vt45 t45 0 0
vtb45 tb45 0 {vdd}
vt46 t46 0 0
vtb46 tb46 0 {vdd}
vt47 t47 0 0
vtb47 tb47 0 {vdd}
vt48 t48 0 0
vtb48 tb48 0 {vdd}
vt49 t49 0 0
vtb49 tb49 0 {vdd}
vt50 t50 0 0
vtb50 tb50 0 {vdd}
vt51 t51 0 0
vtb51 tb51 0 {vdd}
vt52 t52 0 0
vtb52 tb52 0 {vdd}
vt53 t53 0 0
vtb53 tb53 0 {vdd}
vt54 t54 0 0
vtb54 tb54 0 {vdd}
vt55 t55 0 0
vtb55 tb55 0 {vdd}
vt56 t56 0 0
vtb56 tb56 0 {vdd}
vt57 t57 0 0
vtb57 tb57 0 {vdd}
vt58 t58 0 0
vtb58 tb58 0 {vdd}
vt59 t59 0 0
vtb59 tb59 0 {vdd}
vt60 t60 0 0
vtb60 tb60 0 {vdd}
vt61 t61 0 0
vtb61 tb61 0 {vdd}
vt62 t62 0 0
vtb62 tb62 0 {vdd}

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vdd 0 bias
xswinp inp b1p trksw trkswb vdd 0 bootstrap_switch
xswinn inn b1n trksw trkswb vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc
* dp, dm low, CMFB parked in phase 2
xcore vdd 0 b1p b1n outp outn tpp tpn cmc vtop vrefp vrefn vcm vbn vbnc vbp vbpc vcmref slow slowb
+ trke trksw trkswb conv convb t2r t2tp b2o b2ob lo hi lo hi dz dzb lo hi hi lo t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+ tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33
+ tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52
+ tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 mdac_core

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
