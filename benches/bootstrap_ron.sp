* Bootstrapped switch on-resistance and terminal stress

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* switch control through real gates
vctl ctl 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)
xdrv1 onb ctl vdd vss sg13g2_inv_2
xdrv2 on onb vdd vss sg13g2_inv_2

* one switch per input level, 500 ohm source, 0.8 pF load with a 20 uA sink
.param isink=20u mode={slow}
.subckt level_cell lvl on onb vdd vss isink=20u
rsrc lvl a 500
xsw a b on onb vdd vss bootstrap_switch wsw=10u
cload b vss 0.8p
isk b vss {isink}
.ends

vl3 l3 0 0.3
vl4 l4 0 0.4
vl5 l5 0 0.5
vl6 l6 0 0.6
vl7 l7 0 0.7
vl8 l8 0 0.8
xc3 l3 on onb vdd vss level_cell
xc4 l4 on onb vdd vss level_cell
xc5 l5 on onb vdd vss level_cell
xc6 l6 on onb vdd vss level_cell
xc7 l7 on onb vdd vss level_cell
xc8 l8 on onb vdd vss level_cell


.tran 0.1n 800n

.control
set num_threads=1
run
let worst = 0
foreach k 3 4 5 6 7 8
  meas tran va{$k} avg v(xc{$k}.a) from=450n to=550n
  meas tran vb{$k} avg v(xc{$k}.b) from=450n to=550n
  let r = (va{$k} - vb{$k}) / 20u
  echo "ron_0p{$k} = $&r"
  if r > worst
    let worst = r
  end
end
echo "ron_max = $&worst"

* terminal stress, every pair that meets at a device other than its bulk
let stress = 0
foreach k 3 8
  let d1 = vecmax(abs(v(xc{$k}.xsw.g) - v(xc{$k}.a)))
  let d2 = vecmax(abs(v(xc{$k}.xsw.g) - v(xc{$k}.b)))
  let d3 = vecmax(abs(v(xc{$k}.xsw.top) - v(xc{$k}.xsw.bot)))
  let d4 = vecmax(abs(v(xc{$k}.xsw.g) - v(xc{$k}.xsw.gm)))
  let d12 = vecmax(abs(v(xc{$k}.xsw.gm) - v(xc{$k}.xsw.gd)))
  let d13 = vecmax(abs(v(xc{$k}.xsw.gm) - v(vdd)))
  let d14 = vecmax(abs(v(xc{$k}.xsw.gm) - v(xc{$k}.xsw.top)))
  let d5 = vecmax(abs(v(xc{$k}.xsw.top) - v(xc{$k}.xsw.z)))
  let d6 = vecmax(abs(v(xc{$k}.xsw.top) - v(vdd)))
  let d7 = vecmax(abs(v(xc{$k}.xsw.g) - v(vdd)))
  let d8 = vecmax(abs(v(xc{$k}.xsw.z) - v(xc{$k}.xsw.bot)))
  let d9 = vecmax(abs(v(xc{$k}.xsw.gd)))
  let d10 = vecmax(abs(v(xc{$k}.xsw.g) - v(xc{$k}.xsw.top)))
  let d11 = vecmax(abs(v(xc{$k}.xsw.z) - v(xc{$k}.xsw.g)))
  foreach d d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
    if $d > stress
      let stress = $d
      set pair = "$d xc{$k}"
    end
  end
end
let vgb = vecmax(v(xc8.xsw.g))
let vnom = v(vdd)[0]
echo "stress_max = $&stress"
echo "worst pair $pair"
echo "stress_margin = $&vnom"
echo "gate_bulk_max = $&vgb"
.endc
.end
