* Brecyl OTA open-loop gain over the output swing

.option method=gear reltol=1e-4

* supplies, reference current and mode pins
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
iiref vddb iref 10u
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1-slow)*vdd}
rslow slow_src slow 100
rslowb slowb_src slowb 100
vtrk trksw 0 0
vtrkb trkswb 0 {vdd}

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vddb 0 bias
xota inp inn outp outn cmc cm1 cm1 vcmref vbn vbnc vbp vbpc vcm1 slow slowb trksw trkswb vdda 0 ota

* differential input around VREFN
vid vid 0 dc 0 ac 1
eip inp_src 0 vol='0.3 + v(vid)/2'
ein inn_src 0 vol='0.3 - v(vid)/2'
rip inp_src inp 1k
rin inn_src inn 1k

* Output common mode
* The switched-capacitor CMFB settles where cmc - ocm equals vcmref - VCM. This source holds
* cmc there, so the deck sees the operating point the real loop gives, offset included.
ecm cmc_src 0 vol='v(vcmref) + (v(outp) + v(outn))/2 - 0.55'
rcm cmc_src cmc 1k
.nodeset v(outp)=0.55 v(outn)=0.55

* amplify load per side
xc1p outp tpp cap_cmim w=23.04u l=23.04u
xc2p tpp 0 cap_cmim w=23.89u l=23.89u
xclp outp 0 cap_cmim w=12.06u l=12.06u
xc1n outn tpn cap_cmim w=23.04u l=23.04u
xc2n tpn 0 cap_cmim w=23.89u l=23.89u
xcln outn 0 cap_cmim w=12.06u l=12.06u
rtpp tpp 0 1e12
rtpn tpn 0 1e12

.control
set num_threads=1
save outp outn inp inn cmc vcmref vcm1 xota.o1p xota.o1n i(vdda) i(vddb)

* operating point at zero input, each check preset to fail so a missing vector fails it too
op
let ocm_mv = 1e3
let o1cm_mv = 1e3
let icm_mv = 1e3
let ota_ua = -i(vdda)*1e6
let bias_ua = -i(vddb)*1e6
let ocm_mv = ((v(outp) + v(outn))/2 - 0.55)*1e3
let o1cm_mv = ((v(xota.o1p) + v(xota.o1n))/2 - v(vcm1))*1e3
let icm_mv = ((v(inp) + v(inn))/2 - 0.3)*1e3
let vcm1_v = v(vcm1)
let cmc_v = v(cmc)
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
echo "ocm_offset_mv = $&ocm_mv"
echo "o1cm_offset_mv = $&o1cm_mv"
echo "vcm1 = $&vcm1_v"
echo "cmc = $&cmc_v"
let bad = 0
if abs(ocm_mv) > 10
  echo "error: output common mode $&ocm_mv mV from VCM"
  let bad = 1
end
if abs(o1cm_mv) > 30
  echo "error: first-stage common mode $&o1cm_mv mV from vcm1"
  let bad = 1
end
if abs(icm_mv) > 1
  echo "error: input common mode $&icm_mv mV from VREFN"
  let bad = 1
end
if bad > 0
  quit 1
end

* Coarse sweep to find the input for each output level, then a fine one for the slope there.
* Levels: 0, +-0.4 V and +-0.5 V differential, so the outputs reach 0.30 and 0.80 V.
dc vid -20m 20m 10u
let vout = v(outp) - v(outn)
meas dc at0 when vout=0
meas dc atp04 when vout=0.4
meas dc atm04 when vout=-0.4
meas dc atp05 when vout=0.5
meas dc atm05 when vout=-0.5
set sweep = $curplot
setplot $sweep
let start = at0 - 20u
let stop = at0 + 20u
set start = "$&start"
set stop = "$&stop"
dc vid $start $stop 0.05u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_0 find slope when vout=0
set slope_0 = "$&gain_0"

setplot $sweep
let start = atp04 - 20u
let stop = atp04 + 20u
set start = "$&start"
set stop = "$&stop"
dc vid $start $stop 0.05u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_p04 find slope when vout=0.4
set slope_p04 = "$&gain_p04"

setplot $sweep
let start = atm04 - 20u
let stop = atm04 + 20u
set start = "$&start"
set stop = "$&stop"
dc vid $start $stop 0.05u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_m04 find slope when vout=-0.4
set slope_m04 = "$&gain_m04"

setplot $sweep
let start = atp05 - 20u
let stop = atp05 + 20u
set start = "$&start"
set stop = "$&stop"
dc vid $start $stop 0.05u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_p05 find slope when vout=0.5
set slope_p05 = "$&gain_p05"

setplot $sweep
let start = atm05 - 20u
let stop = atm05 + 20u
set start = "$&start"
set stop = "$&stop"
dc vid $start $stop 0.05u
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_m05 find slope when vout=-0.5
set slope_m05 = "$&gain_m05"

let gain0_db = db($slope_0)
let gain_p04_db = db($slope_p04)
let gain_m04_db = db($slope_m04)
let gain_p05_db = db($slope_p05)
let gain_m05_db = db($slope_m05)
let ota_min_gain_db = min(min(min(gain0_db, gain_p04_db), min(gain_m04_db, gain_p05_db)), gain_m05_db)
echo "gain0_db = $&gain0_db"
echo "gain_p04_db = $&gain_p04_db"
echo "gain_m04_db = $&gain_m04_db"
echo "gain_p05_db = $&gain_p05_db"
echo "gain_m05_db = $&gain_m05_db"
echo "ota_min_gain_db = $&ota_min_gain_db"

* unity-gain frequency with the amplify load
alter vid dc = 0
op
ac dec 40 1k 2g
let hd = v(outp) - v(outn)
let hdb = db(hd)
let hph = 180/pi*cph(hd)
meas ac ugf when hdb=0
meas ac ph_ugf find hph when hdb=0
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "phase_at_ugf_deg = $&ph_ugf"
.endc
.end
