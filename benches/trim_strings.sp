trim strings testbench
.include ip/kusmo_ptat.spice
.include ip/kusmo_level.spice
.include ip/kusmo_slope.spice

.param lvl=32 slp=8 lvlstart=32 slpstart=8 rcode=1k itest=0
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* Lower gmin because 1e-12 S across every tree junction draws about 0.2 nA
* out of the level string and shifts its tap ratios by 6e-5.
.option gmin=1e-15

* feed the blocks through an ammeter
vdd vdd 0 {vdd}
vblocks vdd vddb 0

* bias from the PTAT block
xbias vdd 0 vbp vbn kusmo_ptat

* stand in for I_D with a diode fed from a copy of I_P
xmcopy dcopy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vcopy dcopy vbd 0
xmdiode vbd vbd 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stand in for the core amplifier, 0.70 V behind about 3.5 kohm
vcore vcsrc 0 0.7
xrcore vcsrc vc 0 sky130_fd_pr__res_high_po w=0.35 l=2.5

* drive the codes, start code first, final code from 10 ns
vlvl0 dlvl0 0 pwl(0 {vdd*bit(lvlstart,1)} 10n {vdd*bit(lvlstart,1)} 11n {vdd*bit(lvl,1)})
vlvl1 dlvl1 0 pwl(0 {vdd*bit(lvlstart,2)} 10n {vdd*bit(lvlstart,2)} 11n {vdd*bit(lvl,2)})
vlvl2 dlvl2 0 pwl(0 {vdd*bit(lvlstart,4)} 10n {vdd*bit(lvlstart,4)} 11n {vdd*bit(lvl,4)})
vlvl3 dlvl3 0 pwl(0 {vdd*bit(lvlstart,8)} 10n {vdd*bit(lvlstart,8)} 11n {vdd*bit(lvl,8)})
vlvl4 dlvl4 0 pwl(0 {vdd*bit(lvlstart,16)} 10n {vdd*bit(lvlstart,16)} 11n {vdd*bit(lvl,16)})
vlvl5 dlvl5 0 pwl(0 {vdd*bit(lvlstart,32)} 10n {vdd*bit(lvlstart,32)} 11n {vdd*bit(lvl,32)})
rlvl0 dlvl0 lvl0 {rcode}
rlvl1 dlvl1 lvl1 {rcode}
rlvl2 dlvl2 lvl2 {rcode}
rlvl3 dlvl3 lvl3 {rcode}
rlvl4 dlvl4 lvl4 {rcode}
rlvl5 dlvl5 lvl5 {rcode}

vslp0 dslp0 0 pwl(0 {vdd*bit(slpstart,1)} 10n {vdd*bit(slpstart,1)} 11n {vdd*bit(slp,1)})
vslp1 dslp1 0 pwl(0 {vdd*bit(slpstart,2)} 10n {vdd*bit(slpstart,2)} 11n {vdd*bit(slp,2)})
vslp2 dslp2 0 pwl(0 {vdd*bit(slpstart,4)} 10n {vdd*bit(slpstart,4)} 11n {vdd*bit(slp,4)})
vslp3 dslp3 0 pwl(0 {vdd*bit(slpstart,8)} 10n {vdd*bit(slpstart,8)} 11n {vdd*bit(slp,8)})
rslp0 dslp0 slp0 {rcode}
rslp1 dslp1 slp1 {rcode}
rslp2 dslp2 slp2 {rcode}
rslp3 dslp3 slp3 {rcode}

* place the blocks
xlevel vddb 0 vc vl lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 kusmo_level
xslope vddb 0 vbp vbd vc fb slp0 slp1 slp2 slp3 kusmo_slope

* load with the buffer gate and the amplifier input
cbuf vl 0 50f
camp fb 0 0.2p

* inject the tree test current, zero unless set
itest 0 fb {itest}

.control
set num_threads=1
save vl vc fb vblocks#branch vcopy#branch xlevel.t0 xlevel.t32 xlevel.t63
+ vlvl0#branch vlvl1#branch vlvl2#branch vlvl3#branch vlvl4#branch vlvl5#branch
+ vslp0#branch vslp1#branch vslp2#branch vslp3#branch
+ xslope.t1 xslope.t2 xslope.t3 xslope.t4 xslope.t5 xslope.t6 xslope.t7 xslope.t8
+ xslope.t9 xslope.t10 xslope.t11 xslope.t12 xslope.t13 xslope.t14 xslope.t15

