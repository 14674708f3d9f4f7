* Brecyl residue gain at one trim code, converter core on two samples of opposite sign
.include circuits/mdac_core.sp
.include circuits/adc_core.sp
.option method=gear reltol=1e-4

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param code = 32
.param vin = 0.06

* Supplies and references
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 {vcm_level}
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50
iref vdd iref 10u
vslow slow_src 0 {slow*vdd}
rslow slow_src slowin 1k
vzsel zsel_src 0 0
rzsel zsel_src zsel 1k

* Clock through a kit inverter, first rising edge at tfirst
vclk clk_src 0 pulse({vdd} 0 {tfirst} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
xclkdrv clk clk_src vddb 0 sg13g2_inv_4

* Track two cycles, convert one, and again on the opposite input
* Sampling instants at tfirst + tclk and tfirst + 4 tclk, as the logic would give them.
vtrk trk_src 0 pwl(0 0 {tfirst + tclk + 0.5n} 0 {tfirst + tclk + 0.7n} {vdd}
+ {tfirst + 2*tclk + 0.5n} {vdd} {tfirst + 2*tclk + 0.7n} 0
+ {tfirst + 4*tclk + 0.5n} 0 {tfirst + 4*tclk + 0.7n} {vdd})
xtrkdrv trk trk_src vddb 0 sg13g2_inv_2

* Input: +vin for the first sample, -vin for the second, inside the dk = 0 band
vinp inp_src 0 pwl(0 {vcm_level + vin/2} {tfirst + 2*tclk} {vcm_level + vin/2} {tfirst + 2*tclk + 1n} {vcm_level - vin/2})
vinn inn_src 0 pwl(0 {vcm_level - vin/2} {tfirst + 2*tclk} {vcm_level - vin/2} {tfirst + 2*tclk + 1n} {vcm_level + vin/2})
rinp inp_src inp 500
rinn inn_src inn 500

* Trim lines at the code under test
vt0 t0 0 {code > 0 ? vdd : 0}
vtb0 tb0 0 {code > 0 ? 0 : vdd}
vt1 t1 0 {code > 1 ? vdd : 0}
vtb1 tb1 0 {code > 1 ? 0 : vdd}
vt2 t2 0 {code > 2 ? vdd : 0}
vtb2 tb2 0 {code > 2 ? 0 : vdd}
vt3 t3 0 {code > 3 ? vdd : 0}
vtb3 tb3 0 {code > 3 ? 0 : vdd}
vt4 t4 0 {code > 4 ? vdd : 0}
vtb4 tb4 0 {code > 4 ? 0 : vdd}
vt5 t5 0 {code > 5 ? vdd : 0}
vtb5 tb5 0 {code > 5 ? 0 : vdd}
vt6 t6 0 {code > 6 ? vdd : 0}
vtb6 tb6 0 {code > 6 ? 0 : vdd}
vt7 t7 0 {code > 7 ? vdd : 0}
vtb7 tb7 0 {code > 7 ? 0 : vdd}
vt8 t8 0 {code > 8 ? vdd : 0}
vtb8 tb8 0 {code > 8 ? 0 : vdd}
vt9 t9 0 {code > 9 ? vdd : 0}
vtb9 tb9 0 {code > 9 ? 0 : vdd}
vt10 t10 0 {code > 10 ? vdd : 0}
vtb10 tb10 0 {code > 10 ? 0 : vdd}
vt11 t11 0 {code > 11 ? vdd : 0}
vtb11 tb11 0 {code > 11 ? 0 : vdd}
vt12 t12 0 {code > 12 ? vdd : 0}
vtb12 tb12 0 {code > 12 ? 0 : vdd}
vt13 t13 0 {code > 13 ? vdd : 0}
vtb13 tb13 0 {code > 13 ? 0 : vdd}
vt14 t14 0 {code > 14 ? vdd : 0}
vtb14 tb14 0 {code > 14 ? 0 : vdd}
vt15 t15 0 {code > 15 ? vdd : 0}
vtb15 tb15 0 {code > 15 ? 0 : vdd}
vt16 t16 0 {code > 16 ? vdd : 0}
vtb16 tb16 0 {code > 16 ? 0 : vdd}
vt17 t17 0 {code > 17 ? vdd : 0}
vtb17 tb17 0 {code > 17 ? 0 : vdd}
vt18 t18 0 {code > 18 ? vdd : 0}
vtb18 tb18 0 {code > 18 ? 0 : vdd}
vt19 t19 0 {code > 19 ? vdd : 0}
vtb19 tb19 0 {code > 19 ? 0 : vdd}
vt20 t20 0 {code > 20 ? vdd : 0}
vtb20 tb20 0 {code > 20 ? 0 : vdd}
vt21 t21 0 {code > 21 ? vdd : 0}
vtb21 tb21 0 {code > 21 ? 0 : vdd}
vt22 t22 0 {code > 22 ? vdd : 0}
vtb22 tb22 0 {code > 22 ? 0 : vdd}
vt23 t23 0 {code > 23 ? vdd : 0}
vtb23 tb23 0 {code > 23 ? 0 : vdd}
vt24 t24 0 {code > 24 ? vdd : 0}
vtb24 tb24 0 {code > 24 ? 0 : vdd}
vt25 t25 0 {code > 25 ? vdd : 0}
vtb25 tb25 0 {code > 25 ? 0 : vdd}
vt26 t26 0 {code > 26 ? vdd : 0}
vtb26 tb26 0 {code > 26 ? 0 : vdd}
vt27 t27 0 {code > 27 ? vdd : 0}
vtb27 tb27 0 {code > 27 ? 0 : vdd}
vt28 t28 0 {code > 28 ? vdd : 0}
vtb28 tb28 0 {code > 28 ? 0 : vdd}
vt29 t29 0 {code > 29 ? vdd : 0}
vtb29 tb29 0 {code > 29 ? 0 : vdd}
vt30 t30 0 {code > 30 ? vdd : 0}
vtb30 tb30 0 {code > 30 ? 0 : vdd}
vt31 t31 0 {code > 31 ? vdd : 0}
vtb31 tb31 0 {code > 31 ? 0 : vdd}
vt32 t32 0 {code > 32 ? vdd : 0}
vtb32 tb32 0 {code > 32 ? 0 : vdd}
vt33 t33 0 {code > 33 ? vdd : 0}
vtb33 tb33 0 {code > 33 ? 0 : vdd}
vt34 t34 0 {code > 34 ? vdd : 0}
vtb34 tb34 0 {code > 34 ? 0 : vdd}
vt35 t35 0 {code > 35 ? vdd : 0}
vtb35 tb35 0 {code > 35 ? 0 : vdd}
vt36 t36 0 {code > 36 ? vdd : 0}
vtb36 tb36 0 {code > 36 ? 0 : vdd}
vt37 t37 0 {code > 37 ? vdd : 0}
vtb37 tb37 0 {code > 37 ? 0 : vdd}
vt38 t38 0 {code > 38 ? vdd : 0}
vtb38 tb38 0 {code > 38 ? 0 : vdd}
vt39 t39 0 {code > 39 ? vdd : 0}
vtb39 tb39 0 {code > 39 ? 0 : vdd}
vt40 t40 0 {code > 40 ? vdd : 0}
vtb40 tb40 0 {code > 40 ? 0 : vdd}
vt41 t41 0 {code > 41 ? vdd : 0}
vtb41 tb41 0 {code > 41 ? 0 : vdd}
vt42 t42 0 {code > 42 ? vdd : 0}
vtb42 tb42 0 {code > 42 ? 0 : vdd}
vt43 t43 0 {code > 43 ? vdd : 0}
vtb43 tb43 0 {code > 43 ? 0 : vdd}
vt44 t44 0 {code > 44 ? vdd : 0}
vtb44 tb44 0 {code > 44 ? 0 : vdd}
vt45 t45 0 {code > 45 ? vdd : 0}
vtb45 tb45 0 {code > 45 ? 0 : vdd}
vt46 t46 0 {code > 46 ? vdd : 0}
vtb46 tb46 0 {code > 46 ? 0 : vdd}
vt47 t47 0 {code > 47 ? vdd : 0}
vtb47 tb47 0 {code > 47 ? 0 : vdd}
vt48 t48 0 {code > 48 ? vdd : 0}
vtb48 tb48 0 {code > 48 ? 0 : vdd}
vt49 t49 0 {code > 49 ? vdd : 0}
vtb49 tb49 0 {code > 49 ? 0 : vdd}
vt50 t50 0 {code > 50 ? vdd : 0}
vtb50 tb50 0 {code > 50 ? 0 : vdd}
vt51 t51 0 {code > 51 ? vdd : 0}
vtb51 tb51 0 {code > 51 ? 0 : vdd}
vt52 t52 0 {code > 52 ? vdd : 0}
vtb52 tb52 0 {code > 52 ? 0 : vdd}
vt53 t53 0 {code > 53 ? vdd : 0}
vtb53 tb53 0 {code > 53 ? 0 : vdd}
vt54 t54 0 {code > 54 ? vdd : 0}
vtb54 tb54 0 {code > 54 ? 0 : vdd}
vt55 t55 0 {code > 55 ? vdd : 0}
vtb55 tb55 0 {code > 55 ? 0 : vdd}
vt56 t56 0 {code > 56 ? vdd : 0}
vtb56 tb56 0 {code > 56 ? 0 : vdd}
vt57 t57 0 {code > 57 ? vdd : 0}
vtb57 tb57 0 {code > 57 ? 0 : vdd}
vt58 t58 0 {code > 58 ? vdd : 0}
vtb58 tb58 0 {code > 58 ? 0 : vdd}
vt59 t59 0 {code > 59 ? vdd : 0}
vtb59 tb59 0 {code > 59 ? 0 : vdd}
vt60 t60 0 {code > 60 ? vdd : 0}
vtb60 tb60 0 {code > 60 ? 0 : vdd}
vt61 t61 0 {code > 61 ? vdd : 0}
vtb61 tb61 0 {code > 61 ? 0 : vdd}
vt62 t62 0 {code > 62 ? vdd : 0}
vtb62 tb62 0 {code > 62 ? 0 : vdd}

xadc vdd 0 inp inn vrefp vrefn vcm iref clk slowin trk zsel h l t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17
+ tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36
+ tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55
+ tb56 tb57 tb58 tb59 tb60 tb61 tb62 adc_core

* Measurement instants for the control block
.csparam tstop = {tfirst + 5*tclk + 2n}
.csparam thold1 = {tfirst + 1.5*tclk - 2n}
.csparam tamp1 = {tfirst + 2*tclk - 1n}
.csparam thold2 = {tfirst + 4.5*tclk - 2n}
.csparam tamp2 = {tfirst + 5*tclk - 1n}
.csparam half = {vdd/2}

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn) v(h) v(l)
tran 0.2n $&tstop
let out = v(xadc.outp) - v(xadc.outn)
meas tran hold1 find out at=$&thold1
meas tran amp1 find out at=$&tamp1
meas tran hold2 find out at=$&thold2
meas tran amp2 find out at=$&tamp2
meas tran h1 find v(h) at=$&thold1
meas tran l1 find v(l) at=$&thold1
meas tran h2 find v(h) at=$&thold2
meas tran l2 find v(l) at=$&thold2
let gain = (amp1 - amp2) / (hold1 - hold2)
let digits_zero = (h1 lt half) * (l1 gt half) * (h2 lt half) * (l2 gt half)
echo "gain = $&gain"
echo "digits_zero = $&digits_zero"
.endc
.end
