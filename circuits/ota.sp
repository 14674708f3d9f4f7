* Brecyl folded-cascode OTA, PMOS input pair

.subckt ota inp inn outp outn cmc vbn vfold vbp vbpc slow slowb vdd vss

* Mirror devices share one finger width per type (NMOS 5 um, PMOS 10 um), because
* threshold moves by up to 0.2 V with finger width in this kit.

* tail, 80 uA
xtail_on   tail vbp   vdd vdd sg13_lv_pmos w=80u l=1u ng=8      $ 0.25 uA/um like every vbp mirror, low Vdsat
xtail_sw   tail vbpsw vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m=3  $ three quarters, off when slow

* input pair
xin_p  foldn inp tail vdd sg13_lv_pmos w=40u l=0.5u ng=4  $ 1 uA/um for gm near 0.5 mS, gate cap near 0.1 pF for beta
xin_n  foldp inn tail vdd sg13_lv_pmos w=40u l=0.5u ng=4  $ matches xin_p

* top sources, 40 uA a side
xtop_p_on  srcp vbp   vdd vdd sg13_lv_pmos w=40u l=1u ng=4      $ 0.25 uA/um, Vdsat under 0.15 V
xtop_p_sw  srcp vbpsw vdd vdd sg13_lv_pmos w=40u l=1u ng=4 m=3  $ three quarters, off when slow
xtop_n_on  srcn vbp   vdd vdd sg13_lv_pmos w=40u l=1u ng=4  $ matches xtop_p_on
xtop_n_sw  srcn vbpsw vdd vdd sg13_lv_pmos w=40u l=1u ng=4 m=3  $ matches xtop_p_sw

* PMOS cascodes
xcasp_p  outp vbpc srcp vdd sg13_lv_pmos w=160u l=1u ng=16  $ long for gm/gds, 0.25 uA/um for a low Vdsat at the 0.8 V end
xcasp_n  outn vbpc srcn vdd sg13_lv_pmos w=160u l=1u ng=16  $ matches xcasp_p

* NMOS cascodes
xcasn_p  outp gatep foldp vss sg13_lv_nmos w=80u l=1u ng=16  $ long for gm/gds, wide for a low Vgs under the booster
xcasn_n  outn gaten foldn vss sg13_lv_nmos w=80u l=1u ng=16  $ matches xcasn_p

* bottom sinks, 80 uA a side, three quarters on vbn and one quarter on cmc
xbot_p_on   foldp vbn   vss vss sg13_lv_nmos w=30u l=1u ng=6      $ 0.5 uA/um like the reference diode
xbot_p_sw   foldp vbnsw vss vss sg13_lv_nmos w=30u l=1u ng=6 m=3  $ three quarters, off when slow
xbot_n_on   foldn vbn   vss vss sg13_lv_nmos w=30u l=1u ng=6  $ matches xbot_p_on
xbot_n_sw   foldn vbnsw vss vss sg13_lv_nmos w=30u l=1u ng=6 m=3  $ matches xbot_p_sw
xcm_p_on    foldp cmc   vss vss sg13_lv_nmos w=10u l=1u ng=2      $ quarter share keeps the cmc gate load small
xcm_p_sw    foldp cmcsw vss vss sg13_lv_nmos w=10u l=1u ng=2 m=3  $ three quarters, off when slow
xcm_n_on    foldn cmc   vss vss sg13_lv_nmos w=10u l=1u ng=2  $ matches xcm_p_on
xcm_n_sw    foldn cmcsw vss vss sg13_lv_nmos w=10u l=1u ng=2 m=3  $ matches xcm_p_sw

* NMOS cascode gain boosters, one a side, holding each fold node on vfold.
* The NMOS side alone is boosted because its intrinsic gain (gm/gds 20 to 30)
* limits A0, while the PMOS side has over five times that.
xbt_p_on  bt_p vbp   vdd vdd sg13_lv_pmos w=10u l=2u      $ long, about 2 uA a finger
xbt_p_sw  bt_p vbpsw vdd vdd sg13_lv_pmos w=10u l=2u m=3  $ three quarters, off when slow
xbr_p  mir_p vfold bt_p vdd sg13_lv_pmos w=20u l=2u ng=2  $ weak inversion for gm, Vsg leaves 0.2 V across xbo_p
xbo_p  gatep foldp bt_p vdd sg13_lv_pmos w=20u l=2u ng=2  $ matches xbr_p
xbm_p  mir_p mir_p vss vss sg13_lv_nmos w=5u l=8u  $ long for a high booster gain
xbl_p  gatep mir_p vss vss sg13_lv_nmos w=5u l=8u  $ matches xbm_p

xbt_n_on  bt_n vbp   vdd vdd sg13_lv_pmos w=10u l=2u      $ matches xbt_p_on
xbt_n_sw  bt_n vbpsw vdd vdd sg13_lv_pmos w=10u l=2u m=3  $ matches xbt_p_sw
xbr_n  mir_n vfold bt_n vdd sg13_lv_pmos w=20u l=2u ng=2  $ matches xbr_p
xbo_n  gaten foldn bt_n vdd sg13_lv_pmos w=20u l=2u ng=2  $ matches xbr_p
xbm_n  mir_n mir_n vss vss sg13_lv_nmos w=5u l=8u  $ matches xbm_p
xbl_n  gaten mir_n vss vss sg13_lv_nmos w=5u l=8u  $ matches xbm_p

* slow-mode finger switches
xsw_bp_pass  vbpsw slow  vbp vdd sg13_lv_pmos w=1u l=0.13u  $ static, any Ron will do
xsw_bp_off   vbpsw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ minimum, static pull-up
xsw_bn_pass  vbnsw slowb vbn vss sg13_lv_nmos w=1u l=0.13u  $ static, any Ron will do
xsw_bn_off   vbnsw slow  vss vss sg13_lv_nmos w=1u l=0.13u  $ minimum, static pull-down
xsw_cm_pass  cmcsw slowb cmc vss sg13_lv_nmos w=1u l=0.13u  $ small, to keep charge off cmc
xsw_cm_off   cmcsw slow  vss vss sg13_lv_nmos w=1u l=0.13u  $ minimum, static pull-down

* estimated wire loads
cw_outp  outp  vss 10f
cw_outn  outn  vss 10f
cw_foldp foldp vss 5f
cw_foldn foldn vss 5f
cw_inp   inp   vss 3f
cw_inn   inn   vss 3f
cw_tail  tail  vss 5f
cw_cmc   cmc   vss 3f
cw_gatep gatep vss 3f
cw_gaten gaten vss 3f
.ends ota
