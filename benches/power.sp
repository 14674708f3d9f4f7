* Brecyl supply power over two conversions after a settling one
* Charge tolerance at the ngspice default and a 10 Gohm shunt on every node. With 1e-13 the fF
* nodes of the latches and the clock generator had no truncation control, steps of up to a print
* step crossed their edges, and Newton then failed at every smaller step ("timestep too small,
* cause unrecorded"). Over five supply ramps with shifted print steps the 10 Gohm shunt stopped
* none and 1 Tohm stopped two. By estimate it takes about 40 uV from a top plate in a conversion.
* XSPICE forces trtol to 1. The logic's outputs follow the clock by 1 ns rather than 0.1 ns, so
* that d_cosim seldom has to cut an analog step after an output. A cut step that then failed sent
* the Icarus time backwards ("time reversal") in slow-mode runs.
.option xmu=0.45 reltol=2e-3 itl4=100 abstol=1e-9 vntol=1e-5 chgtol=1e-14 rshunt=1e10

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param trim = 32

* The core supply comes up in one clock period and the run starts from zero charge. The latches of
* the clock generator and comparators have no preferred state, so an operating point is not searched.
* A 50 ns ramp stopped converter runs with "timestep too small".
vdd vdd 0 pwl(0 0 {tclk} {vdd})
.include benches/periphery.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/brecyl_logic.vvp"] delay=1n

* A mid-scale input level that exercises every DAC setting
vinp inp_src 0 {vcm_level + 0.1234}
vinn inn_src 0 {vcm_level - 0.1234}
rinp inp_src inp 500
rinn inn_src inn 500

* Conversions start at the second rising edge after reset
.csparam tstart = {tfirst + 12*tclk}
* Print step, and so the largest time step, scales with the clock
.csparam tstep = {tclk/100}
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
