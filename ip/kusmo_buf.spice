* kusmo_buf output buffer
.subckt kusmo_buf VDD VSS VBP INP INN OUT

* bias filter
* The buffer's PMOS sources take VBP through 1 Mohm with 3.6 pF to VDD, so their
* gates follow VDD above about 40 kHz wherever VBP itself lags. The resistors sit
* over the VDD well to keep their parasitic capacitance off VSS.
xrb0 VBP BF1 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb1 BF1 BF2 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb2 BF2 BF3 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb3 BF3 BF4 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb4 BF4 BF5 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb5 BF5 BF6 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb6 BF6 BF7 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb7 BF7 BF8 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb8 BF8 BF9 VDD sky130_fd_pr__res_high_po w=0.35 l=100
xrb9 BF9 VBF VDD sky130_fd_pr__res_high_po w=0.35 l=100
xcba VBF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbb VBF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail, two I_P units
xmt1 TAIL VBF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2 TAIL VBF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, twelve 50/0.5 units a side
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

* mirror load, long channel in strong inversion for a small offset share
xm3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate node pull-up, one I_P unit
* The series device xm9c is fully on while the pair's NA side conducts. When the
* output stands above INP with the pair's NA side off, as at power-up while VF
* is still low, it turns off and stops the start-up kick's VBP from driving G up.
xm9c GS PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm9 G VBF GS VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* limiter gate drive, half an NA copy
xm5a PD NA N5 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b N5 NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate node pull-down, the mirror's unit, so NB sits at NA
xm6 G NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output follower, drain on VDD
* Regular-threshold devices at l=1, because the low-threshold ones leak enough
* through their drain to cost 5 dB of supply rejection near 1 MHz.
xmfa VDD G OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfb VDD G OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfc VDD G OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd VDD G OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output pull-down, three mirror units
xm7a OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7b OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7c OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* Miller capacitor from NB to G, with about 200 kohm in series to move its zero
* into the left half plane.
xrz NB NZ VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcca NZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb NZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccc NZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccd NZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* G held to VSS, so that a kick at the output leaves MF's gate in place and
* VDD couples little into G
xcga G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgb G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgc G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimates
cw1 TAIL VSS 5f
cw2 NA VSS 5f
cw3 NB VSS 5f
cw4 OUT VSS 10f
cw5 G VSS 5f
cw6 PD VSS 5f
.ends kusmo_buf
