core: weak-inversion device, curvature and branch currents inside the whole reference
.include ip/kusmo.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
rl5 hi l5 1k
rl4 0 l4 1k
rl3 0 l3 1k
rl2 0 l2 1k
rl1 0 l1 1k
rl0 0 l0 1k
rs3 hi s3 1k
rs2 0 s2 1k
rs1 0 s1 1k
rs0 0 s0 1k
xdut vdd 0 vref l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 kusmo
cload vref 0 10p

* steer the operating point away from the beta multiplier's zero state
.nodeset v(xdut.vbn)=0.45

* core replica on the core's own bias ports
* The core's inner nets have other names in its extracted netlist, so every
* inner figure is read from this replica of its leaves, which sees the same
* VBP, VBN and IQ. The replica amplifier follows its own output, which holds
* its input stage where the core's loop holds it (FB = V1 plus the offset).
.include benches/core_replica.spice
eiq riq 0 xdut.iq 0 1
xrvtx vdd 0 xdut.vbp xdut.vbn xdut.iq rve rtop rva core_replica_vtx
xrwip vdd 0 xdut.vbp rve rva rv1 core_replica_wip
xrada vdd 0 xdut.vbn riq rv1 rfb rfb rtop core_replica_ada

* current probes on the top-level nets, copies into their own ammeters
* The VBD probe is a copy of the stacked VBD diode, because a lone unit
* beside a stack carries about 10 % less.
vmd nd vdd 0
xcd nd xdut.vbd 0 kusmo_sq_vbd w=10
vmq vdd nq 0
xcq iqc xdut.iq nq vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
rcq iqc 0 10k

* QN branch probe, a copy of the half-I_Q stack into 0.5 V
vqn eq 0 0.5
vmqn vdd nqp 0
xcqpa eq xdut.iq nqpm vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcqpb eq xdut.iq nqpm vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcqpc nqpm xdut.iq nqp vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcqpd nqpm xdut.iq nqp vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sink, one of its two stacks with the drain held at V_C
xrk1a rk xdut.vbn rk1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk1b rk xdut.vbn rk1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk1c rk xdut.vbn rk1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk1d rk xdut.vbn rk1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk2a rk1 xdut.vbn rk2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk2b rk1 xdut.vbn rk2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk2c rk1 xdut.vbn rk2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk2d rk1 xdut.vbn rk2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk3a rk2 xdut.vbn rk3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk3b rk2 xdut.vbn rk3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk3c rk2 xdut.vbn rk3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk3d rk2 xdut.vbn rk3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk4a rk3 xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk4b rk3 xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk4c rk3 xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk4d rk3 xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ek rk 0 xdut.vc 0 1

.control
set num_threads=1

* every leg between the rails outside the squarer, with its unit count
save v(rve) v(xrwip.vk) v(xrwip.dc) v(rv1) v(xdut.vc) v(vref)
save i(vmd) i(vmq) i(vmqn) i(ek)
save @m.xrvtx.xmnam.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrvtx.xmqam.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrvtx.xmpbm.msky130_fd_pr__pfet_01v8[id] @m.xrvtx.xmaaa.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrvtx.xmqpm.msky130_fd_pr__pfet_01v8[id]
save @m.xrwip.xmpwc.msky130_fd_pr__pfet_01v8[id] @m.xrwip.xmpvc.msky130_fd_pr__pfet_01v8[id]
save @m.xrwip.xmpnc.msky130_fd_pr__pfet_01v8[id]
save @m.xrada.xmada.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrada.xmlac.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xrada.xmlbc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrada.xmqcc.msky130_fd_pr__pfet_01v8[id]
save @m.xrada.xmqdc.msky130_fd_pr__pfet_01v8[id]
save @r.xdut.xlevel.xru293.rbody[i]
save @m.xdut.xptat.xmp1.xd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xmp2.xd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xmpc.xd.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xslope.xmi.xd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xslope.xmd.xd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xmt1.xd.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbuf.xm1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf.xm2a.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[id]

