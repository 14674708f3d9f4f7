* Clock phases, tracking break-before-make and DAC switch drivers
.subckt clockgen clk trk h l slowin trke trksw trkswb conv convb t2r t2tp b2o b2ob dp dpb dm dmb dz dzb
+ ph1 ph1b ph2 ph2b compclk slow slowb vdd vss

* two-phase non-overlap
* Each NOR waits for the late phase of the other side. ph1 lags ph1e by five delay cells (the
* decision window below) and ph2 lags ph2e by one, which sets the gap.
xclkb clkb clk vdd vss sg13g2_inv_1                      ; input buffer, one load on the clock line
xnor1 p1set clkb ph2 vdd vss sg13g2_nor2_1               ; smallest, drives one buffer
xe1 ph1e p1set vdd vss sg13g2_buf_2                      ; early phase 1, t2r and the delay chain below
xo1 ph1 ph1d vdd vss sg13g2_buf_2                        ; 8 CMFB switch gates plus the logic below
xo1b ph1b ph1d vdd vss sg13g2_inv_2                      ; complement for the CMFB switches
xnor2 p2set clk ph1 vdd vss sg13g2_nor2_1                ; same as xnor1
xe2 ph2e p2set vdd vss sg13g2_buf_2                      ; early phase 2, t2tp and its delay cell
xd2 ph2d ph2e vdd vss sg13g2_dlygate4sd3_1               ; sets the non-overlap gap
xo2 ph2 ph2d vdd vss sg13g2_buf_2                        ; same load as ph1
xo2b ph2b ph2d vdd vss sg13g2_inv_2                      ; same load as ph1b

* comparator clock
* The comparators latch at the end of phase 1. ph1e opens t2r first, the comparator clock rises one delay
* cell later, and ph1 (b2o and the CMFB switches) falls four cells after that, once both comparators have
* resolved (a 1 mV decision takes about 1 ns at slow_cold). The clock stays high through phase 2, so a
* late decision still lands, and falls as ph1e rises. In cycle 10 it falls with conv instead.
xda1 ph1a ph1e vdd vss sg13g2_dlygate4sd3_1              ; t2r ahead of the comparator edge
xta ph1w ph1e ph1a vdd vss sg13g2_or2_1                  ; rises with ph1e, falls one cell late
xdb1 ph1r1 ph1a vdd vss sg13g2_dlygate4sd3_1             ; decision window, about 2 ns at slow_cold
xdb2 ph1r2 ph1r1 vdd vss sg13g2_dlygate4sd3_1            ; same cell as xdb1
xdb3 ph1r3 ph1r2 vdd vss sg13g2_dlygate4sd3_1            ; same cell as xdb1
xdb4 ph1d ph1r3 vdd vss sg13g2_dlygate4sd3_1             ; same cell as xdb1
xcc ccn ph1w convn vdd vss sg13g2_or2_1                  ; no decision while tracking
xcc1 compclk ccn vdd vss sg13g2_inv_2                    ; two comparator tails and resets

* tracking and conversion
* trk rises at the falling CLK of cycle 10 and the tracking latch waits for ph2e, so tracking starts in
* phase 2 after the last bit is latched. At the sampling instant trk falls at the rising CLK, trke opens
* the top plates first and the input switches follow one delay cell later.
xtrkb trkn trk vdd vss sg13g2_inv_1                      ; single load on trk
xtrkp trkp trkn vdd vss sg13g2_inv_1                     ; latch input
xtk trkonn ph2e trkon trkp vdd vss sg13g2_o21ai_1        ; latch, one gate load each way
xtk1 trkon trkonn vdd vss sg13g2_inv_1                   ; latch feedback and conv
xnor3 tset trkonn conv vdd vss sg13g2_nor2_1             ; trke waits for conv to fall
xe3 trke tset vdd vss sg13g2_buf_4                       ; 4 NMOS gates of 4 um
xd4 trkedel trke vdd vss sg13g2_dlygate4sd3_1            ; trke leads trksw by one cell
xtsw trkswn trkedel vdd vss sg13g2_inv_1                 ; one gate load
xtsw1 trksw trkswn vdd vss sg13g2_inv_2                  ; 3 bootstrap switches
xtsw2 trkswb trksw vdd vss sg13g2_inv_2                  ; 3 bootstrap switches

* conv, C1 in feedback from just after the sampling instant to the start of tracking
xcv convn trkon trksw vdd vss sg13g2_or2_1               ; waits for trksw to fall
xcv1 conv convn vdd vss sg13g2_inv_2                     ; 2 bootstrap switches and the gating below
xcv2 convb conv vdd vss sg13g2_inv_2                     ; 2 bootstrap switches

* C2 top and bottom plates
* t2tp and the DAC also need trk low, because conv falls just after ph2e at the start of tracking.
xt2r t2r ph1e trke vdd vss sg13g2_or2_2                  ; NMOS gate of 4 um
xt2tp t2tp ph2e conv trkn vdd vss sg13g2_and3_2          ; NMOS gate of 4 um
xb2o b2ob ph1 conv trksw vdd vss sg13g2_a21oi_1          ; drives one inverter and 2 bootstrap switches
xb2o1 b2o b2ob vdd vss sg13g2_inv_2                      ; 2 bootstrap switches

* DAC decode, h and l are held from the end of phase 1 through phase 2
xpc pc ph2 conv trkn vdd vss sg13g2_and3_1               ; three NAND inputs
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
