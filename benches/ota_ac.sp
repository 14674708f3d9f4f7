* Brecyl OTA open-loop characterisation

.option method=gear reltol=1e-4
.param vcm_out=0.55 vcm_in=0.30

* supplies, reference current and mode pins
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
iiref 0 iref 10u
vslow slow_src 0 {slow*vdd}
vslowb slowb_src 0 {(1-slow)*vdd}
rslow slow_src slow 100
rslowb slowb_src slowb 100

xbias iref slow slowb vbn vbnc vbp vbpc vcmref vcm1 vddb 0 bias
xota inp inn outp outn cmc vbn vfold vbp vbpc slow slowb vdda 0 ota

* differential input around the top-plate level
vid vid 0 dc 0 ac 1 pulse(0 200m 20n 1n 1n 200n 400n)
eip inp_src 0 vol='vcm_in + v(vid)/2'
ein inn_src 0 vol='vcm_in - v(vid)/2'
rip inp_src inp 1k
rin inn_src inn 1k

* Output common mode held by a DC servo on cmc in place of the switched-capacitor
* CMFB, which has no operating point of its own. Characterisation only.
ecm cmc_src 0 vol='v(vcmref) + 20*((v(outp)+v(outn))/2 - vcm_out)'
rcm cmc_src cmc 1k
.nodeset v(outp)=0.55 v(outn)=0.55 v(cmc)=0.35

* amplify load per side: C1 in series with C2 and the top-plate parasitic,
* then 50 fF wiring, 20 fF comparator and a 150 fF allowance for the CMFB caps
xc1p outp tpp cap_cmim w=23.04u l=23.04u
xc2p tpp 0 cap_cmim w=23.89u l=23.89u
xclp outp 0 cap_cmim w=12.06u l=12.06u
xc1n outn tpn cap_cmim w=23.04u l=23.04u
xc2n tpn 0 cap_cmim w=23.89u l=23.89u
xcln outn 0 cap_cmim w=12.06u l=12.06u

* DC paths for the cap-only nodes
rtpp tpp 0 1e12
rtpn tpn 0 1e12

.control
set num_threads=1
save outp outn inp inn cmc vid vbn vfold vbp vbpc vcmref xota.foldp xota.srcp xota.tail i(vdda) i(vddb)

op
let ota_ua = -i(vdda)*1e6
let bias_ua = -i(vddb)*1e6
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
let vbn_v = v(vbn)
let vfold_v = v(vfold)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vcmref_v = v(vcmref)
let cmc_v = v(cmc)
let fold_v = v(xota.foldp)
let src_v = v(xota.srcp)
let tail_v = v(xota.tail)
let out_v = v(outp)
echo "vbn = $&vbn_v"
echo "vfold = $&vfold_v"
echo "vbp = $&vbp_v"
echo "vbpc = $&vbpc_v"
echo "vcmref = $&vcmref_v"
echo "cmc = $&cmc_v"
echo "fold = $&fold_v"
echo "src = $&src_v"
echo "tail = $&tail_v"
echo "out = $&out_v"

* gain at mid-swing and near the swing ends (outputs 0.75/0.35 V and 0.35/0.75 V):
* a coarse sweep finds each point, a fine one takes the slope there
dc vid -30m 30m 20u
let vout = v(outp) - v(outn)
meas dc vid_hi when vout=0.4
meas dc vid_lo when vout=-0.4
meas dc vid_mid when vout=0
let start = vid_mid - 40u
let stop = vid_mid + 40u
set start_mid = "$&start"
set stop_mid = "$&stop"
let start = vid_hi - 40u
let stop = vid_hi + 40u
set start_hi = "$&start"
set stop_hi = "$&stop"
let start = vid_lo - 40u
let stop = vid_lo + 40u
set start_lo = "$&start"
set stop_lo = "$&stop"
dc vid $start_mid $stop_mid 0.1u
let vout = v(outp) - v(outn)
let gain = deriv(vout)
meas dc a0 find gain when vout=0
set a0_mid = "$&a0"
dc vid $start_hi $stop_hi 0.1u
let vout = v(outp) - v(outn)
let gain = deriv(vout)
meas dc a0 find gain when vout=0.4
set a0_hi = "$&a0"
dc vid $start_lo $stop_lo 0.1u
let vout = v(outp) - v(outn)
let gain = deriv(vout)
meas dc a0 find gain when vout=-0.4
set a0_lo = "$&a0"
let a0_mid = $a0_mid
let a0_hi = $a0_hi
let a0_lo = $a0_lo
let a0_mid_db = db(a0_mid)
let a0_hi_db = db(a0_hi)
let a0_lo_db = db(a0_lo)
let a0_db = db(min(min(a0_mid, a0_hi), a0_lo))
echo "a0_mid_db = $&a0_mid_db"
echo "a0_hi_db = $&a0_hi_db"
echo "a0_lo_db = $&a0_lo_db"
echo "a0_db = $&a0_db"

* GBW with the amplify load
ac dec 40 100 2g
let hd = v(outp) - v(outn)
let hdb = db(hd)
let hph = 180/pi*cph(hd)
meas ac gbw when hdb=0
meas ac ph_gbw find hph when hdb=0
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "phase_at_gbw_deg = $&ph_gbw"

* slew with a large input step from the balanced state, both outputs on the first edge
tran 0.2n 100n
meas tran t_rise trig v(outp) val=0.6 rise=1 targ v(outp) val=0.75 rise=1
meas tran t_fall trig v(outn) val=0.5 fall=1 targ v(outn) val=0.35 fall=1
let slew_vus = 0.15/max(t_rise, t_fall)/1e6
echo "slew_vus = $&slew_vus"
.endc
.end
