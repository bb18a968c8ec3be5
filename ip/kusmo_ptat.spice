* kusmo_ptat beta multiplier

* I_P unit, a 4x4 stack of the 10/2 pfet
* Each level is one four-finger device, electrically four units in parallel.
* Every copy of VBP is this stack, or its width scaled, so the copies keep
* their ratios. A lone 10/2 unit beside a stacked diode carries about 10 % less.
* Sixteen units quarter the copy error of one, 2.1 % at g_m/I_D of 16.
.subckt kusmo_ptat_ip D G S B w=10
xa D G a1 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xb a1 G a2 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xc a2 G a3 B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
xd a3 G S B sky130_fd_pr__pfet_01v8 w={4*w} l=2 nf=4 ad={1.16*w} as={1.16*w} pd={8*w+2.32} ps={8*w+2.32}
.ends kusmo_ptat_ip

* VBN unit, a 4x4 stack of the 10/2 low-threshold nfet
.subckt kusmo_ptat_vbn D G S B
xa D G a1 B sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xb a1 G a2 B sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xc a2 G a3 B sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xd a3 G S B sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
.ends kusmo_ptat_vbn

.subckt kusmo_ptat VDD VSS VBP VBN

* pmos mirror
* The copy is cascoded by a low-threshold device on VBP, so I_P no longer
* rises with the supply through its drain. The cascode is 10/1 and leaves the
* copy about 0.43 V at ss and 125 C. A 3/8 cascode left it 0.12 V there, because
* the low-threshold pfet moves 90 mV with the corner and the copy 10 mV, so the
* copy ratio and the untrimmed chord followed the transistor corner.
xmp1 VBP VBP VDD VDD kusmo_ptat_ip
xmp2 P2 VBP VDD VDD kusmo_ptat_ip
xmp2k VBN VBP P2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* weak-inversion pair, K = 8
* The diode and the eight units are 4x4 stacks of one unit, because a
* threshold error between them reaches I_P as dV / (U_T ln 8), 2.3 % for one
* 10/2 unit.
xmn1 VBN VBN VSS VSS kusmo_ptat_vbn
xmn2a CS VBN RS VSS kusmo_ptat_vbn
xmn2b CS VBN RS VSS kusmo_ptat_vbn
xmn2c CS VBN RS VSS kusmo_ptat_vbn
xmn2d CS VBN RS VSS kusmo_ptat_vbn
xmn2e CS VBN RS VSS kusmo_ptat_vbn
xmn2f CS VBN RS VSS kusmo_ptat_vbn
xmn2g CS VBN RS VSS kusmo_ptat_vbn
xmn2h CS VBN RS VSS kusmo_ptat_vbn

* cascode on the K = 8 device, so its drain no longer follows the supply
xmc VBP VCN CS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias, one regular-threshold diode at I_P
xmpc VCN VBP VDD VDD kusmo_ptat_ip
xmnc VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_P sets I_P = U_T ln8 / R_P
xrp RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76

* start-up kick, coupled from the supply ramp, off once VBN rises
xcs VDD SX sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xms2 SX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 VBP SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1 VBP VSS 5f
cw2 VBN VSS 5f
.ends kusmo_ptat
