* Brecyl 16-step ramp, converter core with its logic

.param tclk = {(1+3*slow)/5.5e6}
.param tfirst = {2*tclk}
.param vcm_level = 0.55
.param trim = 32

* Sampling instant of conversion m, and its input level (half an LSB off the code edges)
.func tsample(m) {tfirst + (1 + 11*m)*tclk}
.func level(m) {(2*m - 15)/16*0.5 + 0.5/1024}

* The core supply comes up in one clock period and the run starts from zero charge. The latches of
* the clock generator and comparators have no preferred state, so an operating point is not searched.
* A 50 ns ramp stopped runs with 'timestep too small'.
vdd vdd 0 pwl(0 0 {tclk} {vdd})
* A corner of this source every 1/200 of the supply ramp, so that the time step stays short
* while the supply passes 0.5 V, where the two-phase loop of the clock generator resolves.
* Longer steps there left Newton with no solution at any shorter step (see the design notes).
vpace pace 0 pulse(0 1 0 {tclk/200} {tclk/200} {tclk/200} {tclk/50} 50)
rpace pace 0 1meg
.include benches/periphery.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/brecyl_logic.vvp"] delay=1n

* Differential ramp: conversion 0 settles the loop from its operating point, and conversion
* m + 1 takes level m, which is applied two cycles after the sampling instant before it
vinp inp_src 0 pwl(0 {vcm_level + level(0)/2}
+ {tsample(1) + 2*tclk} {vcm_level + level(0)/2} {tsample(1) + 2*tclk + 1n} {vcm_level + level(1)/2}
+ {tsample(2) + 2*tclk} {vcm_level + level(1)/2} {tsample(2) + 2*tclk + 1n} {vcm_level + level(2)/2}
+ {tsample(3) + 2*tclk} {vcm_level + level(2)/2} {tsample(3) + 2*tclk + 1n} {vcm_level + level(3)/2}
+ {tsample(4) + 2*tclk} {vcm_level + level(3)/2} {tsample(4) + 2*tclk + 1n} {vcm_level + level(4)/2}
+ {tsample(5) + 2*tclk} {vcm_level + level(4)/2} {tsample(5) + 2*tclk + 1n} {vcm_level + level(5)/2}
+ {tsample(6) + 2*tclk} {vcm_level + level(5)/2} {tsample(6) + 2*tclk + 1n} {vcm_level + level(6)/2}
+ {tsample(7) + 2*tclk} {vcm_level + level(6)/2} {tsample(7) + 2*tclk + 1n} {vcm_level + level(7)/2}
+ {tsample(8) + 2*tclk} {vcm_level + level(7)/2} {tsample(8) + 2*tclk + 1n} {vcm_level + level(8)/2}
+ {tsample(9) + 2*tclk} {vcm_level + level(8)/2} {tsample(9) + 2*tclk + 1n} {vcm_level + level(9)/2}
+ {tsample(10) + 2*tclk} {vcm_level + level(9)/2} {tsample(10) + 2*tclk + 1n} {vcm_level + level(10)/2}
+ {tsample(11) + 2*tclk} {vcm_level + level(10)/2} {tsample(11) + 2*tclk + 1n} {vcm_level + level(11)/2}
+ {tsample(12) + 2*tclk} {vcm_level + level(11)/2} {tsample(12) + 2*tclk + 1n} {vcm_level + level(12)/2}
+ {tsample(13) + 2*tclk} {vcm_level + level(12)/2} {tsample(13) + 2*tclk + 1n} {vcm_level + level(13)/2}
+ {tsample(14) + 2*tclk} {vcm_level + level(13)/2} {tsample(14) + 2*tclk + 1n} {vcm_level + level(14)/2}
+ {tsample(15) + 2*tclk} {vcm_level + level(14)/2} {tsample(15) + 2*tclk + 1n} {vcm_level + level(15)/2})
vinn inn_src 0 pwl(0 {vcm_level - level(0)/2}
+ {tsample(1) + 2*tclk} {vcm_level - level(0)/2} {tsample(1) + 2*tclk + 1n} {vcm_level - level(1)/2}
+ {tsample(2) + 2*tclk} {vcm_level - level(1)/2} {tsample(2) + 2*tclk + 1n} {vcm_level - level(2)/2}
+ {tsample(3) + 2*tclk} {vcm_level - level(2)/2} {tsample(3) + 2*tclk + 1n} {vcm_level - level(3)/2}
+ {tsample(4) + 2*tclk} {vcm_level - level(3)/2} {tsample(4) + 2*tclk + 1n} {vcm_level - level(4)/2}
+ {tsample(5) + 2*tclk} {vcm_level - level(4)/2} {tsample(5) + 2*tclk + 1n} {vcm_level - level(5)/2}
+ {tsample(6) + 2*tclk} {vcm_level - level(5)/2} {tsample(6) + 2*tclk + 1n} {vcm_level - level(6)/2}
+ {tsample(7) + 2*tclk} {vcm_level - level(6)/2} {tsample(7) + 2*tclk + 1n} {vcm_level - level(7)/2}
+ {tsample(8) + 2*tclk} {vcm_level - level(7)/2} {tsample(8) + 2*tclk + 1n} {vcm_level - level(8)/2}
+ {tsample(9) + 2*tclk} {vcm_level - level(8)/2} {tsample(9) + 2*tclk + 1n} {vcm_level - level(9)/2}
+ {tsample(10) + 2*tclk} {vcm_level - level(9)/2} {tsample(10) + 2*tclk + 1n} {vcm_level - level(10)/2}
+ {tsample(11) + 2*tclk} {vcm_level - level(10)/2} {tsample(11) + 2*tclk + 1n} {vcm_level - level(11)/2}
+ {tsample(12) + 2*tclk} {vcm_level - level(11)/2} {tsample(12) + 2*tclk + 1n} {vcm_level - level(12)/2}
+ {tsample(13) + 2*tclk} {vcm_level - level(12)/2} {tsample(13) + 2*tclk + 1n} {vcm_level - level(13)/2}
+ {tsample(14) + 2*tclk} {vcm_level - level(13)/2} {tsample(14) + 2*tclk + 1n} {vcm_level - level(14)/2}
+ {tsample(15) + 2*tclk} {vcm_level - level(14)/2} {tsample(15) + 2*tclk + 1n} {vcm_level - level(15)/2})
rinp inp_src inp 500
rinn inn_src inn 500

