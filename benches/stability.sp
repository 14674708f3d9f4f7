* Brecyl OTA and common-mode loop stability on the MDAC core
.include circuits/mdac_core.sp

.option method=gear reltol=1e-4
* 1 Tohm on every node: the clocked parts left floating here (comparator latches, the boost
* nodes of open switches) otherwise cost minutes of gmin stepping at slow_cold.
.option rshunt=1e12

* supplies, references and mode pins
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1 - slow)*vdd}
rslow slow_src slow 1k
rslowb slowb_src slowb 1k
vhi hi 0 {vdd}
vlo lo 0 0

* trim code 32
.param code = 32
.include benches/trim_lines.inc

* One core per configuration, each with its own bias, because the OTA feeds the CMFB reference
* diode in the bias. The sub-ADC sits on the C1 bottom plates and the input switches on b1p and
* b1n as in the converter. Every conducting bootstrapped switch has its gate held at the
* boosted level, 0.9 vdd above the 0.55 V it passes.
*
* DC paths: 1 kohm in series with 1 MegH ties the floating top plates and bridge nodes to VREFN,
* where tracking left them, and cmc to the level where the switched-capacitor CMFB settles
* (cmc - ocm = vcmref - VCM). The inductor is a short for the operating point and over 600
* Gohm at 100 kHz, so it adds nothing in the band. A resistor alone either leaks or, large
* enough to stay out of the band, lets junction leakage move the node at 125 C.
*
* Loops are broken at the split pins of the core (top plate to OTA gate, cmc to its gate, cm1
* to its gates) with Tian's two injections: vz in series, iz into the gate side.

* amplify: C1 in feedback, C2 bottom plates on VCM, CMFB in phase 2
vtrke_a trke_a 0 0
vtrksw_a trksw_a 0 0
vconv_a conv_a 0 {vdd}
vt2r_a t2r_a 0 0
vt2tp_a t2tp_a 0 {vdd}
vb2o_a b2o_a 0 0
vdz_a dz_a 0 {vdd}
vtrkswb_a trkswb_a 0 {vdd}
vconvb_a convb_a 0 0
vb2ob_a b2ob_a 0 {vdd}
vdzb_a dzb_a 0 0
vph1_a ph1_a 0 0
vph1b_a ph1b_a 0 {vdd}
vph2_a ph2_a 0 {vdd}
vph2b_a ph2b_a 0 0
xbias_a iref_a slow slowb vbn_a vbnc_a vbp_a vbpc_a vcmref_a vcm1_a vdd 0 bias
iiref_a vdd iref_a 10u
xcore_a vdd 0 b1p_a b1n_a outp_a outn_a tpp_a tpn_a gtpp_a gtpn_a cmc_a cmcg_a cm1_a cm1g_a vrefn
+ vrefp vrefn vcm vbn_a vbnc_a vbp_a vbpc_a vcmref_a vcm1_a slow slowb trke_a trksw_a trkswb_a
+ conv_a convb_a t2r_a t2tp_a b2o_a b2ob_a lo hi lo hi dz_a dzb_a ph1_a ph1b_a ph2_a ph2b_a t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core
xswinp_a in_a b1p_a trksw_a trkswb_a vdd 0 bootstrap_switch
xswinn_a in_a b1n_a trksw_a trkswb_a vdd 0 bootstrap_switch
vin_a in_src_a 0 0.55
rin_a in_src_a in_a 500
xsub_a b1p_a b1n_a vrefp vrefn lo lo h_a hb_a l_a lb_a vdd 0 subadc
vg_xswb1p_a xcore_a.xswb1p.g 0 {0.55 + 0.9*vdd}
vg_xswb1n_a xcore_a.xswb1n.g 0 {0.55 + 0.9*vdd}
vg_xswzp_a xcore_a.xswzp.g 0 {0.55 + 0.9*vdd}
vg_xswzn_a xcore_a.xswzn.g 0 {0.55 + 0.9*vdd}
rdc_tpp_a tpp_a dc_tpp_a 1k
ldc_tpp_a dc_tpp_a vrefn 1meg
rdc_tpn_a tpn_a dc_tpn_a 1k
ldc_tpn_a dc_tpn_a vrefn 1meg
rdc_xhalfp_a xcore_a.xhalfp.nb dc_xhalfp_a 1k
ldc_xhalfp_a dc_xhalfp_a vrefn 1meg
rdc_xhalfn_a xcore_a.xhalfn.nb dc_xhalfn_a 1k
ldc_xhalfn_a dc_xhalfn_a vrefn 1meg
ecmc_a cmc_src_a 0 vol='v(vcmref_a) + (v(outp_a) + v(outn_a))/2 - v(vcm)'
rdc_cmc_a cmc_src_a dc_cmc_a 1k
ldc_cmc_a dc_cmc_a cmc_a 1meg
vzp_a gtpp_a tpp_a dc 0 ac 0
vzn_a gtpn_a tpn_a dc 0 ac 0
izp_a 0 gtpp_a dc 0 ac 0
izn_a 0 gtpn_a dc 0 ac 0
vzc_a cmcg_a cmc_a dc 0 ac 0
izc_a 0 cmcg_a dc 0 ac 0
vz1_a cm1g_a cm1_a dc 0 ac 0
iz1_a 0 cm1g_a dc 0 ac 0

