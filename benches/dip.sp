dip: recovery of the whole reference after the supply drops to 0 V for 20 us
.include ip/kusmo.spice

* supply ramp, dip and codes at nominal, 32 and 8, through 1 kohm
vdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 120u 0 121u {vdd})
vhi hi 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 120u 0 121u {vdd})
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

* converter load
cload vref 0 10p

.control
set num_threads=1
save v(vref) i(vdd)
tran 20n 221u 0 100n uic
wrdata startup.dat v(vref) i(vdd)
.endc
.end
