* kusmo_core curvature-corrected core

* kusmo_vtx threshold extractor
.subckt kusmo_vtx VDD VSS VBP VBN IQ VE TOP AD

* I_b source, 2.6 I_P
* A 4x4 stack of 26/2 units against the stacked VBP diode. The first 24.5/2
* stack beside a single-unit diode carried about 2.55 I_P, the ratio that the
* curvature was set with.
* I_a : I_b sits below the 4 : 9 of a balanced extractor, so V_E keeps a small
* overdrive term. It grows with the bias current, against the drift of V_GS,w,
* and so takes part of the sheet-resistance corner out of the slope code.
* I_a carries a share of I_Q, so it rises faster with temperature than I_b and
* takes most of the convex bow out of V_E.
xmpba TOP VBP SB1 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbb TOP VBP SB1 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbc TOP VBP SB1 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbd TOP VBP SB1 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbe SB1 VBP SB2 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbf SB1 VBP SB2 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbg SB1 VBP SB2 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbh SB1 VBP SB2 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbi SB2 VBP SB3 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbj SB2 VBP SB3 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbk SB2 VBP SB3 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbl SB2 VBP SB3 VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbm SB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbn SB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbo SB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmpbp SB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58

* b device, nine units' W/L as two in series of 18 in parallel
* Four times the area of nine single units, because the b and a devices set
* about 1.35 mV of the output's mismatch. The unit stays 1/8, so V_T and its
* drift are those of the balanced extractor.

* upper b device, source at MID
xmbuaa TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuab TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuac TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuad TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuae TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuaf TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuag TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuah TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuai TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuaj TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuak TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbual TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuam TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuan TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuao TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuap TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuaq TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuar TOP TOP BU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuba BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubb BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubc BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubd BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbube BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubf BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubg BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubh BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubi BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubj BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubk BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubl BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubm BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubn BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubo BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubp BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubq BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbubr BU TOP MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower b device
xmblaa MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblab MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblac MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblad MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblae MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblaf MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblag MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblah MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblai MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblaj MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblak MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblal MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblam MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblan MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblao MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblap MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblaq MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblar MID MID BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblba BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbb BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbc BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbd BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbe BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbf BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbg BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbh BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbi BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbj BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbk BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbl BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbm BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbn BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbo BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbp BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbq BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblbr BL MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode of the a device, two 40/1 units
* Its drain on VDD moved V_GS,a by 0.8 mV over the supply range through DIBL.
* The cascode is wide, so AD sits high enough to bias the cascode of w too.
* One unit left the a stack 46 mV of margin at ss, 125 C, 1.62 V.
xmak VDD TOP AD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmal VDD TOP AD VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* a device, follower from the top of the stack
* A 4x4 stack of the unit keeps W/L at one unit with sixteen times its area,
* because V_GS,a reaches V_1 three times over.
xmaaa AD TOP SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaab AD TOP SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaac AD TOP SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaad AD TOP SF1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaba SF1 TOP SF2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabb SF1 TOP SF2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabc SF1 TOP SF2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabd SF1 TOP SF2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaca SF2 TOP SF3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacb SF2 TOP SF3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacc SF2 TOP SF3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacd SF2 TOP SF3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmada SF3 TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadb SF3 TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadc SF3 TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadd SF3 TOP VE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each bias device below is a 4x4 stack of its unit, sixteen times the area at
* the same W/L, because V_1 moves by about 2.3 mV for 1 % of I_a. The units keep
* the length of their diodes, so each ratio holds over temperature.

