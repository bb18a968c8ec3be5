ada_pm: core amplifier loop, double injection at FB with the slope string and tree in place
.include ip/kusmo_ptat.spice
.include ip/kusmo_sq.spice
.include ip/kusmo_core.spice
.include ip/kusmo_slope.spice
.include ip/kusmo_level.spice
.include ip/kusmo_filt.spice
.include ip/kusmo_buf.spice

.param bs3=1 bs2=0 bs1=0 bs0=0
vdd vdd 0 {vdd}

* the whole IP, with the loop opened at FB
xptat vdd 0 vbp vbn kusmo_ptat
xsq vdd 0 vbp iq vbd kusmo_sq
xcore vdd 0 vbp vbn iq fb vc kusmo_core
xslope vdd 0 vbp vbd vc fbt s0 s1 s2 s3 kusmo_slope
xlevel vdd 0 vc vl l0 l1 l2 l3 l4 l5 kusmo_level
xfilt 0 vl vf fast kusmo_filt
xbuf vdd 0 vbp vf bfb vref bfb fast kusmo_buf
cload vref 0 10p

* steer the operating point away from the beta multiplier's zero state
.nodeset v(vbn)=0.45

* codes through 1 kohm, level 32
vhi hi 0 {vdd}
rl5 hi l5 1k
rl4 0 l4 1k
rl3 0 l3 1k
rl2 0 l2 1k
rl1 0 l1 1k
rl0 0 l0 1k
vs3 ds3 0 {vdd*bs3}
vs2 ds2 0 {vdd*bs2}
vs1 ds1 0 {vdd*bs1}
vs0 ds0 0 {vdd*bs0}
rs3 ds3 s3 1k
rs2 ds2 s2 1k
rs1 ds1 s1 1k
rs0 ds0 s0 1k

* injection: tree side y, amplifier side x
vy ny fbt 0
vinj nx ny dc 0 ac 0
vx nx fb 0
iinj 0 ny dc 0 ac 0

.control
set num_threads=1
* set one parameter a call, because alterparam takes only the first of several
foreach code 0 8 15
  if $code = 0
    alterparam bs3=0
  end
  if $code = 8
    alterparam bs3=1
  end
  if $code = 15
    alterparam bs3=1
    alterparam bs2=1
    alterparam bs1=1
    alterparam bs0=1
  end
  reset
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 20 10 1e9
  let tv = -v(ny)/v(nx)
  wrdata ada_tv_$code tv
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 10 1e9
  let ti = i(vy)/i(vx)
  wrdata ada_ti_$code ti
  echo "wrote code $code"
end
.endc
.end