op
let vgsw = v(rve) - v(xrwip.vk)
let wvds = v(xrwip.dc) - v(xrwip.vk)
let i_a = 4 * @m.xrvtx.xmnam.msky130_fd_pr__nfet_01v8_lvt[id] + 4 * @m.xrvtx.xmqam.msky130_fd_pr__nfet_01v8_lvt[id]
let i_d = i(vmd)
let i_q = i(vmq)
let i_ada = 2 * @m.xrada.xmlac.msky130_fd_pr__pfet_01v8_lvt[id]
let i_w = 2 * @m.xrwip.xmpwc.msky130_fd_pr__pfet_01v8[id]
let i_qn = i(vmqn)
let v_c = v(xdut.vc)
echo "vgsw_v = $&vgsw"
echo "w_vds_v = $&wvds"
echo "vc_v = $&v_c"
echo "ia_ua = $&i_a"
echo "id_ua = $&i_d"
echo "iq_ua = $&i_q"
echo "iada_ua = $&i_ada"
echo "iw_ua = $&i_w"
echo "iqn_ua = $&i_qn"
wrdata core_op.dat i_a i_d i_q i_ada i_w i_qn

dc temp -40 125 5
let v1 = v(rv1)
wrdata core_sweep.dat v1 v(xdut.vc) v(vref)
let i_a = 4 * @m.xrvtx.xmnam.msky130_fd_pr__nfet_01v8_lvt[id] + 4 * @m.xrvtx.xmqam.msky130_fd_pr__nfet_01v8_lvt[id]
let i_ada = 2 * @m.xrada.xmlac.msky130_fd_pr__pfet_01v8_lvt[id]
let i_w = 2 * @m.xrwip.xmpwc.msky130_fd_pr__pfet_01v8[id]
wrdata core_branch.dat i_a i(vmd) i(vmq) i_ada i_w i(vmqn)
let sink = 2 * abs(i(ek))
let slope_in = abs(@m.xdut.xslope.xmi.xd.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xslope.xmd.xd.msky130_fd_pr__nfet_01v8_lvt[id])
let leg_level = abs(@r.xdut.xlevel.xru293.rbody[i])
let leg0 = 1 * abs(@m.xdut.xptat.xmp1.xd.msky130_fd_pr__pfet_01v8[id])
let leg1 = 1 * abs(@m.xdut.xptat.xmp2.xd.msky130_fd_pr__pfet_01v8[id])
let leg2 = 1 * abs(@m.xdut.xptat.xmpc.xd.msky130_fd_pr__pfet_01v8[id])
let leg3 = 4 * abs(@m.xrvtx.xmpbm.msky130_fd_pr__pfet_01v8[id])
let leg4 = 4 * abs(@m.xrvtx.xmaaa.msky130_fd_pr__nfet_01v8_lvt[id])
let leg5 = 4 * abs(@m.xrvtx.xmqpm.msky130_fd_pr__pfet_01v8[id])
let leg6 = 2 * abs(@m.xrwip.xmpwc.msky130_fd_pr__pfet_01v8[id])
let leg7 = 2 * abs(@m.xrwip.xmpvc.msky130_fd_pr__pfet_01v8[id])
let leg8 = 2 * abs(@m.xrwip.xmpnc.msky130_fd_pr__pfet_01v8[id])
let leg9 = 4 * abs(@m.xrada.xmada.msky130_fd_pr__nfet_01v8_lvt[id])
let leg10 = 2 * abs(@m.xrada.xmlbc.msky130_fd_pr__pfet_01v8_lvt[id])
let leg11 = 2 * abs(@m.xrada.xmqcc.msky130_fd_pr__pfet_01v8[id])
let leg12 = 2 * abs(@m.xrada.xmqdc.msky130_fd_pr__pfet_01v8[id])
* the output devices carry the sink, the level string and what the slope string takes from VC
let leg13 = sink + leg_level - slope_in
let leg14 = sink
let leg15 = 1 * abs(@m.xdut.xslope.xmi.xd.msky130_fd_pr__pfet_01v8[id])
let leg16 = 1 * abs(@m.xdut.xslope.xmd.xd.msky130_fd_pr__nfet_01v8_lvt[id])
let leg17 = 2 * abs(@m.xdut.xbuf.xmt1.xd.msky130_fd_pr__pfet_01v8[id])
let leg18 = 12 * abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__pfet_01v8[id])
let leg19 = 12 * abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__pfet_01v8[id])
let leg20 = 15 * abs(@m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[id])
let leg21 = 6 * abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[id])
wrdata core_legs.dat leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg_level
.endc
.end
