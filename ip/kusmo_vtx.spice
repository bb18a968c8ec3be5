* kusmo_vtx threshold extractor
.subckt kusmo_vtx VDD VSS VBP VBN IQ VE TOP

* I_b source, 2.2 I_P
* I_a : I_b is near 4 : 9 only at 27 C. I_a carries a share of I_Q, so it rises
* faster with temperature than I_b and takes most of the convex bow out of V_E.
xmpba TOP VBP SB VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmpbb TOP VBP SB VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmpbc SB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmpbd SB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58

* upper b device, nine units, source at MID
xmbua TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbub TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuc TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbud TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbue TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuf TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbug TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuh TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbui TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower b device, nine units
xmbla MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblb MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblc MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbld MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmble MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblf MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblg MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblh MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbli MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a device, follower from the top of the stack
* A 2x2 stack of the unit keeps W/L at one unit with four times its area,
* because V_GS,a reaches V_1 three times over.
xmaa VDD TOP SF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab VDD TOP SF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmac SF TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmad SF TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each bias device below is a 2x2 stack of its unit, four times the area at the
* same W/L, because V_1 moves by about 2.3 mV for 1 % of I_a.

* half I_Q onto an nfet diode
xmqpa QN IQ SP VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqpb QN IQ SP VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqpc SP IQ VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqpd SP IQ VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqna QN QN SN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqnb QN QN SN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqnc SN QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqnd SN QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* I_a sink, 0.3 I_P plus 0.4 I_Q
xmnaa VE VBN SA VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnab VE VBN SA VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnac SA VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnad SA VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqaa VE QN SQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqab VE QN SQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqac SQ QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqad SQ QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
cw1 TOP VSS 5f
cw2 VE VSS 10f
.ends kusmo_vtx
