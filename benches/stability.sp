* Brecyl OTA and CMFB loop stability

.option method=gear reltol=1e-4

* supplies, references and mode pins
vdd vdd 0 {vdd}
iiref 0 iref 10u
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1-slow)*vdd}
rslow slow_src slow 100
rslowb slowb_src slowb 100
vrefn_src vrefn_src 0 0.30
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 0.55
rcm vcm_src vcm 50

* CMFB refresh caps frozen in phase 1: set a sits on vcm and vcmref, set b across the outputs
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias

* The CMFB's cmc node has no DC path, so every cmc gets its operating point from
* vcmc_set through 10 Mohm (the control block searches the level that puts the
* output common mode on VCM). Top plates get theirs from VREFN the same way. Larger
* resistors let junction and gate leakage move these nodes by tenths of a volt, and
* 10 Mohm is still far above the cap impedance at the crossover frequencies.
vcmc_set cmc_set 0 0.3
.nodeset v(outp_a)=0.55 v(outn_a)=0.55 v(outp_h)=0.55 v(outn_h)=0.55 v(outp_t)=0.55 v(outn_t)=0.55

* amplify: C1 across, C2 to the DAC level (vcm), 60 fF top-plate parasitic,
* 50 fF wiring and 20 fF comparator on each output
xota_a gp_a gn_a outp_a outn_a cmcb_a vbn vfold vbp vbpc slow slowb vdd 0 ota
xcmfb_a outp_a outn_a cmca_a vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
xc1p_a tpp_a outn_a cap_cmim w=23.04u l=23.04u
xc1n_a tpn_a outp_a cap_cmim w=23.04u l=23.04u
xc2p_a tpp_a vcm cap_cmim w=23.04u l=23.04u
xc2n_a tpn_a vcm cap_cmim w=23.04u l=23.04u
cpp_a tpp_a 0 60f
cpn_a tpn_a 0 60f
clp_a outp_a 0 70f
cln_a outn_a 0 70f
rtpp_a tpp_a vrefn 10meg
rtpn_a tpn_a vrefn 10meg
rcmc_a cmca_a cmc_set 10meg

* hold: C1 across, C2 from the output to VREFN, 60 fF top-plate parasitic
xota_h gp_h gn_h outp_h outn_h cmcb_h vbn vfold vbp vbpc slow slowb vdd 0 ota
xcmfb_h outp_h outn_h cmca_h vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
xc1p_h tpp_h outn_h cap_cmim w=23.04u l=23.04u
xc1n_h tpn_h outp_h cap_cmim w=23.04u l=23.04u
xc2p_h outp_h vrefn cap_cmim w=23.04u l=23.04u
xc2n_h outn_h vrefn cap_cmim w=23.04u l=23.04u
cpp_h tpp_h 0 60f
cpn_h tpn_h 0 60f
clp_h outp_h 0 70f
cln_h outn_h 0 70f
rtpp_h tpp_h vrefn 10meg
rtpn_h tpn_h vrefn 10meg
rcmc_h cmca_h cmc_set 10meg

* tracking: outputs shorted, inputs on VREFN, C2 loading each output
xota_t gp_t gn_t outp_t outn_t cmcb_t vbn vfold vbp vbpc slow slowb vdd 0 ota
xcmfb_t outp_t outn_t cmca_t vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
rshort_t outp_t outn_t 300
rinp_t gp_t vrefn 300
rinn_t gn_t vrefn 300
xc2p_t outp_t vrefn cap_cmim w=23.04u l=23.04u
xc2n_t outn_t vrefn cap_cmim w=23.04u l=23.04u
clp_t outp_t 0 70f
cln_t outn_t 0 70f
rcmc_t cmca_t cmc_set 10meg

* Loop probes for the two-injection method: vz in series (node before it is the
* return side), iz into the forward side. Differential probes are driven in antiphase.
vzp_a gp_a tpp_a dc 0 ac 0
vzn_a gn_a tpn_a dc 0 ac 0
izp_a 0 gp_a dc 0 ac 0
izn_a 0 gn_a dc 0 ac 0
vzp_h gp_h tpp_h dc 0 ac 0
vzn_h gn_h tpn_h dc 0 ac 0
izp_h 0 gp_h dc 0 ac 0
izn_h 0 gn_h dc 0 ac 0
vzc_a cmcb_a cmca_a dc 0 ac 0
izc_a 0 cmcb_a dc 0 ac 0
vzc_h cmcb_h cmca_h dc 0 ac 0
izc_h 0 cmcb_h dc 0 ac 0
vzc_t cmcb_t cmca_t dc 0 ac 0
izc_t 0 cmcb_t dc 0 ac 0

.control
set num_threads=1

