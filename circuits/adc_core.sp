* Brecyl converter core: MDAC core, input switches, sub-ADC, bias and clock phases
.subckt adc_core vdd vss inp inn vrefp vrefn vcm iref clk slowin trk zsel h l t0 t1 t2 t3 t4 t5 t6
+ t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd vss bias

xclock clk trk h l slowin trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb
+ ph1 ph1b ph2 ph2b compclk slow slowb vdd vss clockgen

* Input sampling on C1
xswinp inp b1p trksw trkswb vdd vss bootstrap_switch
xswinn inn b1n trksw trkswb vdd vss bootstrap_switch

* Sub-ADC on the C1 bottom plates
xsub b1p b1n vrefp vrefn compclk zsel h hb l lb vdd vss subadc

* Top plates sit at VREFN
xcore vdd vss b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vrefn vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow
+ slowb trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb ph1 ph1b ph2 ph2b t0 t1
+ t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core

* Estimated wire loads
cb1p_w b1p vss 15f
cb1n_w b1n vss 15f
cclk_w clk vss 10f
.ends adc_core
