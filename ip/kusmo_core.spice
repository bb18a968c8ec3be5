* kusmo_core curvature-corrected core
.subckt kusmo_core VDD VSS VBP VBN IQ FB VC
xvtx VDD VSS VBP VBN IQ VE TOP kusmo_vtx
xwip VDD VSS VE TOP V1 kusmo_wip
xada VDD VSS VBN IQ V1 FB VC kusmo_ada
.ends kusmo_core