* hold: C1 in feedback, C2 sampling the outputs onto VREFN, CMFB in phase 1
vtrke_h trke_h 0 0
vtrksw_h trksw_h 0 0
vconv_h conv_h 0 {vdd}
vt2r_h t2r_h 0 {vdd}
vt2tp_h t2tp_h 0 0
vb2o_h b2o_h 0 {vdd}
vdz_h dz_h 0 0
vtrkswb_h trkswb_h 0 {vdd}
vconvb_h convb_h 0 0
vb2ob_h b2ob_h 0 0
vdzb_h dzb_h 0 {vdd}
vph1_h ph1_h 0 {vdd}
vph1b_h ph1b_h 0 0
vph2_h ph2_h 0 0
vph2b_h ph2b_h 0 {vdd}
xbias_h iref_h slow slowb vbn_h vbnc_h vbp_h vbpc_h vcmref_h vcm1_h vdd 0 bias
iiref_h vdd iref_h 10u
xcore_h vdd 0 b1p_h b1n_h outp_h outn_h tpp_h tpn_h gtpp_h gtpn_h cmc_h cmcg_h cm1_h cm1g_h vrefn
+ vrefp vrefn vcm vbn_h vbnc_h vbp_h vbpc_h vcmref_h vcm1_h slow slowb trke_h trksw_h trkswb_h
+ conv_h convb_h t2r_h t2tp_h b2o_h b2ob_h lo hi lo hi dz_h dzb_h ph1_h ph1b_h ph2_h ph2b_h t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core
xswinp_h in_h b1p_h trksw_h trkswb_h vdd 0 bootstrap_switch
xswinn_h in_h b1n_h trksw_h trkswb_h vdd 0 bootstrap_switch
vin_h in_src_h 0 0.55
rin_h in_src_h in_h 500
xsub_h b1p_h b1n_h vrefp vrefn lo lo h_h hb_h l_h lb_h vdd 0 subadc
vg_xswb1p_h xcore_h.xswb1p.g 0 {0.55 + 0.9*vdd}
vg_xswb1n_h xcore_h.xswb1n.g 0 {0.55 + 0.9*vdd}
vg_xswb2p_h xcore_h.xswb2p.g 0 {0.55 + 0.9*vdd}
vg_xswb2n_h xcore_h.xswb2n.g 0 {0.55 + 0.9*vdd}
rdc_tpp_h tpp_h dc_tpp_h 1k
ldc_tpp_h dc_tpp_h vrefn 1meg
rdc_tpn_h tpn_h dc_tpn_h 1k
ldc_tpn_h dc_tpn_h vrefn 1meg
rdc_xhalfp_h xcore_h.xhalfp.nb dc_xhalfp_h 1k
ldc_xhalfp_h dc_xhalfp_h vrefn 1meg
rdc_xhalfn_h xcore_h.xhalfn.nb dc_xhalfn_h 1k
ldc_xhalfn_h dc_xhalfn_h vrefn 1meg
ecmc_h cmc_src_h 0 vol='v(vcmref_h) + (v(outp_h) + v(outn_h))/2 - v(vcm)'
rdc_cmc_h cmc_src_h dc_cmc_h 1k
ldc_cmc_h dc_cmc_h cmc_h 1meg
vzp_h gtpp_h tpp_h dc 0 ac 0
vzn_h gtpn_h tpn_h dc 0 ac 0
izp_h 0 gtpp_h dc 0 ac 0
izn_h 0 gtpn_h dc 0 ac 0
vzc_h cmcg_h cmc_h dc 0 ac 0
izc_h 0 cmcg_h dc 0 ac 0
vz1_h cm1g_h cm1_h dc 0 ac 0
iz1_h 0 cm1g_h dc 0 ac 0