* measure supply current driven, open and against the pulls
* Each case holds its code from the operating point, because the long pull
* stacks take microseconds to settle after an edge.
foreach case 1 2 3 4
  set levelcode = 32
  set slopecode = 8
  set rcode = 1k
  if $case = 1
    set name = nominal
    set iddlabel = idd_nominal_ua
    set pinlabel = ipins_nominal_ua
  end
  if $case = 2
    set name = open
    set iddlabel = idd_open_ua
    set pinlabel = ipins_open_ua
    set rcode = 1e15
  end
  if $case = 3
    set name = against_level
    set iddlabel = idd_against_level_ua
    set pinlabel = ipins_against_level_ua
    set levelcode = 31
  end
  if $case = 4
    set name = against_slope
    set iddlabel = idd_against_slope_ua
    set pinlabel = ipins_against_slope_ua
    set slopecode = 7
  end
  alterparam lvl = $levelcode
  alterparam lvlstart = $levelcode
  alterparam slp = $slopecode
  alterparam slpstart = $slopecode
  alterparam rcode = $rcode
  echo "running the $name case"
  reset
  tran 1n 200n
  let last = length(time) - 1
  let idd = vblocks#branch[last]*1e6
  let ipins = abs(vlvl0#branch[last]) + abs(vlvl1#branch[last]) + abs(vlvl2#branch[last])
  let ipins = ipins + abs(vlvl3#branch[last]) + abs(vlvl4#branch[last]) + abs(vlvl5#branch[last])
  let ipins = ipins + abs(vslp0#branch[last]) + abs(vslp1#branch[last])
  let ipins = (ipins + abs(vslp2#branch[last]) + abs(vslp3#branch[last]))*1e6
  echo "$iddlabel = $&idd"
  echo "$pinlabel = $&ipins"
  if $case = 1
    let id = vcopy#branch[last]*1e6
    echo "id_ua = $&id"
    let endmv = (v(xslope.t15)[last] - v(vc)[last])*1e3
    echo "slope_end_mv = $&endmv"
    let vlnom = v(vl)[last]
    let fbnom = v(fb)[last]
    set vlnom = $&vlnom
    set fbnom = $&fbnom
    let tapratio0 = v(xlevel.t0)[last]/v(vc)[last]
    let tapratio32 = v(xlevel.t32)[last]/v(vc)[last]
    let tapratio63 = v(xlevel.t63)[last]/v(vc)[last]
    echo "tap_ratio_0 = $&tapratio0"
    echo "tap_ratio_32 = $&tapratio32"
    echo "tap_ratio_63 = $&tapratio63"
  end
  if $case = 2
    let vlshift = (v(vl)[last]/$vlnom - 1)*100
    let fbshift = (v(fb)[last] - $fbnom)*1e6
    echo "vl_open_shift_pct = $&vlshift"
    echo "fb_open_shift_uv = $&fbshift"
  end
end

* read the level ratios through the tree
alterparam slp = 8
alterparam slpstart = 8
alterparam rcode = 1k
foreach code 32 0 63
  echo "running level code $code"
  alterparam lvl = $code
  alterparam lvlstart = $code
  reset
  tran 1n 200n
  let last = length(time) - 1
  let ratio = v(vl)[last]/v(vc)[last]
  let error = (ratio/((468 + $code)/700) - 1)*1e6
  echo "level_ratio_$code = $&ratio"
  echo "level_error_ppm_$code = $&error"
  if $code = 32
    set ratio32 = $&ratio
  else
    let relative = ratio/$ratio32
    echo "level_relative_$code = $&relative"
  end
  if $code = 63
    let final = v(vl)[last]
    set final = $&final
  end
end

* time the step from code 0 to 63, to within 0.1 mV
echo "running the level step"
alterparam lvlstart = 0
alterparam lvl = 63
reset
tran 1n 2u
let away = abs(v(vl) - $final) gt 100u
let lastaway = vecmax(away*vector(length(time)))
let settle = (time[lastaway + 1] - 10n)*1e9
echo "level_settle_ns = $&settle"

* measure the slope tree resistance with 100 nA into FB
alterparam lvl = 32
alterparam lvlstart = 32
alterparam itest = 100n
set rmax = 0
set rmaxcode = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  echo "running slope code $code"
  alterparam slp = $code
  alterparam slpstart = $code
  reset
  tran 1n 200n
  let last = length(time) - 1
  if $code = 0
    let tap = v(vc)[last]
  else
    let tap = v(xslope.t$code)[last]
  end
  let rtree = (v(fb)[last] - tap)/100n
  if rtree > $rmax
    set rmax = $&rtree
    set rmaxcode = $code
  end
end
let rmaxk = $rmax/1e3
echo "slope_tree_max_kohm = $&rmaxk"
echo "slope_tree_max_code = $rmaxcode"
.endc
.end
