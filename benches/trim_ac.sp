* Brecyl residue gain of every trim code, MDAC core held in amplify with dk = -1
.include circuits/mdac_core.sp
.param code = 0
* Floating top plates and bridge nodes need a DC path for the operating point
.option rshunt=1e12

* Supplies and references; VREFN carries the test signal into the p-side C2 alone
* VREFP stays quiet because it also holds the unselected trim elements.
vdd vdd 0 {vdd}
vrp vrefp_src 0 0.8
vrn vrefn_src 0 dc 0.3 ac 1
vtop vtop_src 0 0.3
vcm vcm_src 0 0.55
rrp vrefp_src vrefp 50
rrn vrefn_src vrefn 50
rtop vtop_src vtop 50
rcm vcm_src vcm 50
iref vdd iref 10u

* Static controls for the amplify phase of a conversion cycle, CMFB parked in phase 2
vhi hi 0 {vdd}
vlo lo 0 0
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1 - slow)*vdd}
rslow slow_src slow 1k
rslowb slowb_src slowb 1k

* DC paths that the clocked circuit gets from its stored charge
.param shift = 0.3
* 1 Gohm from each output and from a 0.05 V source puts the top plates near 0.3 V, and a
* resistive average of the outputs, shifted by vshift, holds cmc where the output common mode
* is VCM. At 10 kHz both are far above the capacitor admittances, so they leave the gain alone.
vfix fix 0 0.05
rdcp1 outp tpp 1G
rdcp2 tpp fix 1G
rdcn1 outn tpn 1G
rdcn2 tpn fix 1G
rcmp outp average 1G
rcmn outn average 1G
vshift average shifted {shift}
rcmc shifted cmc 1G

* Trim lines at the code under test
vt0 t0 0 {code > 0 ? vdd : 0}
vt1 t1 0 {code > 1 ? vdd : 0}
vt2 t2 0 {code > 2 ? vdd : 0}
vt3 t3 0 {code > 3 ? vdd : 0}
vt4 t4 0 {code > 4 ? vdd : 0}
vt5 t5 0 {code > 5 ? vdd : 0}
vt6 t6 0 {code > 6 ? vdd : 0}
vt7 t7 0 {code > 7 ? vdd : 0}
vt8 t8 0 {code > 8 ? vdd : 0}
vt9 t9 0 {code > 9 ? vdd : 0}
vt10 t10 0 {code > 10 ? vdd : 0}
vt11 t11 0 {code > 11 ? vdd : 0}
vt12 t12 0 {code > 12 ? vdd : 0}
vt13 t13 0 {code > 13 ? vdd : 0}
vt14 t14 0 {code > 14 ? vdd : 0}
vt15 t15 0 {code > 15 ? vdd : 0}
vt16 t16 0 {code > 16 ? vdd : 0}
vt17 t17 0 {code > 17 ? vdd : 0}
vt18 t18 0 {code > 18 ? vdd : 0}
vt19 t19 0 {code > 19 ? vdd : 0}
vt20 t20 0 {code > 20 ? vdd : 0}
vt21 t21 0 {code > 21 ? vdd : 0}
vt22 t22 0 {code > 22 ? vdd : 0}
vt23 t23 0 {code > 23 ? vdd : 0}
vt24 t24 0 {code > 24 ? vdd : 0}
vt25 t25 0 {code > 25 ? vdd : 0}
vt26 t26 0 {code > 26 ? vdd : 0}
vt27 t27 0 {code > 27 ? vdd : 0}
vt28 t28 0 {code > 28 ? vdd : 0}
vt29 t29 0 {code > 29 ? vdd : 0}
vt30 t30 0 {code > 30 ? vdd : 0}
vt31 t31 0 {code > 31 ? vdd : 0}
vt32 t32 0 {code > 32 ? vdd : 0}
vt33 t33 0 {code > 33 ? vdd : 0}
vt34 t34 0 {code > 34 ? vdd : 0}
vt35 t35 0 {code > 35 ? vdd : 0}
vt36 t36 0 {code > 36 ? vdd : 0}
vt37 t37 0 {code > 37 ? vdd : 0}
vt38 t38 0 {code > 38 ? vdd : 0}
vt39 t39 0 {code > 39 ? vdd : 0}
vt40 t40 0 {code > 40 ? vdd : 0}
vt41 t41 0 {code > 41 ? vdd : 0}
vt42 t42 0 {code > 42 ? vdd : 0}
vt43 t43 0 {code > 43 ? vdd : 0}
vt44 t44 0 {code > 44 ? vdd : 0}
vt45 t45 0 {code > 45 ? vdd : 0}
vt46 t46 0 {code > 46 ? vdd : 0}
vt47 t47 0 {code > 47 ? vdd : 0}
vt48 t48 0 {code > 48 ? vdd : 0}
vt49 t49 0 {code > 49 ? vdd : 0}
vt50 t50 0 {code > 50 ? vdd : 0}
vt51 t51 0 {code > 51 ? vdd : 0}
vt52 t52 0 {code > 52 ? vdd : 0}
vt53 t53 0 {code > 53 ? vdd : 0}
vt54 t54 0 {code > 54 ? vdd : 0}
vt55 t55 0 {code > 55 ? vdd : 0}
vt56 t56 0 {code > 56 ? vdd : 0}
vt57 t57 0 {code > 57 ? vdd : 0}
vt58 t58 0 {code > 58 ? vdd : 0}
vt59 t59 0 {code > 59 ? vdd : 0}
vt60 t60 0 {code > 60 ? vdd : 0}
vt61 t61 0 {code > 61 ? vdd : 0}
vt62 t62 0 {code > 62 ? vdd : 0}

* Bias and core
xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vdd 0 bias
xcore vdd 0 b1p b1n outp outn tpp tpn tpp tpn cmc cmc cm1 cm1 vtop vrefp vrefn vcm vbn vbnc vbp vbpc vcmref vcm1 slow slowb
+ lo lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 mdac_core

* Loads on the C1 bottom plates: input switches off, sub-ADC in reset
vin vin 0 0.55
xswinp vin b1p lo hi vdd 0 bootstrap_switch
xswinn vin b1n lo hi vdd 0 bootstrap_switch
xsub b1p b1n vrefp vrefn lo lo hs hsb ls lsb vdd 0 subadc

* Trim lines go high one at a time from code 0, so no code needs a new parse
.csparam vhigh = {vdd}

.control
set num_threads=1

* output common mode to VCM, two passes
op
let shift = 0.3 + 0.55 - (v(outp) + v(outn))/2
set first_shift = "$&shift"
alterparam shift = $first_shift
reset
op
let shift = $first_shift + 0.55 - (v(outp) + v(outn))/2
alterparam shift = $&shift
reset

* loop vectors in the constants plot, so every ac plot sees them
setplot const
let gains = vector(64)
let k = 0
while k < 64
  if k > 0
    let line = k - 1
    alter vt$&line dc = $&vhigh
  end
  ac lin 1 10k 10k
  let gains[k] = 1 + mag(v(outp, outn)) / mag(v(vrefn))
  let k = k + 1
end
let g32 = const.gains[32]
echo "ac_gain_32 = $&g32"

* A plot of its own, so the 64 gains are written as rows and not against the one-point ac scale
setplot new
let code = vector(64)
let gain = const.gains
set wr_singlescale
set wr_vecnames
wrdata gains.dat gain
.endc
.end