* tracking: top plates on VREFN, outputs and first-stage outputs shorted, C2 on the outputs
vtrke_t trke_t 0 {vdd}
vtrksw_t trksw_t 0 {vdd}
vconv_t conv_t 0 0
vt2r_t t2r_t 0 {vdd}
vt2tp_t t2tp_t 0 0
vb2o_t b2o_t 0 {vdd}
vdz_t dz_t 0 0
vtrkswb_t trkswb_t 0 0
vconvb_t convb_t 0 {vdd}
vb2ob_t b2ob_t 0 0
vdzb_t dzb_t 0 {vdd}
vph1_t ph1_t 0 {vdd}
vph1b_t ph1b_t 0 0
vph2_t ph2_t 0 0
vph2b_t ph2b_t 0 {vdd}
xbias_t iref_t slow slowb vbn_t vbnc_t vbp_t vbpc_t vcmref_t vcm1_t vdd 0 bias
iiref_t vdd iref_t 10u
xcore_t vdd 0 b1p_t b1n_t outp_t outn_t tpp_t tpn_t tpp_t tpn_t cmc_t cmcg_t cm1_t cm1g_t vrefn
+ vrefp vrefn vcm vbn_t vbnc_t vbp_t vbpc_t vcmref_t vcm1_t slow slowb trke_t trksw_t trkswb_t
+ conv_t convb_t t2r_t t2tp_t b2o_t b2ob_t lo hi lo hi dz_t dzb_t ph1_t ph1b_t ph2_t ph2b_t t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 mdac_core
xswinp_t in_t b1p_t trksw_t trkswb_t vdd 0 bootstrap_switch
xswinn_t in_t b1n_t trksw_t trkswb_t vdd 0 bootstrap_switch
vin_t in_src_t 0 0.55
rin_t in_src_t in_t 500
xsub_t b1p_t b1n_t vrefp vrefn lo lo h_t hb_t l_t lb_t vdd 0 subadc
vg_xswshort_t xcore_t.xswshort.g 0 {0.55 + 0.9*vdd}
vg_xswb2p_t xcore_t.xswb2p.g 0 {0.55 + 0.9*vdd}
vg_xswb2n_t xcore_t.xswb2n.g 0 {0.55 + 0.9*vdd}
vg_xswinp_t xswinp_t.g 0 {0.55 + 0.9*vdd}
vg_xswinn_t xswinn_t.g 0 {0.55 + 0.9*vdd}
ecmc_t cmc_src_t 0 vol='v(vcmref_t) + (v(outp_t) + v(outn_t))/2 - v(vcm)'
rdc_cmc_t cmc_src_t dc_cmc_t 1k
ldc_cmc_t dc_cmc_t cmc_t 1meg
vzc_t cmcg_t cmc_t dc 0 ac 0
izc_t 0 cmcg_t dc 0 ac 0
vz1_t cm1g_t cm1_t dc 0 ac 0
iz1_t 0 cm1g_t dc 0 ac 0

.control
set num_threads=1

