* kusmo_vtx threshold extractor
.subckt kusmo_vtx VDD VSS VBP VBN VE TOP

* I_b source, 1.8 uA, I_a : I_b = 4 : 9
xmpb TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* upper b device, nine units, source at MID
xmbua TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbub TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbuc TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbud TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbue TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbuf TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbug TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbuh TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbui TOP TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower b device, nine units
xmbla MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblb MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblc MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbld MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmble MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblf MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblg MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmblh MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbli MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* a device, one unit, follower from the top of the stack
xma VDD TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* I_a sink, 0.8 uA
xmna VE VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimates
cw1 TOP VSS 5f
cw2 VE VSS 10f
.ends kusmo_vtx
