* Sub-ADC, two comparators at +-Vref/4 with a zero-threshold select for the last bit
.subckt subadc vinp vinn vrefp vrefn clk zsel h hb l lb vdd vss

* reference ladder, 3:1:1:3 units of about 6.25 kohm
* Identical units keep the tap ratios exact, so only the sheet resistance moves with the corner.
xr1 vrefp r1 vss rppd w=0.5u l=12u b=0 m=1
xr2 r1 r2 vss rppd w=0.5u l=12u b=0 m=1
xr3 r2 tap5 vss rppd w=0.5u l=12u b=0 m=1
xr4 tap5 tapm vss rppd w=0.5u l=12u b=0 m=1
xr5 tapm tap3 vss rppd w=0.5u l=12u b=0 m=1
xr6 tap3 r6 vss rppd w=0.5u l=12u b=0 m=1
xr7 r6 r7 vss rppd w=0.5u l=12u b=0 m=1
xr8 r7 vrefn vss rppd w=0.5u l=12u b=0 m=1

* threshold select for H
xzinv zselb zsel vdd vss sg13g2_inv_1                    ; local complement
xtpn tap5 zselb refph vss sg13_lv_nmos w=1u l=0.13u      ; the taps sit in the transmission gate dead band at slow_cold
xtpp tap5 zsel refph vdd sg13_lv_pmos w=2u l=0.13u       ; so both halves are kept, Ron only needs to settle 1 pF in a phase
xtmpn tapm zsel refph vss sg13_lv_nmos w=1u l=0.13u
xtmpp tapm zselb refph vdd sg13_lv_pmos w=2u l=0.13u
xtnn tap3 zselb refnh vss sg13_lv_nmos w=1u l=0.13u
xtnp tap3 zsel refnh vdd sg13_lv_pmos w=2u l=0.13u
xtmnn tapm zsel refnh vss sg13_lv_nmos w=1u l=0.13u
xtmnp tapm zselb refnh vdd sg13_lv_pmos w=2u l=0.13u

* comparators
xch vinp vinn refph refnh clk h hb vdd vss comparator
xcl vinp vinn tap3 tap5 clk l lb vdd vss comparator

* reference decoupling
* Each reference pin gets about as much capacitance as the C1 bottom plate on the signal side.
* The kickback then lands alike on both pairs of a four-input comparator and cancels.
xdtp5 vss tap5 vss vss sg13_lv_nmos w=6u l=6u            ; MOS capacitor
xdtp3 vss tap3 vss vss sg13_lv_nmos w=6u l=6u
xdtm vss tapm vss vss sg13_lv_nmos w=6u l=6u             ; only switched in for the last bit
xdrph vss refph vss vss sg13_lv_nmos w=6u l=6u
xdrnh vss refnh vss vss sg13_lv_nmos w=6u l=6u

* wire loads
cw1 tap5 vss 5f
cw2 tap3 vss 5f
cw3 refph vss 3f
cw4 refnh vss 3f
cw5 h vss 5f
cw6 hb vss 5f
cw7 l vss 5f
cw8 lb vss 5f
.ends subadc
