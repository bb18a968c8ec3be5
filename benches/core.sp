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

* current probes: unit copies on the bias lines, each into its own ammeter
vmd nd vdd 0
xcd nd xdut.vbd 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmq vdd nq 0
xcq iqc xdut.iq nq vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
rcq iqc 0 10k
vma vdd na 0
xca iac xdut.xcore.xada_da na vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
rca iac 0 10k
* I_a probes, copies of both sink stacks held at 0.4 V
vea ea 0 0.4
vmn ea nn 0
xcna nn xdut.vbn ncm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnb nn xdut.vbn ncm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnc ncm xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnd ncm xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
vmqa ea nqa 0
xcqaa nqa xdut.xcore.xvtx_qn nqm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcqab nqa xdut.xcore.xvtx_qn nqm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcqac nqm xdut.xcore.xvtx_qn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcqad nqm xdut.xcore.xvtx_qn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* QN branch probe, a copy of the half-I_Q stack into 0.5 V
vqn eq 0 0.5
vmqn vdd nqp 0
xcqpa eq xdut.iq nqpm vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcqpb eq xdut.iq nqpm vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcqpc nqpm xdut.iq nqp vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcqpd nqpm xdut.iq nqp vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmw vdd nw 0
xcwa iwc xdut.xcore.xwip_dw nwm vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcwb iwc xdut.xcore.xwip_dw nwm vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcwc nwm xdut.xcore.xwip_dw nw vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcwd nwm xdut.xcore.xwip_dw nw vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
rcw iwc 0 10k

* replicas of the core's leg devices
* The core is its extracted netlist, whose devices are numbered anew, so each
* leg is read from one unit of the netlist's size with its drain and source
* held at the voltages of a drawn unit, so that it carries the same current.
xrb rbd xdut.vbp rbs vdd sky130_fd_pr__pfet_01v8 w=24.5 l=2 ad=7.105 as=7.105 pd=49.58 ps=49.58
ebd rbd 0 xdut.xcore.top 0 1
ebs rbs 0 xdut.xcore.xvtx_sb1 0 1
xra rad xdut.xcore.top ras 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ead rad 0 xdut.xcore.va 0 1
eas ras 0 xdut.xcore.xvtx_sf 0 1
xrq rqd xdut.iq rqs vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
eqd rqd 0 xdut.xcore.xvtx_qn 0 1
eqs rqs 0 xdut.xcore.xvtx_sp1 0 1
xrpw rpw xdut.xcore.xwip_dw vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
epw rpw 0 xdut.xcore.xwip_mpw_m 0 1
xrpv rpv xdut.xcore.xwip_dw vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
epv rpv 0 xdut.xcore.xwip_mpv_m 0 1
xrpn rpn xdut.xcore.xwip_dw vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
epn rpn 0 xdut.xcore.xwip_mpn_m 0 1
xrin rid xdut.fb ris 0 sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1.2 ad=1.044 as=1.044 pd=7.78 ps=7.78
eid rid 0 xdut.xcore.xada_dac 0 1
eis ris 0 xdut.xcore.xada_ns 0 1
xrl rl xdut.xcore.xada_da vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
el rl 0 xdut.xcore.xada_lb 0 1
xrqc rqc xdut.iq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
eqc rqc 0 xdut.xcore.xada_qc 0 1
xrqd rqq xdut.iq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
eqq rqq 0 xdut.xcore.xada_qd 0 1
xro ro xdut.xcore.xada_outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
eo ro 0 xdut.vc 0 1
xrk rk xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ek rk 0 xdut.vc 0 1

.control
set num_threads=1

* every leg between the rails outside the squarer, with its unit count
save v(xdut.xcore.ve) v(xdut.xcore.xwip_vk) v(xdut.xcore.xwip_dc) v(xdut.vc) v(xdut.xcore.v1) v(vref)
save i(vmn) i(vmqa) i(vmd) i(vmq) i(vma) i(vmw) i(vmqn)
save @m.xdut.xptat.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xmpc.msky130_fd_pr__pfet_01v8[id]
save i(ebd) i(eas) i(eqd) i(epw) i(epv) i(epn) i(eid) i(el) i(eqc) i(eqq) i(eo) i(ek)
save @m.xdut.xslope.xmi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xslope.xmd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xmt1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbuf.xm1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf.xm2a.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[id]

op
let vgsw = v(xdut.xcore.ve) - v(xdut.xcore.xwip_vk)
let wvds = v(xdut.xcore.xwip_dc) - v(xdut.xcore.xwip_vk)
let i_a = i(vmn) + i(vmqa)
let i_d = i(vmd)
let i_q = i(vmq)
let i_ada = i(vma)
let i_w = i(vmw)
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
let v1 = v(xdut.xcore.v1)
wrdata core_sweep.dat v1 v(xdut.vc) v(vref)
wrdata core_branch.dat i(vmn)+i(vmqa) i(vmd) i(vmq) i(vma) i(vmw) i(vmqn)
let leg0 = 1 * abs(@m.xdut.xptat.xmp1.msky130_fd_pr__pfet_01v8[id])
let leg1 = 1 * abs(@m.xdut.xptat.xmp2.msky130_fd_pr__pfet_01v8[id])
let leg2 = 1 * abs(@m.xdut.xptat.xmpc.msky130_fd_pr__pfet_01v8[id])
let leg3 = 4 * abs(i(ebd))
let leg4 = 2 * abs(i(eas))
let leg5 = 4 * abs(i(eqd))
let leg6 = 2 * abs(i(epw))
let leg7 = 2 * abs(i(epv))
let leg8 = 2 * abs(i(epn))
let leg9 = 2 * abs(i(eid))
let leg10 = 2 * abs(i(el))
let leg11 = 2 * abs(i(eqc))
let leg12 = 2 * abs(i(eqq))
let leg13 = 3 * abs(i(eo))
let leg14 = 2 * abs(i(ek))
let leg15 = 1 * abs(@m.xdut.xslope.xmi.msky130_fd_pr__pfet_01v8[id])
let leg16 = 1 * abs(@m.xdut.xslope.xmd.msky130_fd_pr__nfet_01v8_lvt[id])
let leg17 = 2 * abs(@m.xdut.xbuf.xmt1.msky130_fd_pr__pfet_01v8[id])
let leg18 = 12 * abs(@m.xdut.xbuf.xm1a.msky130_fd_pr__pfet_01v8[id])
let leg19 = 12 * abs(@m.xdut.xbuf.xm2a.msky130_fd_pr__pfet_01v8[id])
let leg20 = 15 * abs(@m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[id])
let leg21 = 6 * abs(@m.xdut.xbuf.xmra.msky130_fd_pr__nfet_01v8_lvt[id])
* the level string takes what the ADA output and the slope string bring to VC beyond its sink
let leg_level = 3 * abs(i(eo)) - 2 * abs(i(ek)) + abs(@m.xdut.xslope.xmi.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xslope.xmd.msky130_fd_pr__nfet_01v8_lvt[id])
wrdata core_legs.dat leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 leg15 leg16 leg17 leg18 leg19 leg20 leg21 leg_level
.endc
.end
