* Brecyl supply power over two conversions after a settling one

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param trim = 32

* The core supply comes up in one clock period and the run starts from zero charge. The latches of
* the clock generator and comparators have no preferred state, so an operating point is not searched.
* A 50 ns ramp stopped converter runs with "timestep too small".
vdd vdd 0 pwl(0 0 {tclk} {vdd})
* Unlike the other decks that ramp their supply, this one is not paced by breakpoints: paced, its
* slow-mode run stopped on a clock-source edge at 12.36 us, while unpaced both runs have completed
* in every sign-off so far (see the design notes).
.include benches/periphery.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/brecyl_logic.vvp"] delay=1n

* A mid-scale input level that exercises every DAC setting
vinp inp_src 0 {vcm_level + 0.1234}
vinn inn_src 0 {vcm_level - 0.1234}
rinp inp_src inp 500
rinn inn_src inn 500

* Conversions start at the second rising edge after reset
.csparam tstart = {tfirst + 12*tclk}
* Print step, and so the largest time step: a fiftieth of the clock. Between clock edges the
* truncation control allows longer steps; at a hundredth a third of a period's points were there.
.csparam tstep = {tclk/50}
.csparam tstop = {tfirst + 34*tclk}
.csparam vsupply = {vdd}

.control
set num_threads=1
save i(vdd)
tran $&tstep $&tstop uic
meas tran supply_current avg i(vdd) from=$&tstart to=$&tstop
let supply_mw = -supply_current * vsupply * 1000
echo "supply_mw = $&supply_mw"
.endc
.end