* operating point, every check preset to fail so a missing vector fails it too
op
let bad = 0
let ocm_mv_a = 1e3
let tp_mv_a = 1e3
let o1cm_mv_a = 1e3
let o1d_mv_a = 1e3
let ocm_mv_a = ((v(outp_a) + v(outn_a))/2 - 0.55)*1e3
let tp_mv_a = ((v(tpp_a) + v(tpn_a))/2 - v(vrefn))*1e3
let o1cm_mv_a = ((v(xcore_a.xota.o1p) + v(xcore_a.xota.o1n))/2 - v(vcm1_a))*1e3
let o1d_mv_a = (v(xcore_a.xota.o1p) - v(xcore_a.xota.o1n))*1e3
echo "op a: ocm $&ocm_mv_a mV, top plates $&tp_mv_a mV, o1 cm $&o1cm_mv_a mV, o1 diff $&o1d_mv_a mV"
let bad = bad + (abs(ocm_mv_a) gt 10) + (abs(tp_mv_a) gt 10) + (abs(o1cm_mv_a) gt 30) + (abs(o1d_mv_a) gt 30)
let ocm_mv_h = 1e3
let tp_mv_h = 1e3
let o1cm_mv_h = 1e3
let o1d_mv_h = 1e3
let ocm_mv_h = ((v(outp_h) + v(outn_h))/2 - 0.55)*1e3
let tp_mv_h = ((v(tpp_h) + v(tpn_h))/2 - v(vrefn))*1e3
let o1cm_mv_h = ((v(xcore_h.xota.o1p) + v(xcore_h.xota.o1n))/2 - v(vcm1_h))*1e3
let o1d_mv_h = (v(xcore_h.xota.o1p) - v(xcore_h.xota.o1n))*1e3
echo "op h: ocm $&ocm_mv_h mV, top plates $&tp_mv_h mV, o1 cm $&o1cm_mv_h mV, o1 diff $&o1d_mv_h mV"
let bad = bad + (abs(ocm_mv_h) gt 10) + (abs(tp_mv_h) gt 10) + (abs(o1cm_mv_h) gt 30) + (abs(o1d_mv_h) gt 30)
let ocm_mv_t = 1e3
let tp_mv_t = 1e3
let o1cm_mv_t = 1e3
let o1d_mv_t = 1e3
let ocm_mv_t = ((v(outp_t) + v(outn_t))/2 - 0.55)*1e3
let tp_mv_t = ((v(tpp_t) + v(tpn_t))/2 - v(vrefn))*1e3
let o1cm_mv_t = ((v(xcore_t.xota.o1p) + v(xcore_t.xota.o1n))/2 - v(vcm1_t))*1e3
let o1d_mv_t = (v(xcore_t.xota.o1p) - v(xcore_t.xota.o1n))*1e3
echo "op t: ocm $&ocm_mv_t mV, top plates $&tp_mv_t mV, o1 cm $&o1cm_mv_t mV, o1 diff $&o1d_mv_t mV"
let bad = bad + (abs(ocm_mv_t) gt 10) + (abs(tp_mv_t) gt 10) + (abs(o1cm_mv_t) gt 30) + (abs(o1d_mv_t) gt 30)
if bad > 0
  echo "error: operating point off (output common mode 10 mV, top plates 10 mV, o1 30 mV)"
  quit 1
end

* differential loop, amplify and hold
alter @vzp_a[acmag] = 1
alter @vzn_a[acmag] = -1
alter @vzp_h[acmag] = 1
alter @vzn_h[acmag] = -1
ac dec 20 100k 3g
set dm_v = $curplot
alter @vzp_a[acmag] = 0
alter @vzn_a[acmag] = 0
alter @vzp_h[acmag] = 0
alter @vzn_h[acmag] = 0
alter @izp_a[acmag] = 1
alter @izn_a[acmag] = -1
alter @izp_h[acmag] = 1
alter @izn_h[acmag] = -1
ac dec 20 100k 3g
set dm_i = $curplot
alter @izp_a[acmag] = 0
alter @izn_a[acmag] = 0
alter @izp_h[acmag] = 0
alter @izn_h[acmag] = 0

* output CMFB loop, all three configurations
alter @vzc_a[acmag] = 1
alter @vzc_h[acmag] = 1
alter @vzc_t[acmag] = 1
ac dec 20 100k 3g
set cmc_v = $curplot
alter @vzc_a[acmag] = 0
alter @vzc_h[acmag] = 0
alter @vzc_t[acmag] = 0
alter @izc_a[acmag] = 1
alter @izc_h[acmag] = 1
alter @izc_t[acmag] = 1
ac dec 20 100k 3g
set cmc_i = $curplot
alter @izc_a[acmag] = 0
alter @izc_h[acmag] = 0
alter @izc_t[acmag] = 0

