* Brecyl two-stage OTA: PMOS-input folded cascode, PMOS common-source outputs

.subckt ota inp inn outp outn cmc cm1 cm1g vcmref vbn vbnc vbp vbpc vcm1 slow slowb trksw trkswb vdd vss

* Mirror fingers carry 5 uA: NMOS 2.5/2 um (vbn, cm1, cmc) and PMOS 5/2 um (vbp). Threshold
* moves with finger width in this kit, so each mirror keeps one finger shape.

* tail, 80 uA
xtail_on  tail vbp   vdd vdd sg13_lv_pmos w=20u l=2u ng=4      $ 16 fingers, a quarter always on
xtail_sw  tail vbpsw vdd vdd sg13_lv_pmos w=20u l=2u ng=4 m=3  $ off when slow

* input pair
xin_p  fp inp tail vdd sg13_lv_pmos w=32u l=0.5u ng=4  $ 1.25 uA/um; 40 um lost the hold margin at fast with the smaller trim network
xin_n  fn inn tail vdd sg13_lv_pmos w=32u l=0.5u ng=4  $ matches xin_p

* top sources, 20 uA a side
xtop_p_on  sp vbp   vdd vdd sg13_lv_pmos w=5u l=2u      $ strongly inverted, low gm against the pair
xtop_p_sw  sp vbpsw vdd vdd sg13_lv_pmos w=5u l=2u m=3  $ off when slow
xtop_n_on  sn vbp   vdd vdd sg13_lv_pmos w=5u l=2u      $ matches xtop_p_on
xtop_n_sw  sn vbpsw vdd vdd sg13_lv_pmos w=5u l=2u m=3  $ matches xtop_p_sw

* PMOS cascodes
xcasp_p  o1p vbpc sp vdd sg13_lv_pmos w=40u l=1u ng=8  $ 0.5 uA/um, low Vdsat under o1 at fast
xcasp_n  o1n vbpc sn vdd sg13_lv_pmos w=40u l=1u ng=8  $ matches xcasp_p

* NMOS cascodes
xcasn_p  o1p vbnc fp vss sg13_lv_nmos w=20u l=2u ng=4  $ long for gm/gds, 1 uA/um for a low Vgs over the sink
xcasn_n  o1n vbnc fn vss sg13_lv_nmos w=20u l=2u ng=4  $ matches xcasn_p

* bottom sinks, 60 uA a side, set by the first-stage common-mode loop
xbot_p_on  fp cm1g   vss vss sg13_lv_nmos w=7.5u l=2u ng=3      $ long and strongly inverted, gm well under the pair
xbot_p_sw  fp cm1gsw vss vss sg13_lv_nmos w=7.5u l=2u ng=3 m=3  $ off when slow
xbot_n_on  fn cm1g   vss vss sg13_lv_nmos w=7.5u l=2u ng=3      $ matches xbot_p_on
xbot_n_sw  fn cm1gsw vss vss sg13_lv_nmos w=7.5u l=2u ng=3 m=3  $ matches xbot_p_sw

* output drivers, 100 uA a side
xdrv_p  outp o1p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10  $ 1.25 uA/um, the density of the vcm1 replica in the bias
xdrv_n  outn o1n vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10  $ matches xdrv_p
xload_p_on  outp cmc   vss vss sg13_lv_nmos w=12.5u l=2u ng=5      $ whole load on the CMFB, for loop gain against the sense caps
xload_p_sw  outp cmcsw vss vss sg13_lv_nmos w=12.5u l=2u ng=5 m=3  $ off when slow
xload_n_on  outn cmc   vss vss sg13_lv_nmos w=12.5u l=2u ng=5      $ matches xload_p_on
xload_n_sw  outn cmcsw vss vss sg13_lv_nmos w=12.5u l=2u ng=5 m=3  $ matches xload_p_sw

* Miller compensation with nulling resistor
* The 5.3 kohm segment next to o1 is shorted in fast mode, so slow mode, where gm2 is a quarter,
* gets 8 kohm. The switch sits on the o1 side, where its channel capacitance adds to a node
* that is already slow. It is wide because o1 is mid-rail: at slow_cold a minimum switch
* leaves 5 to 10 kohm, and the early zero then pushes the crossover past the output pole.
xcc_p  zp outp cap_cmim w=31.6u l=31.6u           $ 1.5 pF, sets the sampled noise
xcc_n  zn outn cap_cmim w=31.6u l=31.6u           $ matches xcc_p
xrz_p  rzp zp vss rppd w=1u l=10u b=0 m=1         $ 2.7 kohm, zero near the hold crossover
xrz_n  rzn zn vss rppd w=1u l=10u b=0 m=1         $ matches xrz_p
xrs_p  o1p rzp vss rppd w=1u l=20u b=0 m=1        $ 5.3 kohm more in slow mode
xrs_n  o1n rzn vss rppd w=1u l=20u b=0 m=1        $ matches xrs_p
xrsn_p o1p slowb rzp vss sg13_lv_nmos w=20u l=0.5u  $ under 700 ohm at slow_cold
xrsp_p o1p slow  rzp vdd sg13_lv_pmos w=40u l=0.5u  $ twice the NMOS
xrsn_n o1n slowb rzn vss sg13_lv_nmos w=20u l=0.5u  $ matches xrsn_p
xrsp_n o1n slow  rzn vdd sg13_lv_pmos w=40u l=0.5u  $ matches xrsp_p

