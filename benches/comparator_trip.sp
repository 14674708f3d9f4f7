* Brecyl sub-ADC trip points against input common mode
.option method=gear reltol=1e-3

* Decision edge k of the comparator clock is at tstart + k*period. The differential input
* climbs from -vspan to +vspan in steps of vstep, one a decision, and then falls back, so each
* trip point is approached from below and from above. It changes in the reset half of the
* clock, away from the decision edge.
.param period = 182n
.param tstart = 10n
.param vspan = 0.25
.param vstep = 2m
.param steps = {2*vspan/vstep}
.param tcheck = 4n

* Supplies and references
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 0.3
vzsel zsel_src 0 0

* Comparator clock from a kit inverter, high for the decision half as in operation
vck ckb 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2 - 0.2n} {period})

* Differential staircase, two decisions on the first level, then up and down
bstep index 0 v = max(0, floor((time - tstart + 0.25*{period}) / {period}) - 2)
bdiff vd 0 v = v(index) < {steps} ? -{vspan} + {vstep}*v(index) : {vspan} - {vstep}*(v(index) - {steps})

* One sub-ADC for each input common mode, its inputs through the hold-phase source impedance
* and load of the OTA output, its references through 50 ohm and a pad, and its own clock driver
.subckt trip_cell vd ckb vrefp_src vrefn_src zsel_src vdd h l cm=0.55
binp inps 0 v = {cm} + v(vd)/2
binn inns 0 v = {cm} - v(vd)/2
rinp inps inp 300
rinn inns inn 300
cinp inp 0 1p
cinn inn 0 1p
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
cpadrp vrefp 0 1p
cpadrn vrefn 0 1p
rzsel zsel_src zsel 1k
xck clk ckb vdd 0 sg13g2_inv_2
xsub inp inn vrefp vrefn clk zsel h hb l lb vdd 0 subadc
xlh hload h vdd 0 sg13g2_inv_1
xll lload l vdd 0 sg13g2_inv_1
.ends trip_cell

xcm040 vd ckb vrefp_src vrefn_src zsel_src vdd h040 l040 trip_cell cm=0.40
xcm045 vd ckb vrefp_src vrefn_src zsel_src vdd h045 l045 trip_cell cm=0.45
xcm050 vd ckb vrefp_src vrefn_src zsel_src vdd h050 l050 trip_cell cm=0.50
xcm055 vd ckb vrefp_src vrefn_src zsel_src vdd h055 l055 trip_cell cm=0.55
xcm060 vd ckb vrefp_src vrefn_src zsel_src vdd h060 l060 trip_cell cm=0.60
xcm065 vd ckb vrefp_src vrefn_src zsel_src vdd h065 l065 trip_cell cm=0.65
xcm070 vd ckb vrefp_src vrefn_src zsel_src vdd h070 l070 trip_cell cm=0.70

* The print step is a whole fraction of the period, so the linearized grid holds the
* instant tcheck after every decision edge.
.csparam tstep = 2n
.csparam tstop = {tstart + (2*steps + 3)*period}
.csparam decisions = {2*steps + 3}
.csparam steps = {steps}
.csparam vspan = {vspan}
.csparam vstep = {vstep}
.csparam first_check = {tstart + tcheck}
.csparam period = {period}
.csparam supply = {vdd}

.control
set num_threads=1
save v(vd) v(index) v(ckb)
save v(h040) v(l040) v(xcm040.xsub.xch.outl) v(xcm040.xsub.xch.outr) v(xcm040.xsub.xcl.outl) v(xcm040.xsub.xcl.outr)
save v(h045) v(l045) v(xcm045.xsub.xch.outl) v(xcm045.xsub.xch.outr) v(xcm045.xsub.xcl.outl) v(xcm045.xsub.xcl.outr)
save v(h050) v(l050) v(xcm050.xsub.xch.outl) v(xcm050.xsub.xch.outr) v(xcm050.xsub.xcl.outl) v(xcm050.xsub.xcl.outr)
save v(h055) v(l055) v(xcm055.xsub.xch.outl) v(xcm055.xsub.xch.outr) v(xcm055.xsub.xcl.outl) v(xcm055.xsub.xcl.outr)
save v(h060) v(l060) v(xcm060.xsub.xch.outl) v(xcm060.xsub.xch.outr) v(xcm060.xsub.xcl.outl) v(xcm060.xsub.xcl.outr)
save v(h065) v(l065) v(xcm065.xsub.xch.outl) v(xcm065.xsub.xch.outr) v(xcm065.xsub.xcl.outl) v(xcm065.xsub.xcl.outr)
save v(h070) v(l070) v(xcm070.xsub.xch.outl) v(xcm070.xsub.xch.outr) v(xcm070.xsub.xcl.outl) v(xcm070.xsub.xcl.outr)
tran $&tstep $&tstop uic
linearize
let half = supply / 2

* Comparisons are written as lt and gt, because > in a control line redirects the output.
* Each decision must have split the regenerative nodes by 90 % of the supply at tcheck after its
* edge. A trip point is the middle of the two levels around the changed decision, and the
* figure is the mean of the two directions.
foreach cm 040 045 050 055 060 065 070
  let resolved = 1
  let found = 0
  let h_last = 0
  let l_last = 0
  let k = 0
  while k lt decisions
    let sample = floor((first_check + k * period) / tstep + 0.5)
    let level = v(vd)[sample]
    let h_split = abs(v(xcm{$cm}.xsub.xch.outl)[sample] - v(xcm{$cm}.xsub.xch.outr)[sample])
    let l_split = abs(v(xcm{$cm}.xsub.xcl.outl)[sample] - v(xcm{$cm}.xsub.xcl.outr)[sample])
    if (h_split lt 0.9 * supply) | (l_split lt 0.9 * supply)
      let resolved = 0
    end
    let h_bit = v(h{$cm})[sample] gt half
    let l_bit = v(l{$cm})[sample] gt half
    if (k gt 2) & (k le steps + 2)
      if (h_last = 0) & h_bit
        let h_up = level - vstep / 2
        let found = found + 1
      end
      if (l_last = 0) & l_bit
        let l_up = level - vstep / 2
        let found = found + 1
      end
    end
    if k gt steps + 2
      if h_last & (h_bit = 0)
        let h_down = level + vstep / 2
        let found = found + 1
      end
      if l_last & (l_bit = 0)
        let l_down = level + vstep / 2
        let found = found + 1
      end
    end
    let h_last = h_bit
    let l_last = l_bit
    let k = k + 1
  end

* exactly one change each way for each comparator
  if resolved & (found = 4)
    let h_trip = (h_up + h_down) / 2 * 1000
    let l_trip = (l_up + l_down) / 2 * 1000
    let h_hysteresis = floor((h_up - h_down) * 1e5 + 0.5) / 100
    let l_hysteresis = floor((l_up - l_down) * 1e5 + 0.5) / 100
    echo "h_trip_mv_cm$cm = $&h_trip"
    echo "l_trip_mv_cm$cm = $&l_trip"
    echo "h_hysteresis_mv_cm$cm = $&h_hysteresis"
    echo "l_hysteresis_mv_cm$cm = $&l_hysteresis"
  else
    echo "cm$cm: a decision did not resolve, or a comparator did not change exactly once each way"
  end
end
.endc
.end
