* kusmo_slope trim string

* I_P unit, a 4x4 stack of the 10/2 pfet
* Each level is one four-finger device, electrically four units in parallel.
* Every copy of VBP is this stack, or its width scaled, so the copies keep
* their ratios. A lone 10/2 unit beside a stacked diode carries about 10 % less.
.subckt kusmo_slope_ip D G S B w=10
xa D G a1 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_slope_ip

* VBD unit, a 4x4 stack of the 2 um low-threshold nfet, source on VSS
.subckt kusmo_slope_vbd D G S w=10
xa D G a1 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_slope_vbd

.subckt kusmo_slope VDD VSS VBP VBD VC FB SLP0 SLP1 SLP2 SLP3

* difference current into the string end
* Stacked copies of the I_P and VBD units. The VBD copy is 8.24 units wide, so
* dI at 27 C stays about 60 nA at typical, as the string's codes were set
* with. The end node stays within about 50 mV of V_C, which both tolerate.
xmi t15 VBP VDD VDD kusmo_slope_ip
xmd t15 VBD VSS kusmo_slope_vbd w=8.24

* string, 8.6 kohm a step, so the corners need codes 5 to 9
xr1 VC t1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr9 t8 t9 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr10 t9 t10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr11 t10 t11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr12 t11 t12 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr13 t12 t13 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr14 t13 t14 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xr15 t14 t15 VSS sky130_fd_pr__res_high_po w=0.35 l=7.7

* pin pulls toward code 8
* At most 20 um is binned, so long devices in series keep the pull near
* 0.3 uA (nfet) and 0.12 uA (pfet) when a pin is driven against it.
xmpd0a SLP0 VDD pull0_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0b pull0_1 VDD pull0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0c pull0_2 VDD pull0_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0d pull0_3 VDD pull0_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0e pull0_4 VDD pull0_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0f pull0_5 VDD pull0_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0g pull0_6 VDD pull0_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0h pull0_7 VDD pull0_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0i pull0_8 VDD pull0_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0j pull0_9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmpd1a SLP1 VDD pull1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1b pull1_1 VDD pull1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1c pull1_2 VDD pull1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1d pull1_3 VDD pull1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1e pull1_4 VDD pull1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1f pull1_5 VDD pull1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1g pull1_6 VDD pull1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1h pull1_7 VDD pull1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1i pull1_8 VDD pull1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1j pull1_9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmpd2a SLP2 VDD pull2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2b pull2_1 VDD pull2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2c pull2_2 VDD pull2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2d pull2_3 VDD pull2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2e pull2_4 VDD pull2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2f pull2_5 VDD pull2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2g pull2_6 VDD pull2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2h pull2_7 VDD pull2_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2i pull2_8 VDD pull2_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2j pull2_9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmpu3a SLP3 VSS pull3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3b pull3_1 VSS pull3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3c pull3_2 VSS pull3_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3d pull3_3 VSS pull3_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu3e pull3_4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code buffers, complement then true, minimum size for static lines
xmi0n s0b SLP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0p s0b SLP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmj0n s0 s0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj0p s0 s0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n s1b SLP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p s1b SLP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmj1n s1 s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj1p s1 s1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n s2b SLP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p s2b SLP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmj2n s2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj2p s2 s2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n s3b SLP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p s3b SLP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmj3n s3 s3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj3p s3 s3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 16:1 gate tree, SLP0 at the taps
* The taps sit at V_C, about 0.88 V, where the pfet halves are off at ss_cold.
* The nfet halves are low-threshold and 10 um wide, so the four levels stay
* under 30 kohm at ss, -40 C and 1.62 V (regular-threshold ones reached
* 1.4 Mohm there) and keep the pole at FB far above the ADA's crossover.
xtn0_0 VC s0b m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_0 VC s0 m1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_1 t1 s0 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_1 t1 s0b m1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_2 t2 s0b m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_2 t2 s0 m1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_3 t3 s0 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_3 t3 s0b m1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_4 t4 s0b m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_4 t4 s0 m1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_5 t5 s0 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_5 t5 s0b m1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_6 t6 s0b m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_6 t6 s0 m1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_7 t7 s0 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_7 t7 s0b m1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_8 t8 s0b m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_8 t8 s0 m1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_9 t9 s0 m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_9 t9 s0b m1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_10 t10 s0b m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_10 t10 s0 m1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_11 t11 s0 m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_11 t11 s0b m1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_12 t12 s0b m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_12 t12 s0 m1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_13 t13 s0 m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_13 t13 s0b m1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_14 t14 s0b m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_14 t14 s0 m1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn0_15 t15 s0 m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp0_15 t15 s0b m1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtn1_0 m1_0 s1b m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_0 m1_0 s1 m2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_1 m1_1 s1 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_1 m1_1 s1b m2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_2 m1_2 s1b m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_2 m1_2 s1 m2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_3 m1_3 s1 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_3 m1_3 s1b m2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_4 m1_4 s1b m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_4 m1_4 s1 m2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_5 m1_5 s1 m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_5 m1_5 s1b m2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_6 m1_6 s1b m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_6 m1_6 s1 m2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1_7 m1_7 s1 m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp1_7 m1_7 s1b m2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtn2_0 m2_0 s2b m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp2_0 m2_0 s2 m3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2_1 m2_1 s2 m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp2_1 m2_1 s2b m3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2_2 m2_2 s2b m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp2_2 m2_2 s2 m3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2_3 m2_3 s2 m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp2_3 m2_3 s2b m3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtn3_0 m3_0 s3b FB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp3_0 m3_0 s3 FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn3_1 m3_1 s3 FB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtp3_1 m3_1 s3b FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cw1 VC VSS 5f
cw2 FB VSS 10f
cw3 t15 VSS 5f
cw4 s0 VSS 8f
cw5 s0b VSS 8f
.ends kusmo_slope