* first-stage common-mode loop, 20 uA sense tail
* The sense pair compares o1p and o1n with vcm1 and the diode on cm1 sets the sinks. The sinks
* take the correction rather than the top sources, because their larger current gives the loop
* three times the gain and keeps the offset of o1 small.
xcs_tail_on cs vbn   vss vss sg13_lv_nmos w=2.5u l=2u      $ 4 fingers, a quarter always on
xcs_tail_sw cs vbnsw vss vss sg13_lv_nmos w=2.5u l=2u m=3  $ off when slow
xcs_p   ms o1p  cs vss sg13_lv_nmos w=40u l=4u ng=4  $ long for a low threshold, headroom under o1
xcs_n   ms o1n  cs vss sg13_lv_nmos w=40u l=4u ng=4  $ matches xcs_p
xcs_r   mr vcm1 cs vss sg13_lv_nmos w=80u l=4u ng=8  $ the two sense devices together
xms_on   ms ms   vdd vdd sg13_lv_pmos w=2.5u l=1u       $ 10 uA diode, short for a high pole
xms_sw   ms mssw vdd vdd sg13_lv_pmos w=2.5u l=1u m=3
xmr_on   mr mr   vdd vdd sg13_lv_pmos w=2.5u l=1u       $ dummy load, so both sides see the same Vds
xmr_sw   mr mrsw vdd vdd sg13_lv_pmos w=2.5u l=1u m=3
xmo_on   cm1 ms   vdd vdd sg13_lv_pmos w=5u l=1u ng=2      $ twice xms_on
xmo_sw   cm1 mssw vdd vdd sg13_lv_pmos w=5u l=1u ng=2 m=3
xcm1_on  cm1 cm1   vss vss sg13_lv_nmos w=2.5u l=2u       $ sink finger as a diode
xcm1_sw  cm1 cm1sw vss vss sg13_lv_nmos w=2.5u l=2u m=3

* CMFB reference current, a fifth of one driver into the load-finger diode in the bias
* Taking it from o1p and o1n rather than from a bias replica keeps any offset of o1 out of the
* output common mode.
xref_p  vcmref o1p vdd vdd sg13_lv_pmos w=8u l=0.5u  $ one driver finger
xref_n  vcmref o1n vdd vdd sg13_lv_pmos w=8u l=0.5u  $ matches xref_p

* first-stage outputs shorted while tracking
* o1 sits near 0.55 V at slow_cold, where either device alone gives about 350 kohm a micron. A
* 2 and 4 um short let the Miller caps kick o1 apart for tens of ns when the outputs were shorted,
* and the output common mode rose by up to 180 mV at the start of tracking. The NMOS takes most
* of the width because the PMOS gate loads trkswb, which must rise ahead of conv.
xtrk_n  o1p trksw  o1n vss sg13_lv_nmos w=24u l=0.13u ng=6  $ about 9 kohm with the PMOS at slow_cold
xtrk_p  o1p trkswb o1n vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ carries the short above 0.6 V

* slow-mode finger switches
xsw_bp_pass  vbpsw slow  vbp vdd sg13_lv_pmos w=1u l=0.13u    $ static, any Ron will do
xsw_bp_off   vbpsw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u    $ minimum, static pull-up
xsw_bn_pass  vbnsw slowb vbn vss sg13_lv_nmos w=1u l=0.13u    $ static, any Ron will do
xsw_bn_off   vbnsw slow  vss vss sg13_lv_nmos w=1u l=0.13u    $ minimum, static pull-down
xsw_cm_pass  cmcsw slowb cmc vss sg13_lv_nmos w=1u l=0.13u    $ small, to keep charge off cmc
xsw_cm_off   cmcsw slow  vss vss sg13_lv_nmos w=1u l=0.13u    $ minimum, static pull-down
xsw_c1_pass  cm1gsw slowb cm1g vss sg13_lv_nmos w=1u l=0.13u  $ static, any Ron will do
xsw_c1_off   cm1gsw slow  vss vss sg13_lv_nmos w=1u l=0.13u   $ minimum, static pull-down
xsw_d1_pass  cm1sw slowb cm1 vss sg13_lv_nmos w=1u l=0.13u    $ static, any Ron will do
xsw_d1_off   cm1sw slow  vss vss sg13_lv_nmos w=1u l=0.13u    $ minimum, static pull-down
xsw_ms_pass  mssw slow  ms vdd sg13_lv_pmos w=1u l=0.13u      $ static, any Ron will do
xsw_ms_off   mssw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum, static pull-up
xsw_mr_pass  mrsw slow  mr vdd sg13_lv_pmos w=1u l=0.13u      $ static, any Ron will do
xsw_mr_off   mrsw slowb vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum, static pull-up

* estimated wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_o1p  o1p  vss 10f
cw_o1n  o1n  vss 10f
cw_fp   fp   vss 5f
cw_fn   fn   vss 5f
cw_inp  inp  vss 3f
cw_inn  inn  vss 3f
cw_tail tail vss 5f
cw_cmc  cmc  vss 3f
cw_cm1  cm1  vss 3f
.ends ota
