buf_load: kusmo_buf phase margin into 1 pF, 10 pF and 20 pF, fed from the level tap through the filter
* The loop is broken between FB and INN with Middlebrook's voltage and
* current injection, as for the core amplifier. FB sums the output and the
* buffer's replica, so the break opens every path of the loop, and the two
* injections stay exact where FB's impedance nears INN's at high frequency.
* benches/measure.py combines them, checks the feedback's sign and takes the
* margin at the first 0 dB crossing.
.include ip/kusmo_ptat.spice
.include ip/kusmo_level.spice
.include ip/kusmo_filt.spice
.include ip/kusmo_buf.spice

vdd vdd 0 {vdd}
xp vdd 0 vbp vbn kusmo_ptat

* V_C that puts tap 32 (500 of 825 units) at 0.5 V
vc vc 0 {vc}
.param vc=0.825

* level code 32 through 1 kohm
vhi hi 0 {vdd}
rl5 hi l5 1k
rl4 0 l4 1k
rl3 0 l3 1k
rl2 0 l2 1k
rl1 0 l1 1k
rl0 0 l0 1k

* source as in the product: level tap, then the filter with its timer run out
xl vdd 0 vc vl l0 l1 l2 l3 l4 l5 kusmo_level
xf 0 vl vf fast kusmo_filt
xb vdd 0 vbp vf ina out fb fast kusmo_buf

* load, changed by the sweep below, and the wire to it
cl out 0 10p
cwo out 0 20f

* injection: network side y, amplifier side x
vy ny fb 0
vinj nx ny dc 0 ac 0
vx nx ina 0
iinj 0 ny dc 0 ac 0

* steer the operating point away from the beta multiplier's zero state
.nodeset v(vbn)=0.45

.control
set num_threads=1
foreach load 1p 10p 20p
  alter cl = $load
  op
  echo "vout_op = $&v(out)"
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 40 0.1 1e9
  let tv = -v(ny)/v(nx)
  wrdata buf_load_tv_$load tv
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 40 0.1 1e9
  let ti = i(vy)/i(vx)
  wrdata buf_load_ti_$load ti
  echo "wrote the loop into $load"
end
quit 0
.endc
.end
