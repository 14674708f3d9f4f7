* Four-input StrongARM comparator with SR output latch
.subckt comparator inp inn refp refn clk q qb vdd vss

* tail
xmtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u     ; short, fast turn-on at the rising clk

* input quad
* Long channels lower Vt, so the pair still conducts with its gates at 0.49 V at slow_cold, and they cut Vt mismatch.
xmin1 dl inp tail vss sg13_lv_nmos w=8u l=1u         ; 8 um2 for about 9 mV sigma offset
xmin2 dl refn tail vss sg13_lv_nmos w=8u l=1u        ; same as xmin1
xmin3 dr inn tail vss sg13_lv_nmos w=8u l=1u         ; same as xmin1
xmin4 dr refp tail vss sg13_lv_nmos w=8u l=1u        ; same as xmin1

* regenerative pair
xmnl outl outr dl vss sg13_lv_nmos w=2u l=0.3u        ; longer than minimum for latch matching
xmnr outr outl dr vss sg13_lv_nmos w=2u l=0.3u        ; mirror of xmnl
xmpl outl outr vdd vdd sg13_lv_pmos w=2u l=0.3u       ; equal to the NMOS, regeneration under 1 ns
xmpr outr outl vdd vdd sg13_lv_pmos w=2u l=0.3u       ; mirror of xmpl

* reset
xmrol outl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; small, a whole phase to reset
xmror outr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; mirror of xmrol
xmrdl dl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; precharges the input drains to cut memory and kickback
xmrdr dr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; mirror of xmrdl

* output latch
* Inverters isolate the latch, because a NAND input loads its node differently with the other input high or low,
* and that state-dependent load showed up as hysteresis of several mV.
xbufl setn outl vdd vss sg13g2_inv_1                    ; equal load on both regenerative nodes
xbufr rstn outr vdd vss sg13g2_inv_1                    ; mirror of xbufl
xset qb setn q vdd vss sg13g2_nor2_1                    ; both buffers low in reset, the NOR latch holds
xrst q rstn qb vdd vss sg13g2_nor2_1                    ; mirror of xset

* wire loads
cw1 outl vss 1f
cw2 outr vss 1f
cw3 q vss 2f
cw4 qb vss 2f
.ends comparator
