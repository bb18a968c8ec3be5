buf_pm: kusmo_buf phase margin into 10 pF, loop broken at INN
* The follower loop OUT -> INN is closed for DC through a very large inductor
* and opened for AC: the AC source drives INN through a very large capacitor.
* T = -v(out)/v(inn) is the loop gain with the feedback's sign included: its
* phase starts near 0 deg at low frequency for negative feedback, and the
* phase margin is 180 deg + phase(T) where |T| first falls through 0 dB.
.include ip/kusmo_ptat.spice
.include ip/kusmo_buf.spice

vdd vdd 0 {vdd}
xp vdd 0 vbp vbn kusmo_ptat
xb vdd 0 vbp inp inn out kusmo_buf

* input: 0.5 V DC through the level string and tree's source impedance,
* about 50 kohm of res_high_po with its parasitics to the substrate, and a wire
vin vsrc 0 {vin}
.param vin=0.5
xrs vsrc inp 0 sky130_fd_pr__res_high_po w=0.35 l=50
cwin inp 0 10f

* load: the converter's 10 pF, and the wire to it
cl out 0 10p
cwo out 0 20f

* loop break
lbrk out inn 1e9
cinj inj inn 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1
op
echo "vout_op = $&v(out)"
ac dec 40 0.1 1e9
let t = -v(out)/v(inn)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
* the sign check: a negative-feedback loop gain has about 0 deg at low frequency
let ph0 = t_ph[0]
if abs(ph0) > 45
  echo "error: low-frequency loop phase $&ph0 deg, not a negative-feedback loop"
  quit 1
end
let ugf_hz = -1
meas ac ugf_hz when t_db=0 fall=1
if ugf_hz < 0
  echo "error: no unity-loop-gain crossover"
  quit 1
end
meas ac ph_ugf find t_ph at=ugf_hz
let pm = 180 + ph_ugf
let ugf_k = ugf_hz/1e3
let a0 = t_db[0]
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
echo "a0_db = $&a0"
quit 0
.endc
.end