* search the cmc level for an output common mode of 0.55 V
dc vcmc_set 0.15 0.6 5m
let ocm = (v(outp_a) + v(outn_a))/2
meas dc cmc_coarse when ocm=0.55
let start = cmc_coarse - 5m
let stop = cmc_coarse + 5m
set start = "$&start"
set stop = "$&stop"
dc vcmc_set $start $stop 0.25m
let ocm = (v(outp_a) + v(outn_a))/2
meas dc cmc_medium when ocm=0.55
let start = cmc_medium - 0.5m
let stop = cmc_medium + 0.5m
set start = "$&start"
set stop = "$&stop"
dc vcmc_set $start $stop 10u
let ocm = (v(outp_a) + v(outn_a))/2
meas dc cmc_fine when ocm=0.55
let start = cmc_fine - 100u
let stop = cmc_fine + 100u
set start = "$&start"
set stop = "$&stop"
dc vcmc_set $start $stop 1u
let ocm = (v(outp_a) + v(outn_a))/2
meas dc cmc_fine when ocm=0.55
set cmc_fine = "$&cmc_fine"
alter vcmc_set $cmc_fine
op
let cmc_v = v(cmca_a)
let ocm_a = (v(outp_a) + v(outn_a))/2
let ocm_h = (v(outp_h) + v(outn_h))/2
let ocm_t = (v(outp_t) + v(outn_t))/2
echo "cmc_op = $&cmc_v"
echo "ocm_amplify_op = $&ocm_a"
echo "ocm_hold_op = $&ocm_h"
echo "ocm_track_op = $&ocm_t"

* run 1, voltage injection
alter @vzp_a[acmag] = 1
alter @vzn_a[acmag] = -1
alter @vzp_h[acmag] = 1
alter @vzn_h[acmag] = -1
alter @vzc_a[acmag] = 1
alter @vzc_h[acmag] = 1
alter @vzc_t[acmag] = 1
ac dec 20 100k 3g
set vrun = $curplot

* run 2, current injection
alter @vzp_a[acmag] = 0
alter @vzn_a[acmag] = 0
alter @vzp_h[acmag] = 0
alter @vzn_h[acmag] = 0
alter @vzc_a[acmag] = 0
alter @vzc_h[acmag] = 0
alter @vzc_t[acmag] = 0
alter @izp_a[acmag] = 1
alter @izn_a[acmag] = -1
alter @izp_h[acmag] = 1
alter @izn_h[acmag] = -1
alter @izc_a[acmag] = 1
alter @izc_h[acmag] = 1
alter @izc_t[acmag] = 1
ac dec 20 100k 3g
set irun = $curplot

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i/(1 - i) with i through vz
let tv_a = -({$vrun}.v(tpp_a) - {$vrun}.v(tpn_a))/({$vrun}.v(gp_a) - {$vrun}.v(gn_a))
let iz_a = ({$irun}.i(vzp_a) - {$irun}.i(vzn_a))/2
let ti_a = iz_a/(1 - iz_a)
let t_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let tv_h = -({$vrun}.v(tpp_h) - {$vrun}.v(tpn_h))/({$vrun}.v(gp_h) - {$vrun}.v(gn_h))
let iz_h = ({$irun}.i(vzp_h) - {$irun}.i(vzn_h))/2
let ti_h = iz_h/(1 - iz_h)
let t_h = (tv_h*ti_h - 1)/(tv_h + ti_h + 2)
let tv_ca = -{$vrun}.v(cmca_a)/{$vrun}.v(cmcb_a)
let ti_ca = {$irun}.i(vzc_a)/(1 - {$irun}.i(vzc_a))
let t_ca = (tv_ca*ti_ca - 1)/(tv_ca + ti_ca + 2)
let tv_ch = -{$vrun}.v(cmca_h)/{$vrun}.v(cmcb_h)
let ti_ch = {$irun}.i(vzc_h)/(1 - {$irun}.i(vzc_h))
let t_ch = (tv_ch*ti_ch - 1)/(tv_ch + ti_ch + 2)
let tv_ct = -{$vrun}.v(cmca_t)/{$vrun}.v(cmcb_t)
let ti_ct = {$irun}.i(vzc_t)/(1 - {$irun}.i(vzc_t))
let t_ct = (tv_ct*ti_ct - 1)/(tv_ct + ti_ct + 2)

* phase margin and crossover of each loop
let mag = db(t_a)
let phase = 180/pi*cph(t_a)
meas ac fc_a when mag=0 fall=1
meas ac ph_a find phase when mag=0 fall=1
meas ac low_a find mag at=100k
let pm_a = 180 + ph_a
let mag = db(t_h)
let phase = 180/pi*cph(t_h)
meas ac fc_h when mag=0 fall=1
meas ac ph_h find phase when mag=0 fall=1
meas ac low_h find mag at=100k
let pm_h = 180 + ph_h
let mag = db(t_ca)
let phase = 180/pi*cph(t_ca)
meas ac fc_ca when mag=0 fall=1
meas ac ph_ca find phase when mag=0 fall=1
meas ac low_ca find mag at=100k
let pm_ca = 180 + ph_ca
let mag = db(t_ch)
let phase = 180/pi*cph(t_ch)
meas ac fc_ch when mag=0 fall=1
meas ac ph_ch find phase when mag=0 fall=1
meas ac low_ch find mag at=100k
let pm_ch = 180 + ph_ch
let mag = db(t_ct)
let phase = 180/pi*cph(t_ct)
meas ac fc_ct when mag=0 fall=1
meas ac ph_ct find phase when mag=0 fall=1
meas ac low_ct find mag at=100k
let pm_ct = 180 + ph_ct
let ota_pm_deg = min(pm_a, pm_h)
let cmfb_pm_deg = min(min(pm_ca, pm_ch), pm_ct)
echo "ota_pm_deg = $&ota_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