* half I_Q onto an nfet diode
* The I_Q units are twice the width and length of the first 5/2 units, as are
* the I_Q diode and its copy in the ADA, so every copy of I_Q has four times
* the area and keeps its diode's length. The ADA's copy units are 10.1 wide,
* which sets V_C's chord at the nominal slope code.
xmqpa QN IQ SP1 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpb QN IQ SP1 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpc QN IQ SP1 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpd QN IQ SP1 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpe SP1 IQ SP2 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpf SP1 IQ SP2 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpg SP1 IQ SP2 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqph SP1 IQ SP2 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpi SP2 IQ SP3 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpj SP2 IQ SP3 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpk SP2 IQ SP3 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpl SP2 IQ SP3 VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpm SP3 IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpn SP3 IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpo SP3 IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpp SP3 IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqna QN QN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnb QN QN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnc QN QN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnd QN QN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqne SN1 QN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnf SN1 QN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqng SN1 QN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnh SN1 QN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqni SN2 QN SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnj SN2 QN SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnk SN2 QN SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnl SN2 QN SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnm SN3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnn SN3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqno SN3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqnp SN3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* I_a sink, 0.15 I_P plus 0.47 I_Q
* With the stacked bias diodes I_Q rises less steeply against I_P, and an I_a
* of 0.3 I_P plus 0.39 I_Q left a box of 1.48 mV at tt. The larger I_Q share
* takes that bow out of V_E again.
xmnaa VE VBN SA1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnab VE VBN SA1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnac VE VBN SA1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnad VE VBN SA1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnae SA1 VBN SA2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnaf SA1 VBN SA2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnag SA1 VBN SA2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnah SA1 VBN SA2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnai SA2 VBN SA3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnaj SA2 VBN SA3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnak SA2 VBN SA3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnal SA2 VBN SA3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnam SA3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnan SA3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnao SA3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnap SA3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqaa VE QN SQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqab VE QN SQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqac VE QN SQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqad VE QN SQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqae SQ1 QN SQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqaf SQ1 QN SQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqag SQ1 QN SQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqah SQ1 QN SQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqai SQ2 QN SQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqaj SQ2 QN SQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqak SQ2 QN SQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqal SQ2 QN SQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqam SQ3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqan SQ3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqao SQ3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
xmqap SQ3 QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 ad=2.726 as=2.726 pd=19.38 ps=19.38
.ends kusmo_vtx

* kusmo_wip weak-inversion device
.subckt kusmo_wip VDD VSS VBP VE VG V1

* device w, W/L = 800, about five e-folds below its specific current
* Its 160 diffusions leak 17 nA at 125 C (1.6 % of I_w), which the I_w mirror
* copies into V1. The curvature settings rely on that upturn, so keep the
* junction area and perimeter of every unit as they are.
xmwaa DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwab DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwac DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwad DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwae DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwaf DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwag DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwah DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwai DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwaj DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwak DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwal DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwam DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwan DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwao DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwap DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwaq DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwar DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwas DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwat DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwba DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbb DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbc DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbd DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbe DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbf DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbg DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbh DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbi DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbj DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbk DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbl DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbm DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbn DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbo DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbp DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbq DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbr DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbs DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwbt DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwca DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcb DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcc DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcd DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwce DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcf DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcg DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwch DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwci DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcj DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwck DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcl DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcm DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcn DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwco DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcp DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcq DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcr DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwcs DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwct DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwda DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdb DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdc DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdd DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwde DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdf DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdg DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdh DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdi DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdj DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdk DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdl DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdm DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdn DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdo DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdp DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdq DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdr DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwds DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwdt DC VE VK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode of w, gate on the a device's cascode
* AD is two V_GS below the extractor's top node, low enough to keep this
* cascode saturated at 1.62 V. A gate on V_C closed a second loop around the ADA.
xmc DW VG DC VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R_K of three units sets I_w = (V_E - V_GS,w) / R_K
xrka VK KM1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrkb KM1 KM2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrkc KM2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* I_w mirror
* Every device is a 2x2 stack of w=40 l=4 (32x the area of w=10 l=2) to avoid
* a copy error of I_w, because it reaches V1 through R_K' and I_a through
* the return at VE. Keep the area: with 4x4 stacks DW carried about 65 pF,
* which I_w slewed so slowly that VREF overshot to 0.68 V at power-up.
xmpwa DWS DW MPW_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpwb DWS DW MPW_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpwc MPW_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpwd MPW_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpva V1S DW MPV_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpvb V1S DW MPV_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpvc MPV_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpvd MPV_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpna NWS DW MPN_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpnb NWS DW MPN_M VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpnc MPN_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpnd MPN_M DW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide-swing cascodes of the I_w mirror, gates on VBP
* The copies' drains followed V1 and NW while the diode's sat at DW, so the
* copy ratio moved with the supply (1.0 mV at V1 over 1.62 V to 1.98 V).
* With the diode's own cascode every mirror device sits at the same drain
* voltage, about 0.5 V below VDD.
xmpwk DW VBP DWS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpvk V1 VBP V1S VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpnk NW VBP NWS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xmnwa NW NW MNW_M VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnwb NW NW MNW_M VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnwc MNW_M NW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnwd MNW_M NW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* return of I_w at VE, so the a device keeps I_a
xmnea VE NW MNE_M VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmneb VE NW MNE_M VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnec MNE_M NW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmned MNE_M NW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R_K' of four units, V_1 = V_E + (4/3) I_w R_K = (7/3) V_E - (4/3) V_GS,w
* The density of w follows the sheet resistance, so a larger share of V_GS,w
* spreads the corners' slope codes. The 4 : 3 ratio keeps them within four.
xrk2a V1 VM1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrk2b VM1 VM2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrk2c VM2 VM3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrk2d VM3 VE VSS sky130_fd_pr__res_high_po w=0.35 l=50
.ends kusmo_wip

