* Sub-ADC, two comparators at +-Vref/4 with a zero-threshold select for the last bit
.subckt subadc vinp vinn vrefp vrefn clk zsel h hb l lb vdd vss

* reference ladder, 3:1:1:3 units of about 6.25 kohm
* Identical units keep the tap ratios exact, so only the sheet resistance moves with the corner.
xr1 vrefp r1 vss rppd w=0.5u l=12u b=0 m=1               ; 0.5 um wide, 12 um long for about 6.25 kohm, 10 uA in all
xr2 r1 r2 vss rppd w=0.5u l=12u b=0 m=1                  ; same unit as xr1
xr3 r2 tap5 vss rppd w=0.5u l=12u b=0 m=1                ; same unit as xr1
xr4 tap5 tapm vss rppd w=0.5u l=12u b=0 m=1              ; same unit as xr1
xr5 tapm tap3 vss rppd w=0.5u l=12u b=0 m=1              ; same unit as xr1
xr6 tap3 r6 vss rppd w=0.5u l=12u b=0 m=1                ; same unit as xr1
xr7 r6 r7 vss rppd w=0.5u l=12u b=0 m=1                  ; same unit as xr1
xr8 r7 vrefn vss rppd w=0.5u l=12u b=0 m=1               ; same unit as xr1

* threshold select for H
xzinv zselb zsel vdd vss sg13g2_inv_1                    ; local complement
xtpn tap5 zselb refph vss sg13_lv_nmos w=1u l=0.13u      ; the taps sit in the transmission gate dead band at slow_cold
xtpp tap5 zsel refph vdd sg13_lv_pmos w=2u l=0.13u       ; so both halves are kept, Ron only needs to settle 1 pF in a phase
xtmpn tapm zsel refph vss sg13_lv_nmos w=1u l=0.13u      ; same as xtpn
xtmpp tapm zselb refph vdd sg13_lv_pmos w=2u l=0.13u     ; same as xtpp
xtnn tap3 zselb refnh vss sg13_lv_nmos w=1u l=0.13u      ; same as xtpn
xtnp tap3 zsel refnh vdd sg13_lv_pmos w=2u l=0.13u       ; same as xtpp
xtmnn tapm zsel refnh vss sg13_lv_nmos w=1u l=0.13u      ; same as xtpn
xtmnp tapm zselb refnh vdd sg13_lv_pmos w=2u l=0.13u     ; same as xtpp

* comparators
xch vinp vinn refph refnh clk h hb vdd vss comparator    ; H, +125 mV or zero
xcl vinp vinn tap3 tap5 clk l lb vdd vss comparator      ; L, -125 mV with the taps swapped

* reference decoupling
* Each reference pin gets about as much capacitance as the C1 bottom plate on the signal side.
* The kickback then lands alike on both pairs of a four-input comparator and cancels.
xdtp5 vss tap5 vss vss sg13_lv_nmos w=6u l=6u            ; MOS capacitor
xdtp3 vss tap3 vss vss sg13_lv_nmos w=6u l=6u            ; same as xdtp5
xdtm vss tapm vss vss sg13_lv_nmos w=6u l=6u             ; only switched in for the last bit
xdrph vss refph vss vss sg13_lv_nmos w=6u l=6u           ; same as xdtp5
xdrnh vss refnh vss vss sg13_lv_nmos w=6u l=6u           ; same as xdtp5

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
