* Brecyl OTA bias, from the 10 uA reference

.subckt bias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd vss

* reference diode, every finger always on
xref  iref iref vss vss sg13_lv_nmos w=20u l=1u ng=4  $ 0.5 uA/um, the NMOS mirror density

* vbp branch, 10 uA
xa_n_on   vbp vbn   vss vss sg13_lv_nmos w=5u l=1u  $ one reference finger, 2.5 uA
xa_n_sw   vbp vbnsw vss vss sg13_lv_nmos w=5u l=1u m=3  $ three quarters, off when slow
xa_p_on   vbp vbp   vdd vdd sg13_lv_pmos w=10u l=1u      $ 0.25 uA/um, the PMOS mirror density
xa_p_sw   vbp vbpsw vdd vdd sg13_lv_pmos w=10u l=1u m=3  $ diode fingers follow the branch current

* cascode gate level, 10 uA
xb_p_on   vbnc vbp   vdd vdd sg13_lv_pmos w=10u l=1u  $ one vbp finger, 2.5 uA
xb_p_sw   vbnc vbpsw vdd vdd sg13_lv_pmos w=10u l=1u m=3  $ three quarters, off when slow
xb_diode  vbnc vbnc  vss vss sg13_lv_nmos w=1.5u l=1u      $ narrow, so vfold lands near 0.2 V

* fold-node level for the boosters, a copy of one NMOS cascode at its own density
xe_follow  vdd vbnc vcm1 vss sg13_lv_nmos w=20u l=1u ng=4  $ four fingers of the OTA cascode at 0.5 uA/um
xe_n_on    vcm1 vbn   vss vss sg13_lv_nmos w=5u l=1u  $ one reference finger, 2.5 uA
xe_n_sw    vcm1 vbnsw vss vss sg13_lv_nmos w=5u l=1u m=3  $ three quarters, off when slow

* PMOS cascode bias, 10 uA
xc_n_on   vbpc vbn   vss vss sg13_lv_nmos w=5u l=1u  $ one reference finger, 2.5 uA
xc_n_sw   vbpc vbnsw vss vss sg13_lv_nmos w=5u l=1u m=3  $ three quarters, off when slow
xc_diode  vbpc vbpc  vdd vdd sg13_lv_pmos w=3u l=1u        $ narrow, so the top sources get 0.15 to 0.2 V

* CMFB reference, 10 uA into a copy of the reference diode
xd_p_on   vcmref vbp   vdd vdd sg13_lv_pmos w=10u l=1u  $ one vbp finger, 2.5 uA
xd_p_sw   vcmref vbpsw vdd vdd sg13_lv_pmos w=10u l=1u m=3  $ three quarters, off when slow
xd_n_on   vcmref vcmref vss vss sg13_lv_nmos w=5u l=1u  $ reference finger as a diode
xd_n_sw   vcmref vbnsw  vss vss sg13_lv_nmos w=5u l=1u m=3  $ mirror fingers at the same density

* slow-mode finger switches
xsw_bp_pass  vbpsw slow  vbp vdd sg13_lv_pmos w=1u l=0.13u  $ static, any Ron will do
xsw_bp_off   vbpsw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, static pull-up
xsw_bn_pass  vbnsw slowb vbn vss sg13_lv_nmos w=1u l=0.13u  $ static, any Ron will do
xsw_bn_off   vbnsw slow  vss vss sg13_lv_nmos w=1u l=0.13u  $ minimum, static pull-down

* vbn tap off the reference node
xr_vbn iref vbn vss rppd w=1u l=1u b=0 m=1  $ carries no current, only joins the two ports

* estimated wire loads
cw_vbn    vbn    vss 20f
cw_vbp    vbp    vss 20f
cw_vbnc   vbnc   vss 5f
cw_vcm1   vcm1  vss 10f
cw_vbpc   vbpc   vss 10f
cw_vcmref vcmref vss 10f
.ends bias
