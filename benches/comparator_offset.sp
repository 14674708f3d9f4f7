* Comparator offset and decision time at the +Vref/4 threshold

.option method=gear reltol=1e-4
.param mode={slow}
.param vos=0 ramp=1
.param period=181.8n

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a real gate
vck ckb 0 pulse({vdd} 0 10n 0.2n 0.2n {period/2-0.2n} {period})
xck clk ckb vdd vss sg13g2_inv_2

* differential input around 0.55 V, through the bottom-plate switch and C1
* With ramp=1 it sweeps -30 to +30 mV about the threshold over 64 decisions.
* With ramp=0 it steps +-1 mV about threshold plus vos on every cycle.
.param vth=0.125
bdiff vd 0 v = {ramp} * (-30m + 60m * time / (64 * {period})) + (1 - {ramp}) * ({vos} + (floor(time / {period} + 0.5) - 2 * floor((time / {period} + 0.5) / 2) - 0.5) * 2m)
binp inps 0 v = 0.55 + ({vth} + v(vd)) / 2
binn inns 0 v = 0.55 - ({vth} + v(vd)) / 2
rinp inps inp 300
rinn inns inn 300
cinp inp 0 0.8p
cinn inn 0 0.8p

* reference taps through the ladder resistance
vrp refps 0 0.6125
vrn refns 0 0.4875
rrp refps refp 12k
rrn refns refn 12k
crp refp 0 1p
crn refn 0 1p

xcmp inp inn refp refn clk q qb vdd vss comparator

* next-stage load, the clock generator inputs
xlq qload q vdd vss sg13g2_inv_1
xlqb qbload qb vdd vss sg13g2_inv_1

.tran 0.1n 11.8u

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran tflip when v(q)=$&half rise=1 from=15n
let per = 181.8e-9
let tdec = floor((tflip - 10e-9) / per) * per + 10e-9
meas tran vtrip_in find v(vd) at=tdec
let offset = vtrip_in * 1000
echo "offset_mv = $&offset"
let off_abs = abs(offset)
echo "offset_abs_mv = $&off_abs"

* decision time at +-1 mV about the measured trip point
let vcenter = vtrip_in - 0.47m
alterparam vos = $&vcenter
alterparam ramp = 0
reset
tran 0.05n 1.2u
let half = v(vdd)[0] / 2
let worst = 0
foreach edge 3 4 5 6
  meas tran tedge when v(clk)=$&half rise=$edge
  meas tran tq when v(q)=$&half cross=1 from=$&tedge
  let delay = (tq - tedge) * 1e9
  if delay > worst
    let worst = delay
  end
end
echo "decision_ns = $&worst"

* kickback seen on the input and reference nodes
let kick_in = vecmax(abs(v(inp) - v(inps))) * 1000
let kick_ref = vecmax(abs(v(refp) - v(refps))) * 1000
echo "kick_input_mv = $&kick_in"
echo "kick_ref_mv = $&kick_ref"
.endc
.end
