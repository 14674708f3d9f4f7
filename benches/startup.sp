* Brecyl start-up: supply ramp in 1 us with the clock running

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param trim = 32
.param tramp = 1u

* Core supply ramps from zero; the bench's own drivers are up from the start
vdd vdd 0 pwl(0 0 {tramp} {vdd})
* A corner of this source every 1/200 of the supply ramp, so that the time step stays short
* while the supply passes 0.5 V, where the two-phase loop of the clock generator resolves.
* Longer steps there left Newton with no solution at any shorter step (see the design notes).
vpace pace 0 pulse(0 1 0 {tramp/200} {tramp/200} {tramp/200} {tramp/50} 50)
rpace pace 0 1meg
.include benches/periphery.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/brecyl_logic.vvp"] delay=1n

vinp inp_src 0 {vcm_level + 0.1234}
vinn inn_src 0 {vcm_level - 0.1234}
rinp inp_src inp 500
rinn inn_src inn 500

* Output common mode sampled once a conversion, at the same phase of each. Two conversions after
* the ramp: the second is the final value, and it must sit on VCM, or the run has no figure.
.csparam tconv = {11*tclk}
.csparam tramp_end = {tramp}
.csparam vcm_target = {vcm_level}
* Print step, and so the largest time step: a fiftieth of the clock. Between clock edges the
* truncation control allows longer steps; at a hundredth a third of a period's points were there.
.csparam tstep = {tclk/50}
.csparam tstop = {tramp + 2*11*tclk + 2n}

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn)
tran $&tstep $&tstop uic
let outcm = (v(xadc.outp) + v(xadc.outn)) / 2
let at = tramp_end + tconv
meas tran first find outcm at=$&at
let at = tramp_end + 2 * tconv
meas tran final find outcm at=$&at
let first_mv = 1000 * first
let final_mv = 1000 * final
echo "first_cm_mv = $&first_mv"
echo "final_cm_mv = $&final_mv"
let final_error = abs(final - vcm_target)
if final_error gt 0.01
  echo "final output common mode is off VCM by more than 10 mV: no figure"
else
  if abs(first - final) le 0.01
    echo "settle_conversions = 1"
  else
    echo "settle_conversions = 2"
  end
end
.endc
.end
