* kusmo_filt level tap filter
.subckt kusmo_filt VSS VL VF FAST

* series resistor, seven 100 um units, about 0.7 Mohm
xrfa VL RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfb RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfc RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfd RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfe RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrff RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrfg RF6 VF VSS sky130_fd_pr__res_high_po w=0.35 l=100

* shunt capacitor, nine 30 um MIM units, about 16 pF
xcfa VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfc VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfd VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfe VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcff VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfg VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfh VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfi VF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass switch, on while the buffer's start-up timer runs
xmsw VL FAST VF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1 VF VSS 10f
.ends kusmo_filt
