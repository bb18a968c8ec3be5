* kusmo_rf regulated follower

* I_P unit, a 4x4 stack of the 10/2 pfet
* Each level is one four-finger device, electrically four units in parallel.
* Every copy of VBP is this stack, or its width scaled, so the copies keep
* their ratios. A lone 10/2 unit beside a stacked diode carries about 10 % less.
.subckt kusmo_rf_ip D G S B w=10
xa D G a1 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_rf_ip

* follower mirror unit, a 4x4 stack of the 7/0.5 pfet
* The 0.5 um unit keeps the diode within one device's headroom. Alone it
* is off by about 3 % (3.5 um2), so each unit is sixteen of them.
.subckt kusmo_rf_fm D G S B
xa D G a1 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xd a3 G S B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
.ends kusmo_rf_fm

.subckt kusmo_rf VDD VSS VBP P X XG

* bias of device d at I_P
* The low-threshold cascode, gated from VBP, holds the copy's drain so that
* I_D stays within 0.1 % over the supply. It is 10/1 like every VBP cascode,
* to keep the copy saturated at ss and 125 C (see kusmo_ptat).
xmpx XC VBP VDD VDD kusmo_rf_ip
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
* Each unit is a regular-threshold stack (kusmo_rf_fm) under a low-threshold
* cascode with the same gate. The threshold difference keeps the lower device
* saturated, and the diode needs no more headroom than one device, which the
* follower needs at ss, -40 C and 1.62 V. Every copy uses the same stacked unit.
xmoa PM P VDD VDD kusmo_rf_fm
xmob PM P VDD VDD kusmo_rf_fm
xmoc PM P VDD VDD kusmo_rf_fm
xmod PM P VDD VDD kusmo_rf_fm
xmoe PM P VDD VDD kusmo_rf_fm
xmof PM P VDD VDD kusmo_rf_fm
xmog PM P VDD VDD kusmo_rf_fm
xmoh PM P VDD VDD kusmo_rf_fm
xmoi PM P VDD VDD kusmo_rf_fm
xmoj PM P VDD VDD kusmo_rf_fm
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
