* kusmo_buf output buffer

* I_P unit, a 4x4 stack of the 10/2 pfet
* Each level is one four-finger device, electrically four units in parallel.
* Every copy of VBP is this stack, or its width scaled, so the copies keep
* their ratios. A lone 10/2 unit beside a stacked diode carries about 10 % less.
.subckt kusmo_buf_ip D G S B w=10
xa D G a1 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_buf_ip

.subckt kusmo_buf VDD VSS VBP INP INN OUT FB FAST

* bias filter, 1 Mohm into 3.6 pF
* The PMOS gates take VBP through this filter, so they follow VDD above about
* 40 kHz wherever VBP itself lags. The resistor bodies sit on VDD, because on
* VSS their own capacitance would divide against the filter capacitor.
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
xmt1 TAIL VBF VDD VDD kusmo_buf_ip
xmt2 TAIL VBF VDD VDD kusmo_buf_ip

* input pair, twelve 50/0.5 units a side
xm1a NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1b NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1c NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1d NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1e NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1f NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1g NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1h NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1i NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1j NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1k NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1l NA INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2a NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2b NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2c NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2d NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2e NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2f NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2g NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2h NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2i NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2j NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2k NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2l NB INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror load, 1/16 units in strong inversion for a small offset share
xm3a NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output follower, drain on VDD, gate referred to VSS
* Low-threshold units in weak inversion keep NB low enough for the pair at
* ff_hot, and a 180 mV dip at the output turns them on about a hundredfold.
xmfa VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfb VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfc VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfe VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmff VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfg VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfh VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfi VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfj VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfk VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfl VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfm VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfn VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfo VDD NB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sink, five mirror units on NA
* The sink copies the pair's NA side, so it sets the follower's current at
* two and a half times the tail's half and pulls harder whenever the output
* stands high.
xm7a OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7c OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7d OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7e OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica output, two fifths of the follower and its sink
* Two sink units keep the replica's branch above 0.5 uA at ss and -40 C.
xmra VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrb VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrc VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrd VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmre VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrf VDD NB RPL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7ra RPL NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7rb RPL NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole at NB, six 30 um MIM units
* NB sees VDD through the followers' drain overlap, so this capacitor also sets
* the supply rejection above the loop's crossover.
xcna NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnc NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnd NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcne NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnf NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feedback network, FB closed to INN by the top level
* FB takes VREF through 8 Mohm below about 1.8 kHz and the replica through
* 11 pF above it. A charge kick at VREF reaches the loop only through the
* 88 us time constant, so the follower alone recovers it and the loop does
* not wind up. The dip's area still moves FB by that area over 88 us, about
* 0.25 mV after a 10 pF kick, which the loop then returns to VREF. The
* replica's small fixed load keeps the loop's margin the same from 1 pF to
* 20 pF.
xcfa RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfc RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfd RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfe RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcff RPL FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrf0 OUT RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf1 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf2 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf3 RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf4 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf5 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf6 RF6 RF7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf7 RF7 RF8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf8 RF8 RF9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf9 RF9 RF10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf10 RF10 RF11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf11 RF11 RF12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf12 RF12 RF13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf13 RF13 RF14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf14 RF14 RF15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf15 RF15 RF16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf16 RF16 RF17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf17 RF17 RF18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf18 RF18 RF19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf19 RF19 RF20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf20 RF20 RF21 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf21 RF21 RF22 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf22 RF22 RF23 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf23 RF23 RF24 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf24 RF24 RF25 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf25 RF25 RF26 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf26 RF26 RF27 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf27 RF27 RF28 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf28 RF28 RF29 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf29 RF29 RF30 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf30 RF30 RF31 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf31 RF31 RF32 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf32 RF32 RF33 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf33 RF33 RF34 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf34 RF34 RF35 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf35 RF35 RF36 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf36 RF36 RF37 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf37 RF37 RF38 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf38 RF38 RF39 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf39 RF39 RF40 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf40 RF40 RF41 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf41 RF41 RF42 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf42 RF42 RF43 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf43 RF43 RF44 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf44 RF44 RF45 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf45 RF45 RF46 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf46 RF46 RF47 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf47 RF47 RF48 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf48 RF48 RF49 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf49 RF49 RF50 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf50 RF50 RF51 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf51 RF51 RF52 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf52 RF52 RF53 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf53 RF53 RF54 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf54 RF54 RF55 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf55 RF55 RF56 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf56 RF56 RF57 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf57 RF57 RF58 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf58 RF58 RF59 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf59 RF59 RF60 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf60 RF60 RF61 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf61 RF61 RF62 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf62 RF62 RF63 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf63 RF63 RF64 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf64 RF64 RF65 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf65 RF65 RF66 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf66 RF66 RF67 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf67 RF67 RF68 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf68 RF68 RF69 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf69 RF69 RF70 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf70 RF70 RF71 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf71 RF71 RF72 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf72 RF72 RF73 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf73 RF73 RF74 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf74 RF74 RF75 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf75 RF75 RF76 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf76 RF76 RF77 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf77 RF77 RF78 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf78 RF78 RF79 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf79 RF79 FB VSS sky130_fd_pr__res_high_po w=0.35 l=100

* feedback bypass, on while FAST is high
* The start-up transient leaves VREF and the replica apart by a few mV, which
* the 88 us path would take some 400 us to remove. With FB tied to VREF until
* the timer runs out, the loop starts as a plain follower.
xmsw OUT FAST FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up timer, a small I_P copy charging a MIM capacitor
* A stack of five long units carries about I_P/200, so FAST falls some 40 us
* after the supply comes up at typical, once V_C and VREF have settled. The
* stack takes its gate from the filtered bias, because the start-up kick
* pulls VBP to VSS for about 2 us and would cut the time short.
xmta TM1 VBF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb TM2 VBF TM1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc TM3 VBF TM2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd TM4 VBF TM3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmte TMR VBF TM4 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct TMR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* FAST, high until the timer node crosses mid-rail
xmin FAST TMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip FAST TMR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw1 TAIL VSS 5f
cw2 NA VSS 5f
cw3 NB VSS 5f
cw4 OUT VSS 10f
cw5 RPL VSS 5f
cw6 FB VSS 5f
cw7 FAST VSS 5f
.ends kusmo_buf