* input pad capacitance, as on the reference pins
cpadinp inp 0 1p
cpadinn inn 0 1p

* Print step, and so the largest time step: a fiftieth of the clock. Between clock edges the
* truncation control allows longer steps; at a hundredth a third of a period's points were there.
.csparam tstep = {tclk/50}
.csparam tstop = {tsample(16) + 11*tclk + 20n}

* End of cycle 1's phase 1, where the first decision reads the held sample
.csparam tfirst_decision = {tsample(0) + tclk/2}
.csparam tconversion = {11*tclk}
.csparam tclock = {tclk}
.csparam half = {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xadc.compclk) v(xadc.b2o) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xadc.outp) v(xadc.outn)
tran $&tstep $&tstop uic
wrdata codes.dat v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* output common mode of every conversion
let conversion = 0
while conversion < 17
  let tread = tfirst_decision + conversion * tconversion
  meas tran outp_level find v(xadc.outp) at=$&tread
  meas tran outn_level find v(xadc.outn) at=$&tread
  let common_mode = (outp_level + outn_level) / 2
  echo "output_common_mode $&conversion = $&common_mode"
  let conversion = conversion + 1
end

* decision window (comparator clock rise to b2o fall) and comparator clock high time, least over
* every decision of the run, the last bit's included
let decision_window = 1
let clock_high = 1
let conversion = 0
while conversion lt 17
  let cycle = 0
  while cycle lt 10
    let tfall = tfirst_decision + conversion * tconversion + cycle * tclock
    meas tran clock_rise when v(xadc.compclk)=$&half rise=1 from=$&tfall
    meas tran b2o_fall when v(xadc.b2o)=$&half fall=1 from=$&clock_rise
    meas tran clock_fall when v(xadc.compclk)=$&half fall=1 from=$&clock_rise
    let window = b2o_fall - clock_rise
    if window lt decision_window
      let decision_window = window
    end
    let high = clock_fall - clock_rise
    if high lt clock_high
      let clock_high = high
    end
    let cycle = cycle + 1
  end
  let conversion = conversion + 1
end
let decision_window_ns = decision_window * 1e9
let comparator_clock_high_ns = clock_high * 1e9
echo "decision_window_ns = $&decision_window_ns"
echo "comparator_clock_high_ns = $&comparator_clock_high_ns"
.endc
.end
