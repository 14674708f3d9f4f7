* Clock phases, tracking break-before-make and DAC switch drivers
.subckt clockgen clk trk h l slowin trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb
+ ph1 ph1b ph2 ph2b compclk slow slowb vdd vss

* two-phase non-overlap
* Each NOR waits for the late phase of the other side, so the gap between ph1 and ph2 is one delay cell
* and the early phases lead the late ones by the same cell.
xclkb clkb clk vdd vss sg13g2_inv_1                      ; input buffer, one load on the clock line
xnor1 p1set clkb ph2 vdd vss sg13g2_nor2_1               ; smallest, drives one buffer
xe1 ph1e p1set vdd vss sg13g2_buf_2                      ; early phase 1, t2r and its delay cell
xd1 ph1d ph1e vdd vss sg13g2_dlygate4sd3_1               ; sets the non-overlap gap
xo1 ph1 ph1d vdd vss sg13g2_buf_2                        ; 8 CMFB switch gates plus the logic below
xo1b ph1b ph1d vdd vss sg13g2_inv_2                      ; complement for the CMFB switches
xnor2 p2set clk ph1 vdd vss sg13g2_nor2_1                ; same as xnor1
xe2 ph2e p2set vdd vss sg13g2_buf_2                      ; early phase 2, t2tp and its delay cell
xd2 ph2d ph2e vdd vss sg13g2_dlygate4sd3_1               ; same gap as xd1
xo2 ph2 ph2d vdd vss sg13g2_buf_2                        ; same load as ph1
xo2b ph2b ph2d vdd vss sg13g2_inv_2                      ; same load as ph1b

* comparator clock, rises one delay cell after ph1
xd3 ph1late ph1 vdd vss sg13g2_dlygate4sd3_1            ; one cell, about 0.5 ns at typ
xcc compclk ph1 ph1late vdd vss sg13g2_and2_2            ; two comparator tails and resets

* tracking and conversion
* trke follows trk as soon as conv has fallen, and falls first at the sampling instant.
xtrkb trkn trk vdd vss sg13g2_inv_1                      ; single load on trk
xnor3 tset trkn conv vdd vss sg13g2_nor2_1               ; drives one buffer
xe3 trke tset vdd vss sg13g2_buf_4                       ; 4 NMOS gates of 4 um
xd4 trkedel trke vdd vss sg13g2_dlygate4sd3_1            ; trke leads trksw by one cell

* trksw is held off through phase 1 of the first tracking cycle, because the comparators still
* resolve the last bit from C1 there. It turns on with ph2e and falls one delay cell after trke.
xtsw trkswn ph2e trksw trkedel vdd vss sg13g2_o21ai_1    ; latch, one gate load each way
xtsw1 trksw trkswn vdd vss sg13g2_inv_2                  ; 3 bootstrap switches
xtsw2 trkswb trksw vdd vss sg13g2_inv_2                  ; 3 bootstrap switches

* conv waits for trksw to fall and then for the delayed comparator clock, so the first decision
* is taken on the sampled input before C1 is flipped onto the output.
xnor4 cready trk trksw vdd vss sg13g2_nor2_1             ; drives one gate
xd5 compdel1 compclk vdd vss sg13g2_dlygate4sd3_1        ; first of two cells after compclk
xd6 compdel compdel1 vdd vss sg13g2_dlygate4sd3_1         ; two cells, the first decision takes about 1 ns at slow_cold
xcv convn compdel conv cready vdd vss sg13g2_o21ai_1     ; latch, one gate load each way
xcv1 conv convn vdd vss sg13g2_inv_2                     ; 2 bootstrap switches and the gating below
xcv2 convb conv vdd vss sg13g2_inv_2                     ; 2 bootstrap switches

* C2 top and bottom plates
xt2r t2r ph1e trke vdd vss sg13g2_or2_2                  ; NMOS gate of 4 um
xt2tp t2tp ph2e conv vdd vss sg13g2_and2_2               ; NMOS gate of 4 um
xb2o b2ob ph1 conv trksw vdd vss sg13g2_a21oi_1          ; drives one inverter and 2 bootstrap switches
xb2o1 b2o b2ob vdd vss sg13g2_inv_2                      ; 2 bootstrap switches

* DAC decode, h and l settle in phase 1 while pc is low
xpc pc ph2 conv vdd vss sg13g2_and2_1                    ; three NAND inputs
xnhl hlzero h l vdd vss sg13g2_nor2_1                    ; dk = -1
xzl hlmid h l vdd vss sg13g2_nor2b_1                     ; dk = 0, l and not h
xdp dpb pc h vdd vss sg13g2_nand2_2                      ; PMOS gate of 8 um
xdp1 dp dpb vdd vss sg13g2_inv_2                         ; NMOS gate of 4 um
xdm dmb pc hlzero vdd vss sg13g2_nand2_2                 ; PMOS gate of 8 um
xdm1 dm dmb vdd vss sg13g2_inv_2                         ; NMOS gate of 4 um
xdz dzb pc hlmid vdd vss sg13g2_nand2_2                  ; 2 bootstrap switches
xdz1 dz dzb vdd vss sg13g2_inv_2                         ; 2 bootstrap switches

* SLOW buffer
xsl1 slowb slowin vdd vss sg13g2_inv_4                   ; about 30 switch gates on each side
xsl2 slow slowb vdd vss sg13g2_inv_4                     ; same load as slowb

* wire loads
cw1 ph1 vss 10f
cw2 ph1b vss 10f
cw3 ph2 vss 10f
cw4 ph2b vss 10f
cw5 trke vss 10f
cw6 trksw vss 10f
cw7 trkswb vss 10f
cw8 conv vss 10f
cw9 convb vss 10f
cw10 compclk vss 10f
cw11 slow vss 20f
cw12 slowb vss 20f
cw13 t2r vss 5f
cw14 t2tp vss 5f
cw15 b2o vss 5f
cw16 b2ob vss 5f
cw17 dp vss 5f
cw18 dpb vss 5f
cw19 dm vss 5f
cw20 dmb vss 5f
cw21 dz vss 5f
cw22 dzb vss 5f
.ends clockgen
