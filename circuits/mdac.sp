* Brecyl MDAC half: C1 with its bridged trim, C2, and their plain switches
.subckt mdac vdd vss tp b1 b2 vtop vrefp vrefn trke t2r t2tp upb dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33
+ t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62

* C1, feedback: 31 units of 25 fF, top plates on the OTA input
xc1_00 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_01 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_02 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_03 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_04 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_05 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_06 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_07 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_08 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_09 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_10 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_11 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_12 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_13 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_14 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_15 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_16 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_17 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_18 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_19 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_20 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_21 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_22 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_23 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_24 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_25 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_26 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_27 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_28 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_29 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1
xc1_30 tp b1 cap_cmim w=4.03u l=4.03u mm_ok=1

* C2, resampling and DAC: 32 units
xc2_00 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_01 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_02 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_03 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_04 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_05 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_06 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_07 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_08 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_09 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_10 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_11 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_12 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_13 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_14 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_15 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_16 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_17 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_18 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_19 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_20 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_21 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_22 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_23 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_24 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_25 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_26 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_27 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_28 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_29 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_30 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1
xc2_31 top2 b2 cap_cmim w=4.03u l=4.03u mm_ok=1

* Top plates
xmtp tp trke vtop vss sg13_lv_nmos w=2u l=0.13u        ; 0.9 V of drive at VREFN, 0.4 ns with C1
xmt2r top2 t2r vtop vss sg13_lv_nmos w=2u l=0.13u        ; C2 top to VREFN while it samples
xmt2tp top2 t2tp tp vss sg13_lv_nmos w=4u l=0.13u        ; in the amplify loop, Ron x C2 under 0.3 ns

* DAC references for C2
xmup b2 upb vrefp vdd sg13_lv_pmos w=8u l=0.13u        ; Vsg = VREFP = 0.8 V at any supply, 400 ohm
xmdn b2 dn vrefn vss sg13_lv_nmos w=4u l=0.13u         ; full drive at 0.3 V

* Bridge
* The bridge node is reset with the top plate, so it samples with C1 and carries no stray charge into the conversion.
xmnb nb trke vtop vss sg13_lv_nmos w=0.5u l=0.13u      ; only the bridge node to charge

