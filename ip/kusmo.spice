* kusmo reference top level
.subckt kusmo VDD VSS VREF LVL5 LVL4 LVL3 LVL2 LVL1 LVL0 SLP3 SLP2 SLP1 SLP0
xptat VDD VSS VBP VBN kusmo_ptat
xsq VDD VSS VBP IQ VBD kusmo_sq
xcore VDD VSS VBP VBN IQ FB VC kusmo_core
xslope VDD VSS VBP VBD VC FB SLP0 SLP1 SLP2 SLP3 kusmo_slope
xlevel VDD VSS VC VL LVL0 LVL1 LVL2 LVL3 LVL4 LVL5 kusmo_level
xfilt VSS VL VF FAST kusmo_filt
xbuf VDD VSS VBP VF BFB VREF BFB FAST kusmo_buf
.ends kusmo
