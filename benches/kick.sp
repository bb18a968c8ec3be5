kick: recovery of the settled reference from a discharged 10 pF
.include ip/kusmo.spice

* supply and codes at nominal, 32 and 8, through 1 kohm
vdd vdd 0 {vdd}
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

* converter load
cload vref 0 10p

* kick: a discharged 10 pF meets VREF at 2 us through a gate pair and 100 ohm
xkn vref kon kin 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkp vref koff kin vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
rkick kin kcap 100
ckick kcap 0 10p
vkon kon 0 pulse(0 {vdd} 2u 2n 2n 1 2)
vkoff koff 0 pulse({vdd} 0 2u 2n 2n 1 2)

* hold the kick capacitor at 0 V until 100 ns before the kick
xhold kcap hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhold hold 0 pulse({vdd} 0 1.9u 2n 2n 1 2)

* Start from the operating point, not uic, so the filter's timer has long
* finished and its bypass is off, as in a part powered for a while.
.nodeset v(xdut.vbn)=0.45

.control
set num_threads=1
save v(vref) v(kcap)
tran 1n 12u 0 10n
wrdata kick.dat v(vref) v(kcap)
.endc
.end
