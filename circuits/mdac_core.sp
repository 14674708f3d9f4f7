* Brecyl MDAC core: OTA, CMFB, both capacitor halves and their switches
.subckt mdac_core vdd vss b1p b1n outp outn tpp tpn gtpp gtpn cmc cmcg cm1 cm1g vtop vrefp vrefn vcm
+ vbn vbnc vbp vbpc vcmref vcm1 slow slowb trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb ph1 ph1b
+ ph2 ph2b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62

* Amplifier
* The p-side top plate feeds the OTA's inverting input for outp, so C1p closes a negative loop.
* While tracking the OTA also shorts its first-stage outputs, next to xswshort on the outputs.
xota gtpn gtpp outp outn cmcg cm1 cm1g vcmref vbn vbnc vbp vbpc vcm1 slow slowb trksw trkswb vdd vss ota
xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd vss cmfb

* Capacitor halves
* dk = +1 takes the p side to VREFP and the n side to VREFN; dk = -1 swaps them.
xhalfp vdd vss tpp b1p b2p vtop vrefp vrefn trke t2r t2tp dpb dm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 mdac
xhalfn vdd vss tpn b1n b2n vtop vrefp vrefn trke t2r t2tp dmb dp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 mdac

* Output-side switches, bootstrapped from the driven side
xswb1p outp b1p conv convb vdd vss bootstrap_switch
xswb1n outn b1n conv convb vdd vss bootstrap_switch
xswb2p outp b2p b2o b2ob vdd vss bootstrap_switch
xswb2n outn b2n b2o b2ob vdd vss bootstrap_switch
xswzp vcm b2p dz dzb vdd vss bootstrap_switch
xswzn vcm b2n dz dzb vdd vss bootstrap_switch
xswshort outp outn trksw trkswb vdd vss bootstrap_switch

* Estimated wire loads
coutp_w outp vss 20f
coutn_w outn vss 20f
ccmc_w cmc vss 5f
ccm1_w cm1 vss 5f
.ends mdac_core
