* kusmo_rf regulated follower
.subckt kusmo_rf VDD VSS VBP P X XG

* bias of device d at I_P
* The low-threshold cascode, gated from VBP, holds the copy's drain so that
* I_D stays within 0.1 % over the supply. It is 10/1 like every VBP cascode,
* to keep the copy saturated at ss and 125 C (see kusmo_ptat).
xmpx XC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpxk X VBP XC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device d
xmd X A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower device, small to keep the gate load on X low
xmf P XG A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R_D, sets the VBD current of the slope string at 27 C, and keeps this branch
* above 0.5 uA at ff, 125 C and 1.98 V with high resistance
xrd A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=541

* compensate at X
xcx X VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output diode, 10 units of the mirror unit
* Each unit is a regular-threshold device (w=7, l=0.5) under a low-threshold
* cascode with the same gate. The threshold difference keeps the lower device
* saturated, and the diode needs no more headroom than one device, which the
* follower needs at ss, -40 C and 1.62 V. Every copy uses the same stacked unit.
xmoa PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmob PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoc PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmod PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoe PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmof PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmog PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoh PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoi PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoj PM P VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmoka P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokb P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokc P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokd P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoke P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokf P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokg P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokh P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoki P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmokj P P PM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated
cw1 X VSS 5f
cw2 A VSS 10f
cw3 P VSS 5f
.ends kusmo_rf
