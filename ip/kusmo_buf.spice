* kusmo_buf output buffer
* Two-stage PMOS-input Miller amplifier, closed as a follower by the top level.
* The pair takes its area from width at l=0.5 for headroom, and the load runs
* in strong inversion at l=16 so its share of the offset stays small.
* The stage-2 device is the load's own unit, one per unit of current, so NB
* sits at NA's voltage and the systematic offset stays below 0.1 mV.
* The output pole gm6/CL is low, so the nulling zero is placed near it.
.subckt kusmo_buf VDD VSS VBP INP INN OUT

* tail, two copies of the 1 uA PMOS unit
xmt1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, twelve w=50 l=0.5 units a side, bodies at their sources;
* L stays at 0.5 um for headroom and the area comes from width
xm1a NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1b NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1c NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1d NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1e NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1f NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1g NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1h NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1i NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1j NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1k NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1l NA INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2a NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2b NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2c NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2d NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2e NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2f NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2g NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2h NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2i NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2j NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2k NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2l NB INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* nmos mirror load, long channel in strong inversion
xm3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, two units each side; the nmos units are the load's unit
xm6a OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7a OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7b OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller compensation with nulling resistor, six 30 um MIM units
xrz NB NZ VSS sky130_fd_pr__res_high_po w=0.35 l=165
xcca NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccd NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcce NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccf NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimates
cw1 TAIL VSS 5f
cw2 NA VSS 5f
cw3 NB VSS 5f
cw4 OUT VSS 10f
.ends kusmo_buf
