* kusmo_filt level tap filter
.subckt kusmo_filt VDD VSS VBP VL VF

* series resistor, seven 100 um units, about 0.7 Mohm
xrfa VL RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfb RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfc RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfd RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfe RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrff RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfg RF6 VF VSS sky130_fd_pr__res_high_po w=0.35 l=100

* shunt capacitor, six 30 um MIM units, about 11 pF
xcfa VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfc VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfd VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfe VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcff VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass switch, on while the timer runs
xmsw VL FAST VF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer, a small I_P copy charging a MIM capacitor
* A stack of five long units carries about I_P/200, so the switch opens some
* 40 us after the supply comes up at typical, once V_C has settled.
xmta TM1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb TM2 VBP TM1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc TM3 VBP TM2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd TM4 VBP TM3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmte TMR VBP TM4 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct TMR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* switch drive, high until the timer node crosses mid-rail
xmin FAST TMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip FAST TMR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw1 VF VSS 10f
cw2 FAST VSS 5f
.ends kusmo_filt
