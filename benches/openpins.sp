openpins: every code pin open against the nominal codes driven
.include ip/kusmo.spice

* driven part, nominal codes through 1 kohm
vdd1 vdd1 0 pwl(0 0 10u {vdd})
vhi hi 0 pwl(0 0 10u {vdd})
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
xdriven vdd1 0 vref1 l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 kusmo
cload1 vref1 0 10p

* open part, each pin carries only its pad and wire capacitance
vdd2 vdd2 0 pwl(0 0 10u {vdd})
xopen vdd2 0 vref2 o5 o4 o3 o2 o1 o0 p3 p2 p1 p0 kusmo
co5 o5 0 50f
co4 o4 0 50f
co3 o3 0 50f
co2 o2 0 50f
co1 o1 0 50f
co0 o0 0 50f
cp3 p3 0 50f
cp2 p2 0 50f
cp1 p1 0 50f
cp0 p0 0 50f
cload2 vref2 0 10p

.control
set num_threads=1
save v(vref1) i(vdd1) v(vref2) i(vdd2)
tran 20n 110u 0 100n
wrdata openpins.dat v(vref1) i(vdd1) v(vref2) i(vdd2)
.endc
.end
