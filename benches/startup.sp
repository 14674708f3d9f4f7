* Brecyl start-up: supply ramp in 1 us with the clock running
* Loose truncation and charge control: the figure is a 10 mV band, and the clock generator's
* staggered edges would otherwise take most of the time points.
.option reltol=2e-3 itl4=40 abstol=1e-9 vntol=1e-5 trtol=20 chgtol=1e-13

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param trim = 32
.param tramp = 1u

* Core supply ramps from zero; the bench's own drivers are up from the start
vdd vdd 0 pwl(0 0 {tramp} {vdd})
.include benches/periphery.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/brecyl_logic.vvp"] delay=0.1n

vinp inp_src 0 {vcm_level + 0.1234}
vinn inn_src 0 {vcm_level - 0.1234}
rinp inp_src inp 500
rinn inn_src inn 500

* Output common mode sampled once a conversion, at the same phase of each
.csparam tconv = {11*tclk}
.csparam tramp_end = {tramp}
* Print step, and so the largest time step, scales with the clock
.csparam tstep = {tclk/100}
.csparam tstop = {tramp + 3*11*tclk + 2n}

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn)
tran $&tstep $&tstop uic
let outcm = (v(xadc.outp) + v(xadc.outn)) / 2
let samples = vector(3)
let k = 0
while k < 3
  let at = tramp_end + (k + 1) * tconv
  meas tran sample find outcm at=$&at
  let samples[k] = sample
  let k = k + 1
end
let settled = 3
let k = 2
while k ge 0
  if abs(samples[k] - samples[2]) le 0.01
    let settled = k + 1
  else
    break
  end
  let k = k - 1
end
print samples
echo "settle_conversions = $&settled"
.endc
.end
