psrr: supply rejection of the whole reference from 10 Hz to 1 MHz into 10 pF
.include ip/kusmo.spice

vdd vdd 0 dc {vdd} ac 1
vhi hi 0 {vdd}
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
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
ac dec 20 10 1meg
wrdata psrr.dat v(vref)
.endc
.end
