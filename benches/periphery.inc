* Brecyl converter testbench periphery: references, clock, reset, trim code, logic and core
* Truncation control. ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE
* device is present; xtrtol keeps 7, as in the decks without one, and chgtol is a seventh of the
* former 1e-14. The product of the two sets the tolerance of every charge under 1.4 fC (the fF
* nodes of the latches, gates and the clock generator), so those keep the control that they had
* at trtol 1 and chgtol 1e-14; charges of 1.4 to 10 fC get up to 7 times looser control, and the
* large ones (MIM and Miller capacitors, pads) the default of ngspice. With trtol 7 and chgtol
* 1e-14 the fF nodes had no truncation control: a whole chain of the clock generator flipped
* within one 52 ps step, and Newton then failed at every shorter step ("timestep too small, cause
* unrecorded"); with chgtol 1e-13 and trtol 1 the same. The design notes give the CPU saved.
.control
set xtrtol=7
echo "note: signoff writes every cell with the cells it instantiates, so a subcircuit that two written cells use (kit gates shared by subadc and clockgen or by the deck, and comparator where it is listed beside subadc) comes more than once as an identical copy, and the redefinition warnings above are harmless"
.endc
* A 10 Gohm shunt on every node. Over five supply ramps with shifted print steps it stopped none
* and 1 Tohm stopped two. By estimate it takes about 40 uV from a top plate in a conversion.
* The logic's outputs follow the clock by 1 ns rather than 0.1 ns, so that d_cosim seldom has to
* cut an analog step after an output. A cut step that then failed sent the Icarus time backwards
* ("time reversal") in slow-mode runs.
.option xmu=0.45 reltol=2e-3 itl4=100 abstol=1e-9 vntol=1e-5 chgtol=1.4e-15 rshunt=1e10

.include circuits/mdac_core.sp
.include circuits/adc_core.sp

* Supplies and references
vddb vddb 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vcm vcm_src 0 {vcm_level}
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rcm vcm_src vcm 50

* Pad and package capacitance of the reference pins. Without it the pins are 50 ohm nodes with a
* few fF, whose ps time constant against the DAC and comparator kicks stopped transients with
* 'timestep too small'.
cpadrp vrefp 0 1p
cpadrn vrefn 0 1p
cpadcm vcm 0 1p
iref vddb iref 10u
vslow slow_src 0 {slow*vdd}
rslow slow_src slowin 1k

* Clock through a kit inverter, first rising edge at tfirst
vclk clk_src 0 pulse({vdd} 0 {tfirst} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
xclkdrv clk clk_src vddb 0 sg13g2_inv_4
* Corners of this source 1.0 to 0.7 ns before every clock edge, so that the step that reaches an
* edge is at most 0.7 ns. When a step of the print step's length (1.8 to 14.5 ns) reached a
* clock-source edge in a quiet circuit, Newton sometimes found no solution at any step after the
* edge ("timestep too small, cause unrecorded"); see the design notes.
vedge edge 0 pulse(0 1 {tfirst - 1n} 0.1n 0.1n 0.1n {tclk/2})
redge edge 0 1meg

* Reset, released half a clock before the first rising edge
vrst rst_src 0 pwl(0 0 {tfirst - tclk/2} 0 {tfirst - tclk/2 + 1n} {vdd})
rrst rst_src rst_n 1k

* Trim code from the bench
vtrim0 trim0_src 0 {(floor(trim/1) - 2*floor(trim/2))*vdd}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {(floor(trim/2) - 2*floor(trim/4))*vdd}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 {(floor(trim/4) - 2*floor(trim/8))*vdd}
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 {(floor(trim/8) - 2*floor(trim/16))*vdd}
rtrim3 trim3_src trim3 1k
vtrim4 trim4_src 0 {(floor(trim/16) - 2*floor(trim/32))*vdd}
rtrim4 trim4_src trim4 1k
vtrim5 trim5_src 0 {(floor(trim/32) - 2*floor(trim/64))*vdd}
rtrim5 trim5_src trim5 1k

* Converter
xadc vdd 0 inp inn vrefp vrefn vcm iref clk slowin trk zsel h l t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 adc_core

* Logic in Icarus through d_cosim, its model in the deck
* One threshold: a gap between in_low and in_high gives X on every clock edge, which the logic counts twice.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2n t_fall=0.2n input_load=1f
abridge_in [clk rst_n h l trim0 trim1 trim2 trim3 trim4 trim5] [dclk drst_n dh dl dtrim0 dtrim1 dtrim2 dtrim3 dtrim4
+ dtrim5] to_logic
alogic [dclk drst_n dh dl dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33
+ d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57
+ d58 d59 d60 d61 d62 d63 d64 d65 d66 d67 d68 d69 d70 d71 d72 d73 d74 d75] logic
abridge_out [d0 d1 d12 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64 d65 d66 d67 d68 d69 d70 d71
+ d72 d73 d74 d75] [trk zsel valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62] to_core