* bridge capacitor and trim elements, written by scripts/trim_elements.tcl
xcb nb b1 cap_cmim w=6.40u l=6.40u mm_ok=1 ; 62.5 fF
xce0 nb e0 cap_cmim w=2.195u l=1.290u mm_ok=1
xmsel0 e0 t0 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff0 e0 t0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce1 nb e1 cap_cmim w=2.225u l=1.275u mm_ok=1
xmsel1 e1 t1 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff1 e1 t1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce2 nb e2 cap_cmim w=2.195u l=1.295u mm_ok=1
xmsel2 e2 t2 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff2 e2 t2 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce3 nb e3 cap_cmim w=2.225u l=1.280u mm_ok=1
xmsel3 e3 t3 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff3 e3 t3 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce4 nb e4 cap_cmim w=2.155u l=1.325u mm_ok=1
xmsel4 e4 t4 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff4 e4 t4 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce5 nb e5 cap_cmim w=2.225u l=1.285u mm_ok=1
xmsel5 e5 t5 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff5 e5 t5 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce6 nb e6 cap_cmim w=2.155u l=1.330u mm_ok=1
xmsel6 e6 t6 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff6 e6 t6 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce7 nb e7 cap_cmim w=2.200u l=1.305u mm_ok=1
xmsel7 e7 t7 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff7 e7 t7 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce8 nb e8 cap_cmim w=2.180u l=1.320u mm_ok=1
xmsel8 e8 t8 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff8 e8 t8 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce9 nb e9 cap_cmim w=2.160u l=1.335u mm_ok=1
xmsel9 e9 t9 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff9 e9 t9 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce10 nb e10 cap_cmim w=2.180u l=1.325u mm_ok=1
xmsel10 e10 t10 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff10 e10 t10 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce11 nb e11 cap_cmim w=2.160u l=1.340u mm_ok=1
xmsel11 e11 t11 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff11 e11 t11 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce12 nb e12 cap_cmim w=2.205u l=1.315u mm_ok=1
xmsel12 e12 t12 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff12 e12 t12 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce13 nb e13 cap_cmim w=2.185u l=1.330u mm_ok=1
xmsel13 e13 t13 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff13 e13 t13 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce14 nb e14 cap_cmim w=2.165u l=1.345u mm_ok=1
xmsel14 e14 t14 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff14 e14 t14 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce15 nb e15 cap_cmim w=2.185u l=1.335u mm_ok=1
xmsel15 e15 t15 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff15 e15 t15 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce16 nb e16 cap_cmim w=2.150u l=1.360u mm_ok=1
xmsel16 e16 t16 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff16 e16 t16 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce17 nb e17 cap_cmim w=2.235u l=1.310u mm_ok=1
xmsel17 e17 t17 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff17 e17 t17 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce18 nb e18 cap_cmim w=2.190u l=1.340u mm_ok=1
xmsel18 e18 t18 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff18 e18 t18 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce19 nb e19 cap_cmim w=2.155u l=1.365u mm_ok=1
xmsel19 e19 t19 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff19 e19 t19 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce20 nb e20 cap_cmim w=2.215u l=1.330u mm_ok=1
xmsel20 e20 t20 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff20 e20 t20 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce21 nb e21 cap_cmim w=2.195u l=1.345u mm_ok=1
xmsel21 e21 t21 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff21 e21 t21 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce22 nb e22 cap_cmim w=2.160u l=1.370u mm_ok=1
xmsel22 e22 t22 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff22 e22 t22 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce23 nb e23 cap_cmim w=2.220u l=1.335u mm_ok=1
xmsel23 e23 t23 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff23 e23 t23 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce24 nb e24 cap_cmim w=2.200u l=1.350u mm_ok=1
xmsel24 e24 t24 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff24 e24 t24 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce25 nb e25 cap_cmim w=2.165u l=1.375u mm_ok=1
xmsel25 e25 t25 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff25 e25 t25 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce26 nb e26 cap_cmim w=2.225u l=1.340u mm_ok=1
xmsel26 e26 t26 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff26 e26 t26 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce27 nb e27 cap_cmim w=2.205u l=1.355u mm_ok=1
xmsel27 e27 t27 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff27 e27 t27 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce28 nb e28 cap_cmim w=2.170u l=1.380u mm_ok=1
xmsel28 e28 t28 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff28 e28 t28 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce29 nb e29 cap_cmim w=2.230u l=1.345u mm_ok=1
xmsel29 e29 t29 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff29 e29 t29 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce30 nb e30 cap_cmim w=2.210u l=1.360u mm_ok=1
xmsel30 e30 t30 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff30 e30 t30 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce31 nb e31 cap_cmim w=2.175u l=1.385u mm_ok=1
xmsel31 e31 t31 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff31 e31 t31 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce32 nb e32 cap_cmim w=2.195u l=1.375u mm_ok=1
xmsel32 e32 t32 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff32 e32 t32 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce33 nb e33 cap_cmim w=2.240u l=1.350u mm_ok=1
xmsel33 e33 t33 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff33 e33 t33 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce34 nb e34 cap_cmim w=2.150u l=1.410u mm_ok=1
xmsel34 e34 t34 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff34 e34 t34 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce35 nb e35 cap_cmim w=2.185u l=1.390u mm_ok=1
xmsel35 e35 t35 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff35 e35 t35 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce36 nb e36 cap_cmim w=2.245u l=1.355u mm_ok=1
xmsel36 e36 t36 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff36 e36 t36 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce37 nb e37 cap_cmim w=2.225u l=1.370u mm_ok=1
xmsel37 e37 t37 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff37 e37 t37 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce38 nb e38 cap_cmim w=2.175u l=1.405u mm_ok=1
xmsel38 e38 t38 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff38 e38 t38 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce39 nb e39 cap_cmim w=2.210u l=1.385u mm_ok=1
xmsel39 e39 t39 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff39 e39 t39 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce40 nb e40 cap_cmim w=2.215u l=1.385u mm_ok=1
xmsel40 e40 t40 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff40 e40 t40 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce41 nb e41 cap_cmim w=2.235u l=1.375u mm_ok=1
xmsel41 e41 t41 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff41 e41 t41 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce42 nb e42 cap_cmim w=2.200u l=1.400u mm_ok=1
xmsel42 e42 t42 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff42 e42 t42 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce43 nb e43 cap_cmim w=2.220u l=1.390u mm_ok=1
xmsel43 e43 t43 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff43 e43 t43 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce44 nb e44 cap_cmim w=2.225u l=1.390u mm_ok=1
xmsel44 e44 t44 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff44 e44 t44 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce45 nb e45 cap_cmim w=2.245u l=1.380u mm_ok=1
xmsel45 e45 t45 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff45 e45 t45 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce46 nb e46 cap_cmim w=2.210u l=1.405u mm_ok=1
xmsel46 e46 t46 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff46 e46 t46 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce47 nb e47 cap_cmim w=2.230u l=1.395u mm_ok=1
xmsel47 e47 t47 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff47 e47 t47 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce48 nb e48 cap_cmim w=2.235u l=1.395u mm_ok=1
xmsel48 e48 t48 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff48 e48 t48 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce49 nb e49 cap_cmim w=2.185u l=1.430u mm_ok=1
xmsel49 e49 t49 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff49 e49 t49 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce50 nb e50 cap_cmim w=2.205u l=1.420u mm_ok=1
xmsel50 e50 t50 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff50 e50 t50 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce51 nb e51 cap_cmim w=2.225u l=1.410u mm_ok=1
xmsel51 e51 t51 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff51 e51 t51 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce52 nb e52 cap_cmim w=2.245u l=1.400u mm_ok=1
xmsel52 e52 t52 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff52 e52 t52 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce53 nb e53 cap_cmim w=2.250u l=1.400u mm_ok=1
xmsel53 e53 t53 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff53 e53 t53 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce54 nb e54 cap_cmim w=2.200u l=1.435u mm_ok=1
xmsel54 e54 t54 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff54 e54 t54 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce55 nb e55 cap_cmim w=2.160u l=1.465u mm_ok=1
xmsel55 e55 t55 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff55 e55 t55 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce56 nb e56 cap_cmim w=2.240u l=1.415u mm_ok=1
xmsel56 e56 t56 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff56 e56 t56 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce57 nb e57 cap_cmim w=2.245u l=1.415u mm_ok=1
xmsel57 e57 t57 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff57 e57 t57 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce58 nb e58 cap_cmim w=2.195u l=1.450u mm_ok=1
xmsel58 e58 t58 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff58 e58 t58 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce59 nb e59 cap_cmim w=2.185u l=1.460u mm_ok=1
xmsel59 e59 t59 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff59 e59 t59 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce60 nb e60 cap_cmim w=2.160u l=1.480u mm_ok=1
xmsel60 e60 t60 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff60 e60 t60 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce61 nb e61 cap_cmim w=2.150u l=1.490u mm_ok=1
xmsel61 e61 t61 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff61 e61 t61 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
xce62 nb e62 cap_cmim w=2.155u l=1.490u mm_ok=1
xmsel62 e62 t62 tp vss sg13_lv_nmos w=0.3u l=0.13u
xmoff62 e62 t62 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u
* end of trim elements

* Estimated wire loads
ctp_w tp vss 30f
ct2_w top2 vss 15f
cb1_w b1 vss 30f
cb2_w b2 vss 25f
cnb_w nb vss 20f
.ends mdac
