supply_step: output after a fast supply step, 1.62 V to 1.98 V and back, 1 us edges
.include ip/kusmo.spice

* settled at 1.62 V, step up at 30 us and down at 80 us, codes 32 and 8
* The step spans the supply range at every corner, so the corner's vdd is
* not used. The post in signoff/kusmo.toml and doc/plots.py repeat the edges.
vdd vdd 0 pwl(0 1.62 30u 1.62 31u 1.98 80u 1.98 81u 1.62)
vhi hi 0 pwl(0 1.62 30u 1.62 31u 1.98 80u 1.98 81u 1.62)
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

* Start from the operating point, not a power-up, so the output is settled
* well before the first edge and the filter's bypass is off, as in a part
* powered for a while.
.nodeset v(xdut.vbn)=0.45

.control
set num_threads=1
save v(vref) v(vdd)
tran 10n 130u 0 20n
wrdata supply_step.dat v(vref) v(vdd)
.endc
.end
