supply: untrimmed output against the supply, at 27 C and at the corner's temperature
.include ip/kusmo.spice

vdd vdd 0 {vdd}
ehi hi 0 vdd 0 1
rl5 hi l5 1k
rl4 0 l4 1k
rl3 0 l3 1k
rl2 0 l2 1k
rl1 0 l1 1k
rl0 0 l0 1k
rs3 hi s3 1k
rs2 0 s2 1k
rs1 0 s1 1k
rs0 0 s0 1k
xdut vdd 0 vref l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 kusmo
cload vref 0 10p

* steer the operating point away from the beta multiplier's zero state
.nodeset v(xdut.vbn)=0.45

.control
set num_threads=1
save v(vref) v(xdut.vc)

* corner temperature
dc vdd 1.62 1.98 0.02
let change = 100 * abs(v(vref)[18] - v(vref)[0]) / v(vref)[9]
let vc_change = 1000 * abs(v(xdut.vc)[18] - v(xdut.vc)[0])
echo "dv_corner_pct = $&change"
echo "dvc_corner_mv = $&vc_change"

* 27 C, where the part is trimmed
option temp=27
dc vdd 1.62 1.98 0.02
let change = 100 * abs(v(vref)[18] - v(vref)[0]) / v(vref)[9]
let vc_change = 1000 * abs(v(xdut.vc)[18] - v(xdut.vc)[0])
let room = v(vref)[9]
echo "vref_27_v = $&room"
echo "dv_pct = $&change"
echo "dvc_mv = $&vc_change"
.endc
.end