* kusmo_ada asymmetric amplifier
.subckt kusmo_ada VDD VSS VBN IQ V1 FB VC VT

* input pair, W/L ratio 167, V1 side weakly inverted
* The FB side is a 4x4 stack for its offset, which reaches V_C in full. Its unit
* keeps the length of the V1 side, because the two must drift alike. A 2x2
* stack left the pair most of the ADA's 1.1 mV share of the output's sigma.
xmaaa DAC FB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmaab DAC FB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmaac DAC FB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmaad DAC FB NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmaba NS1 FB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmabb NS1 FB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmabc NS1 FB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmabd NS1 FB NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmaca NS2 FB NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmacb NS2 FB NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmacc NS2 FB NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmacd NS2 FB NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmada NS3 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmadb NS3 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmadc NS3 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmadd NS3 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
* drain cascodes of both sides, gates on the extractor's top node through CG
* Without them the supply reached the drains and moved the offset by 1.9 mV
* over 1.62 V to 1.98 V, and the wide side loaded the Miller node.
xmca DA CG DAC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcb OUTA CG OAC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate filter
* TOP carries about -23 dB of supply ripple at 1 MHz, which the OUTA-side
* cascode passed on to OAC and the compensation capacitor.
xrg VT CG VSS sky130_fd_pr__res_high_po w=0.35 l=60
xcg CG VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

