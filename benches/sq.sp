kusmo_sq bench: squarer law, divisor drift, branch currents, follower loop
.include ip/kusmo_ptat.spice
.include ip/kusmo_rf.spice
.include ip/kusmo_sq.spice

* supply, ramped for the start-up run
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias and block
xp vdd 0 vbp vbn kusmo_ptat
xsq vdd 0 vbp iq vbd kusmo_sq

* core load on IQ
xql iqd iqd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vq iqd iq 0

* I_P copy, the stack of every I_P copy
xpc ipn vbp vdd vdd kusmo_ptat_ip
vp ipn ipd 0
xpd ipd ipd 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slope string load on VBD, a copy of the VBD stack
xdc idn vbd 0 kusmo_sq_vbd
vd idp idn 0
xdp idp idp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second follower, opened at its gate, injection there
xrf vdd 0 vbp rp rx rxg kusmo_rf
lbr rx rxg 1e12
cinj inj rxg 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1
save i(vq) i(vp) i(vd) v(rx) v(rxg)
+ @m.xsq.xrf.xmpx.xa.msky130_fd_pr__pfet_01v8[id] @m.xsq.xrf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xsq.xmvn.xa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsq.xmfp.xa.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xmp1.xa.msky130_fd_pr__pfet_01v8[id]
+ @m.xsq.xmp2.xa.msky130_fd_pr__pfet_01v8[id] @m.xsq.xmr.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(xsq.x) v(xsq.xrf.a) v(xsq.p) v(xsq.s) v(xsq.d1) v(xsq.g1) v(xsq.g2) v(iq) v(vbd)

* operating point at the corner temperature
echo "running the operating point"
op
echo "nodes x $&v(xsq.x) a $&v(xsq.xrf.a) p $&v(xsq.p) s $&v(xsq.s) d1 $&v(xsq.d1) g1 $&v(xsq.g1) g2 $&v(xsq.g2) iq $&v(iq) vbd $&v(vbd)"
let i_follower = @m.xsq.xrf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let i_fp = abs(@m.xsq.xmfp.xa.msky130_fd_pr__pfet_01v8[id])
let i_fd = @m.xsq.xmr.msky130_fd_pr__nfet_01v8_lvt[id] - abs(@m.xsq.xmp2.xa.msky130_fd_pr__pfet_01v8[id]) - i_fp
compose branch values $&i(vp) $&i(vq) $&i_follower $&i_fp $&i_fd
+ $&@m.xsq.xrf.xmpx.xa.msky130_fd_pr__pfet_01v8[id] $&@m.xsq.xmvn.xa.msky130_fd_pr__nfet_01v8_lvt[id]
+ $&@m.xsq.xmp1.xa.msky130_fd_pr__pfet_01v8[id] $&@m.xsq.xmp2.xa.msky130_fd_pr__pfet_01v8[id]
+ $&@m.xsq.xmr.msky130_fd_pr__nfet_01v8_lvt[id]
let branch = abs(branch) * 1e6
echo "branches (uA): I_P copy, I_Q, I_D, I_F parts, d, VBD, A1, B2, regulator"
print branch
set op = $curplot
setplot const
let keep_iq = {$op}.i(vq) * 1e6
let keep_id = {$op}.i(vd) * 1e6
let keep_ip = {$op}.i(vp) * 1e6
let keep_if = ({$op}.i_fp + {$op}.i_fd) * 1e6
let keep_branch = vecmin({$op}.branch)
setplot {$op}

* follower loop, opened at its gate
echo "running the follower loop gain"
ac dec 20 10 1g
let loop = -v(rx) / v(rxg)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac rf_dc_db find loop_db at=10
meas ac rf_dc_deg find loop_deg at=10
meas ac rf_fc when loop_db=0
meas ac rf_phase find loop_deg at=rf_fc
echo "loop gain $&rf_dc_db dB at 10 Hz, phase $&rf_dc_deg deg, unity at $&rf_fc Hz"
let pm = 180 + rf_phase
* Keep the margin only for a negative-feedback loop with gain.
if (abs(rf_dc_deg) < 20) & (rf_dc_db > 20)
  set ac = $curplot
  setplot const
  let keep_pm = {$ac}.pm
  setplot {$ac}
end

* temperature sweep
echo "running the temperature sweep"
dc temp -40 125 1
let if_t = @m.xsq.xmr.msky130_fd_pr__nfet_01v8_lvt[id] - abs(@m.xsq.xmp2.xa.msky130_fd_pr__pfet_01v8[id])
meas dc iq27 find i(vq) at=27
meas dc ip27 find i(vp) at=27
meas dc if27 find if_t at=27
meas dc id27 find i(vd) at=27
meas dc iq_hot find i(vq) at=125
meas dc ip_hot find i(vp) at=125
meas dc id_hot find i(vd) at=125
meas dc if_hot find if_t at=125
meas dc if_cold find if_t at=-40
let law = abs((i(vq) / iq27) / (i(vp) / ip27)^2 - 1) * 100
let drift = abs(if_t / if27 - 1) * 100
let ip_rise = ip_hot / ip27
let id_rise = id_hot / id27
let iq_rise = iq_hot / iq27
let if_rise = if_hot / if27
let if_cold_ratio = if_cold / if27
echo "27 C to 125 C: I_P x$&ip_rise I_D x$&id_rise I_Q x$&iq_rise I_F x$&if_rise, I_F at -40 C x$&if_cold_ratio"
set dc = $curplot
setplot const
let keep_law = vecmax({$dc}.law)
let keep_drift = vecmax({$dc}.drift)
setplot {$dc}

* start-up in the supply ramp
echo "running the start-up transient"
tran 100n 60u
meas tran iq_end find i(vq) at=60u
meas tran id_end find i(vd) at=60u
set tr = $curplot
setplot const
let keep_start = max(abs({$tr}.iq_end * 1e6 / keep_iq - 1), abs({$tr}.id_end * 1e6 / keep_id - 1)) * 100

echo "iq_ua = $&keep_iq"
echo "id_ua = $&keep_id"
echo "ip_ua = $&keep_ip"
echo "if_ua = $&keep_if"
echo "iq_law_pct = $&keep_law"
echo "if_drift_pct = $&keep_drift"
echo "min_branch_ua = $&keep_branch"
echo "rf_pm_deg = $&keep_pm"
echo "start_err_pct = $&keep_start"
.endc
.end
