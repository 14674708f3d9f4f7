* Brecyl OTA bias, from the 10 uA reference

.subckt bias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd vss

* Every mirror finger carries 5 uA: NMOS 2.5/2 um, PMOS 5/2 um.
* Branches are 20 uA, four fingers of which three are off when slow.

* reference diode, both fingers always on
xref  iref iref vss vss sg13_lv_nmos w=5u l=4u ng=2  $ 10 uA from the pin, long so xa_n follows it at any Vds

* vbp diode
xa_n_on  vbp iref    vss vss sg13_lv_nmos w=2.5u l=4u      $ one reference finger
xa_n_sw  vbp irefsw  vss vss sg13_lv_nmos w=2.5u l=4u m=3  $ off when slow
xa_p_on  vbp vbp   vdd vdd sg13_lv_pmos w=5u l=2u        $ diode fingers follow the branch current
xa_p_sw  vbp vbpsw vdd vdd sg13_lv_pmos w=5u l=2u m=3

* vbn diode, a copy of the reference for the OTA mirrors
* It is its own node so the vbn pin needs no tie to the iref pin.
xb_p_on  vbn vbp   vdd vdd sg13_lv_pmos w=5u l=2u
xb_p_sw  vbn vbpsw vdd vdd sg13_lv_pmos w=5u l=2u m=3
xb_n_on  vbn vbn   vss vss sg13_lv_nmos w=2.5u l=2u
xb_n_sw  vbn vbnsw vss vss sg13_lv_nmos w=2.5u l=2u m=3

* NMOS cascode gate
xc_p_on   vbnc vbp   vdd vdd sg13_lv_pmos w=5u l=2u
xc_p_sw   vbnc vbpsw vdd vdd sg13_lv_pmos w=5u l=2u m=3
xc_diode  vbnc vbnc  vss vss sg13_lv_nmos w=3u l=2u  $ sized so the sinks keep about 0.15 V

* PMOS cascode gate
xd_n_on   vbpc vbn   vss vss sg13_lv_nmos w=2.5u l=2u
xd_n_sw   vbpc vbnsw vss vss sg13_lv_nmos w=2.5u l=2u m=3
xd_diode  vbpc vbpc  vdd vdd sg13_lv_pmos w=8u l=2u  $ sized so the top sources keep about 0.2 V

* first-stage common-mode reference, a replica of the output drivers
xe_n_on   vcm1x vbn   vss vss sg13_lv_nmos w=2.5u l=2u
xe_n_sw   vcm1x vbnsw vss vss sg13_lv_nmos w=2.5u l=2u m=3
xe_c      vcm1 vbnc vcm1x vss sg13_lv_nmos w=20u l=2u ng=4  $ OTA cascode copy, vcm1 sits high at fast
xe_diode  vcm1 vcm1  vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2  $ a fifth of a driver, all fingers on like the drivers

* CMFB reference diode, fed by the OTA from its first-stage outputs
xf_n_on   vcmref vcmref   vss vss sg13_lv_nmos w=2.5u l=2u        $ output-load finger
xf_n_sw   vcmref vcmrefsw vss vss sg13_lv_nmos w=2.5u l=2u m=3

* slow-mode finger switches
xsw_bp_pass  vbpsw slow  vbp vdd sg13_lv_pmos w=1u l=0.13u     $ static, any Ron will do
xsw_bp_off   vbpsw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum, static pull-up
xsw_bn_pass  vbnsw slowb vbn vss sg13_lv_nmos w=1u l=0.13u     $ static, any Ron will do
xsw_bn_off   vbnsw slow  vss vss sg13_lv_nmos w=1u l=0.13u     $ minimum, static pull-down
xsw_ir_pass  irefsw slowb iref vss sg13_lv_nmos w=1u l=0.13u   $ static, any Ron will do
xsw_ir_off   irefsw slow  vss vss sg13_lv_nmos w=1u l=0.13u    $ minimum, static pull-down
xsw_cr_pass  vcmrefsw slowb vcmref vss sg13_lv_nmos w=1u l=0.13u  $ static, any Ron will do
xsw_cr_off   vcmrefsw slow  vss vss sg13_lv_nmos w=1u l=0.13u     $ minimum, static pull-down

* estimated wire loads
cw_vbn    vbn    vss 20f
cw_vbp    vbp    vss 20f
cw_vbnc   vbnc   vss 5f
cw_vbpc   vbpc   vss 5f
cw_vcm1   vcm1   vss 10f
cw_vcmref vcmref vss 10f
.ends bias
