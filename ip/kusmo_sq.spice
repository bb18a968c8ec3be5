* kusmo_sq squarer

* I_P unit, a 4x4 stack of the 10/2 pfet
* Each level is one four-finger device, electrically four units in parallel.
* Every copy of VBP is this stack, or its width scaled, so the copies keep
* their ratios. A lone 10/2 unit beside a stacked diode carries about 10 % less.
.subckt kusmo_sq_ip D G S B w=10
xa D G a1 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_sq_ip

* follower mirror unit, a 4x4 stack of the 7/0.5 pfet
.subckt kusmo_sq_fm D G S B
xa D G a1 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xd a3 G S B sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
.ends kusmo_sq_fm

* VBD unit, a 4x4 stack of the 2 um low-threshold nfet, source on VSS
.subckt kusmo_sq_vbd D G S w=10
xa D G a1 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S S sky130_fd_pr__nfet_01v8_lvt w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_sq_vbd

.subckt kusmo_sq VDD VSS VBP IQ VBD

* regulated follower, loop closed here
xrf VDD VSS VBP P X X kusmo_rf

* VBD current, ten mirror units of I_D/10 and a fifth of I_P
* The I_P part makes the VBD current fall with temperature as the slope string
* needs (x0.92 from 27 C to 125 C at typical). The fifth is five I_P stacks in
* series, because narrow copies fall in other model bins and do not scale.
xmvpa VM P VDD VDD kusmo_sq_fm
xmvpb VM P VDD VDD kusmo_sq_fm
xmvpc VM P VDD VDD kusmo_sq_fm
xmvpd VM P VDD VDD kusmo_sq_fm
xmvpe VM P VDD VDD kusmo_sq_fm
xmvpf VM P VDD VDD kusmo_sq_fm
xmvpg VM P VDD VDD kusmo_sq_fm
xmvph VM P VDD VDD kusmo_sq_fm
xmvpi VM P VDD VDD kusmo_sq_fm
xmvpj VM P VDD VDD kusmo_sq_fm
xmvka VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkb VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkc VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkd VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvke VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkf VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkg VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkh VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvki VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvkj VBD P VM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvqa VQ1 VBP VDD VDD kusmo_sq_ip
xmvqb VQ2 VBP VQ1 VDD kusmo_sq_ip
xmvqc VQ3 VBP VQ2 VDD kusmo_sq_ip
xmvqd VQ4 VBP VQ3 VDD kusmo_sq_ip
xmvqe VQ VBP VQ4 VDD kusmo_sq_ip
xmvqk VBD VBP VQ VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvn VBD VBD VSS kusmo_sq_vbd w=10

* form the divisor I_F
* The weights (12.05/10 of I_P and 14 mirror units of I_D/10) were fitted in
* simulation for the flattest I_F from -40 C to 125 C. A larger I_P weight
* raises the untrimmed output's rise from 27 C to 125 C, and so the slope code,
* but it takes away the squarer's share of the curvature correction (at 14.2/10
* the box after the best line grew from 0.71 mV to 1.38 mV at tt).
* Every I_P copy has the low-threshold cascode from VBP, so I_F holds over the
* supply. The cascodes are 10/1, because at 3/8 they left the copies 0.10 V to
* 0.12 V at ss and 125 C, and I_Q and I_F then changed their temperature law
* with the corner.
xmfp FP VBP VDD VDD kusmo_sq_ip w=12.05
xmfpk D1 VBP FP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfda FM P VDD VDD kusmo_sq_fm
xmfdb FM P VDD VDD kusmo_sq_fm
xmfdc FM P VDD VDD kusmo_sq_fm
xmfdd FM P VDD VDD kusmo_sq_fm
xmfde FM P VDD VDD kusmo_sq_fm
xmfdf FM P VDD VDD kusmo_sq_fm
xmfdg FM P VDD VDD kusmo_sq_fm
xmfdh FM P VDD VDD kusmo_sq_fm
xmfdi FM P VDD VDD kusmo_sq_fm
xmfdj FM P VDD VDD kusmo_sq_fm
xmfdk FM P VDD VDD kusmo_sq_fm
xmfdl FM P VDD VDD kusmo_sq_fm
xmfdm FM P VDD VDD kusmo_sq_fm
xmfdn FM P VDD VDD kusmo_sq_fm
xmfka D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkb D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkc D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkd D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfke D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkf D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkg D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkh D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfki D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkj D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkk D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkl D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkm D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfkn D1 P FM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed the numerator, cascoded as above
xmp1 C1 VBP VDD VDD kusmo_sq_ip
xmp1k G1 VBP C1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 C2 VBP VDD VDD kusmo_sq_ip
xmp2k G2 VBP C2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* grounded devices, I_Q = (15/8) / (18/39) I_P^2 / I_F = 4.06 I_P^2 / I_F
* Each unit has four fingers of the 10 um device, which quarters the loop's
* threshold mismatch at the same density ratios. A2 has 15
* units against the 12 of the plain ratio, because its drain is now held low
* by the cascode and no longer gains current from drain-induced barrier lowering.
xma1a G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1b G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1c G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1d G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1e G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1f G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1g G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma1h G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2a Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2b Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2c Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2d Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2e Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2f Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2g Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2h Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2i Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2j Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2k Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2l Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2m Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2n Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xma2o Q G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* cascode on the output, gated from D1
* Without it the drain of A2 follows the core's IQ diode, and I_Q rose 3 % over
* the supply. Wide units leave A2 at least 70 mV of margin at ff, 125 C.
xmqa IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqc IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqd IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqe IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqf IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqg IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqh IQ D1 Q VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* raised devices, low density so that S sits 15 mV to 50 mV above VSS
xmb1aa D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ab D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ac D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ad D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ae D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1af D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ag D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ah D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ai D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1aj D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ak D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1al D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1am D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1an D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ao D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ap D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1aq D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ar D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1as D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1at D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1au D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1av D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1aw D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ax D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ay D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1az D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1ba D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bb D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bc D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bd D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1be D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bf D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bg D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bh D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bi D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bj D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bk D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bl D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb1bm D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2a G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2b G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2c G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2d G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2e G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2f G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2g G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2h G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2i G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2j G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2k G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2l G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2m G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2n G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2o G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2p G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2q G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmb2r G2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* hold S, in triode
xmr S D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, estimated
cw4 S VSS 10f
cw5 D1 VSS 5f
cw6 G1 VSS 5f
cw7 G2 VSS 5f
.ends kusmo_sq