* first-stage common-mode loop, all three configurations
alter @vz1_a[acmag] = 1
alter @vz1_h[acmag] = 1
alter @vz1_t[acmag] = 1
ac dec 20 100k 3g
set cm1_v = $curplot
alter @vz1_a[acmag] = 0
alter @vz1_h[acmag] = 0
alter @vz1_t[acmag] = 0
alter @iz1_a[acmag] = 1
alter @iz1_h[acmag] = 1
alter @iz1_t[acmag] = 1
ac dec 20 100k 3g
set cm1_i = $curplot
alter @iz1_a[acmag] = 0
alter @iz1_h[acmag] = 0
alter @iz1_t[acmag] = 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i/(1 - i) with i through vz
setplot $dm_i
let tv = -1*({$dm_v}.v(tpp_a) - {$dm_v}.v(tpn_a))/({$dm_v}.v(gtpp_a) - {$dm_v}.v(gtpn_a))
let iz = (i(vzp_a) - i(vzn_a))/2
let ti = iz/(1 - iz)
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_dm_a = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_dm_a = 180 + ph
let fc_mhz = fc/1e6
set pm_dm_a = "$&pm_dm_a"
echo "dm_a: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_dm_a deg"
let tv = -1*({$dm_v}.v(tpp_h) - {$dm_v}.v(tpn_h))/({$dm_v}.v(gtpp_h) - {$dm_v}.v(gtpn_h))
let iz = (i(vzp_h) - i(vzn_h))/2
let ti = iz/(1 - iz)
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_dm_h = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_dm_h = 180 + ph
let fc_mhz = fc/1e6
set pm_dm_h = "$&pm_dm_h"
echo "dm_h: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_dm_h deg"
setplot $cmc_i
let tv = -1*{$cmc_v}.v(cmc_a)/{$cmc_v}.v(cmcg_a)
let ti = i(vzc_a)/(1 - i(vzc_a))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cmc_a = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cmc_a = 180 + ph
let fc_mhz = fc/1e6
set pm_cmc_a = "$&pm_cmc_a"
echo "cmc_a: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cmc_a deg"
let tv = -1*{$cmc_v}.v(cmc_h)/{$cmc_v}.v(cmcg_h)
let ti = i(vzc_h)/(1 - i(vzc_h))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cmc_h = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cmc_h = 180 + ph
let fc_mhz = fc/1e6
set pm_cmc_h = "$&pm_cmc_h"
echo "cmc_h: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cmc_h deg"
let tv = -1*{$cmc_v}.v(cmc_t)/{$cmc_v}.v(cmcg_t)
let ti = i(vzc_t)/(1 - i(vzc_t))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cmc_t = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cmc_t = 180 + ph
let fc_mhz = fc/1e6
set pm_cmc_t = "$&pm_cmc_t"
echo "cmc_t: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cmc_t deg"
setplot $cm1_i
let tv = -1*{$cm1_v}.v(cm1_a)/{$cm1_v}.v(cm1g_a)
let ti = i(vz1_a)/(1 - i(vz1_a))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cm1_a = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cm1_a = 180 + ph
let fc_mhz = fc/1e6
set pm_cm1_a = "$&pm_cm1_a"
echo "cm1_a: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cm1_a deg"
let tv = -1*{$cm1_v}.v(cm1_h)/{$cm1_v}.v(cm1g_h)
let ti = i(vz1_h)/(1 - i(vz1_h))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cm1_h = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cm1_h = 180 + ph
let fc_mhz = fc/1e6
set pm_cm1_h = "$&pm_cm1_h"
echo "cm1_h: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cm1_h deg"
let tv = -1*{$cm1_v}.v(cm1_t)/{$cm1_v}.v(cm1g_t)
let ti = i(vz1_t)/(1 - i(vz1_t))
let t = (tv*ti - 1)/(tv + ti + 2)
let pm_cm1_t = -1e3
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fc when mag=0 fall=1
meas ac ph find phase when mag=0 fall=1
meas ac low find mag at=100k
let pm_cm1_t = 180 + ph
let fc_mhz = fc/1e6
set pm_cm1_t = "$&pm_cm1_t"
echo "cm1_t: $&low dB at 100 kHz, crossover $&fc_mhz MHz, margin $&pm_cm1_t deg"

let ota_pm_deg = min($pm_dm_a, $pm_dm_h)
let cmfb_pm_deg = min(min(min($pm_cmc_a, $pm_cmc_h), min($pm_cmc_t, $pm_cm1_a)), min($pm_cm1_h, $pm_cm1_t))
echo "ota_pm_deg = $&ota_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
