* kusmo_vtx threshold extractor
.subckt kusmo_vtx VDD VSS VBP VBN VE TOP

* I_b source, 1.8 uA, I_a : I_b = 4 : 9
xmpb TOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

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

* a device, one unit, follower from the top of the stack
xma VDD TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I_a sink, 0.8 uA
xmna VE VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimates
cw1 TOP VSS 5f
cw2 VE VSS 10f
.ends kusmo_vtx
