* Brecyl switched-capacitor common-mode feedback

.subckt cmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd vss

* sense caps, top plates on cmc
xcs_p cmc outp cap_cmim w=8.1u l=8.1u  $ 100 fF, against about 2 pF of load gates on cmc
xcs_n cmc outn cap_cmim w=8.1u l=8.1u  $ matches xcs_p

* refresh caps
xcr_ap top_ap bot_ap cap_cmim w=8.1u l=8.1u  $ 100 fF, each phase removes half of the CM error
xcr_an top_an bot_an cap_cmim w=8.1u l=8.1u  $ matches xcr_ap
xcr_bp top_bp bot_bp cap_cmim w=8.1u l=8.1u  $ matches xcr_ap
xcr_bn top_bn bot_bn cap_cmim w=8.1u l=8.1u  $ matches xcr_ap

* set a: refresh in ph1, across the outputs in ph2
xn_ap_refbot bot_ap ph1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum length, small charge injection
xp_ap_refbot bot_ap ph1b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_ap_reftop top_ap ph1 vcmref vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_ap_reftop top_ap ph1b vcmref vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_ap_outbot bot_ap ph2 outp vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_ap_outbot bot_ap ph2b outp vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_ap_outtop top_ap ph2 cmc vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_ap_outtop top_ap ph2b cmc vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_an_refbot bot_an ph1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_an_refbot bot_an ph1b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_an_reftop top_an ph1 vcmref vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_an_reftop top_an ph1b vcmref vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_an_outbot bot_an ph2 outn vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_an_outbot bot_an ph2b outn vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_an_outtop top_an ph2 cmc vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_an_outtop top_an ph2b cmc vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron

* set b: refresh in ph2, across the outputs in ph1
xn_bp_refbot bot_bp ph2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bp_refbot bot_bp ph2b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bp_reftop top_bp ph2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bp_reftop top_bp ph2b vcmref vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bp_outbot bot_bp ph1 outp vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bp_outbot bot_bp ph1b outp vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bp_outtop top_bp ph1 cmc vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bp_outtop top_bp ph1b cmc vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bn_refbot bot_bn ph2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bn_refbot bot_bn ph2b vcm vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bn_reftop top_bn ph2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bn_reftop top_bn ph2b vcmref vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bn_outbot bot_bn ph1 outn vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bn_outbot bot_bn ph1b outn vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron
xn_bn_outtop top_bn ph1 cmc vss sg13_lv_nmos w=0.5u l=0.13u  $ as xn_ap_refbot
xp_bn_outtop top_bn ph1b cmc vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS, for a flatter Ron

* estimated wire loads
cw_cmc  cmc  vss 5f
cw_top_ap top_ap vss 2f
cw_bot_ap bot_ap vss 3f
cw_top_an top_an vss 2f
cw_bot_an bot_an vss 3f
cw_top_bp top_bp vss 2f
cw_bot_bp bot_bp vss 3f
cw_top_bn top_bn vss 2f
cw_bot_bn bot_bn vss 3f
.ends cmfb