xmbaa OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbab OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbac OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbad OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbae OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbaf OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbag OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbah OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbai OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbaj OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbak OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbal OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbam OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmban OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbao OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbap OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbaq OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbar OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbas OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbat OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbau OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbav OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbaw OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbax OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbay OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbba OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbb OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbc OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbd OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbe OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbf OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbg OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbh OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbi OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbj OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbk OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbl OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbm OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbn OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbo OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbp OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbq OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbr OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbs OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbt OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbu OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbv OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbw OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbbx OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbby OAC V1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, four 4x4 stacks of the VBN unit
* Each stack has the form of the VBN diode, because a single unit beside a
* stack of the same unit carries about 10 % less.
xmt1aa TAIL VBN T1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1ab TAIL VBN T1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1ac TAIL VBN T1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1ad TAIL VBN T1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1ba T1A VBN T1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1bb T1A VBN T1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1bc T1A VBN T1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1bd T1A VBN T1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1ca T1B VBN T1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1cb T1B VBN T1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1cc T1B VBN T1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1cd T1B VBN T1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1da T1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1db T1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1dc T1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1dd T1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2aa TAIL VBN T2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2ab TAIL VBN T2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2ac TAIL VBN T2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2ad TAIL VBN T2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2ba T2A VBN T2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2bb T2A VBN T2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2bc T2A VBN T2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2bd T2A VBN T2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2ca T2B VBN T2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2cb T2B VBN T2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2cc T2B VBN T2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2cd T2B VBN T2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2da T2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2db T2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2dc T2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2dd T2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3aa TAIL VBN T3A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3ab TAIL VBN T3A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3ac TAIL VBN T3A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3ad TAIL VBN T3A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3ba T3A VBN T3B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3bb T3A VBN T3B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3bc T3A VBN T3B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3bd T3A VBN T3B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3ca T3B VBN T3C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3cb T3B VBN T3C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3cc T3B VBN T3C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3cd T3B VBN T3C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3da T3C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3db T3C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3dc T3C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3dd T3C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4aa TAIL VBN T4A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4ab TAIL VBN T4A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4ac TAIL VBN T4A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4ad TAIL VBN T4A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4ba T4A VBN T4B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4bb T4A VBN T4B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4bc T4A VBN T4B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4bd T4A VBN T4B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4ca T4B VBN T4C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4cb T4B VBN T4C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4cc T4B VBN T4C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4cd T4B VBN T4C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4da T4C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4db T4C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4dc T4C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4dd T4C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, 2x2 stacks of low-threshold units
* Regular units sat 1.19 V below VDD at ss, -40 C, which left the DA-side
* cascode 1 mV and moved V_C with the supply below 1.86 V. Low-threshold units
* raise DA by about 0.5 V, so that cascode keeps 0.2 V and the FB side 0.44 V.
xmlaa DA DA LA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlab DA DA LA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlac LA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlad LA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlba OUTA DA LB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlbb OUTA DA LB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlbc LB DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlbd LB DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* I_Q into the V1 side, so the density ratio falls with temperature
* The narrow side carries half of the tail less this copy, so both are 2x2
* stacks to keep that difference accurate. The copy is 0.5 I_Q, which leaves
* the offset a larger PTAT part and narrows the corners' slope codes.
xmqda IQ IQ QD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmqdb IQ IQ QD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmqdc QD IQ VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmqdd QD IQ VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmqca OUTA IQ QC VDD sky130_fd_pr__pfet_01v8 w=10.1 l=4 ad=2.929 as=2.929 pd=20.78 ps=20.78
xmqcb OUTA IQ QC VDD sky130_fd_pr__pfet_01v8 w=10.1 l=4 ad=2.929 as=2.929 pd=20.78 ps=20.78
xmqcc QC IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10.1 l=4 ad=2.929 as=2.929 pd=20.78 ps=20.78
xmqcd QC IQ VDD VDD sky130_fd_pr__pfet_01v8 w=10.1 l=4 ad=2.929 as=2.929 pd=20.78 ps=20.78

* output stage, 2 uA sink plus the level string
* Low-threshold devices put OUTA about 0.5 V above DA. With regular ones the
* OUTA-side cascode sat in triode at 1.62 V below about 70 C, where the
* cascode compensation then acts as plain Miller compensation.
xmo1 VC OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo2 VC OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo3 VC OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sink, two 4x4 stacks of the VBN unit
xmk1aa VC VBN K1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1ab VC VBN K1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1ac VC VBN K1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1ad VC VBN K1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1ba K1A VBN K1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1bb K1A VBN K1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1bc K1A VBN K1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1bd K1A VBN K1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1ca K1B VBN K1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1cb K1B VBN K1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1cc K1B VBN K1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1cd K1B VBN K1C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1da K1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1db K1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1dc K1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk1dd K1C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2aa VC VBN K2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2ab VC VBN K2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2ac VC VBN K2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2ad VC VBN K2A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2ba K2A VBN K2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2bb K2A VBN K2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2bc K2A VBN K2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2bd K2A VBN K2B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2ca K2B VBN K2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2cb K2B VBN K2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2cc K2B VBN K2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2cd K2B VBN K2C VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2da K2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2db K2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2dc K2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk2dd K2C VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode compensation from V_C into the source of the OUTA-side cascode
* OUTA then follows VDD through the output devices' gate capacitance, so a
* supply edge no longer reaches V_C. A Miller capacitor on OUTA tied it to V_C
* and put every supply edge across their V_SG.
xcca OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xccb OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xccc OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xccd OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcce OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xccf OAC VC sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends kusmo_ada

.subckt kusmo_core VDD VSS VBP VBN IQ FB VC
xvtx VDD VSS VBP VBN IQ VE TOP VA kusmo_vtx
xwip VDD VSS VBP VE VA V1 kusmo_wip
xada VDD VSS VBN IQ V1 FB VC TOP kusmo_ada
.ends kusmo_core
