* kusmo_buf output buffer: two-stage PMOS-input Miller amplifier
* The top level closes it as a unity-gain follower (OUT to INN) driving 10 pF.
* Every current is a copy of the 1 uA PMOS unit of kusmo_ptat (w=10 l=2, gate
* VBP): tail 2 units, output stage 4 units, about 5.6 uA at tt. INP drives the
* pair's output side (NB), INN the mirror's diode side (NA).
* The nulling resistor is res_high_po like R_P, and the stage-2 device runs
* near weak inversion, so Rz*gm6 stays about constant over the corners.
.subckt kusmo_buf VDD VSS VBP INP INN OUT

* tail, two copies of the 1 uA PMOS unit
xmt1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, short channel, bodies at their sources
xm1 NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos mirror load
xm3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, four units each side
xm6a OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6b OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6c OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6d OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7a OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7b OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7c OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7d OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller compensation with nulling resistor
xrz NB NZ VSS sky130_fd_pr__res_high_po w=0.35 l=20
xcc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire load estimates
cw1 TAIL VSS 5f
cw2 NA VSS 5f
cw3 NB VSS 5f
cw4 OUT VSS 10f
.ends kusmo_buf
