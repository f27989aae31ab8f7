* ============================================================================
* edge_det.spice    XOR edge detector with a ring-replica pulse delay
* ============================================================================

.subckt edge_det inp inn en wide ictl edge vdd vss

* limiting stages
* Ring-stage replicas are used as the limiter so their output levels match the
* delay cell exactly and the two CML-to-CMOS converters see alike inputs.
XL1 inp inn l1p l1n tl1 ictl vdd vss ring_stage
XL2 l1p l1n up  un  tl2 ictl vdd vss ring_stage

* pulse delay, one ring cell, two in wide mode
* One cell is used in narrow mode, not two. A replica in a chain is slower
* than a cell in the ring, so two cells give pulses of 0.65 to 0.7 UI. Wide
* mode takes the second cell to double the pulse, not a larger step, so the
* idle split of the injected tails and the idle frequency stay those of
* narrow mode.
XD1 up  un  dp  dn  td1 ictl vdd vss ring_stage
XD2 dp  dn  d2p d2n td2 ictl vdd vss ring_stage

* CML to CMOS, undelayed
XMUT us  ictl vss vss sky130_fd_pr__nfet_01v8              w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a ring_dac diode unit, converter delay near 200 ps
XMU1 ua  up   us  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fully switched by the ring swing
XMU2 ub  un   us  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 ua  ua   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load diodes
XMU4 ub  ub   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5 uo  ua   vdd vdd sky130_fd_pr__pfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x pull-up for edge rate
XMU6 uc  ub   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7 uc  uc   vss vss sky130_fd_pr__nfet_01v8              w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU8 uo  uc   vss vss sky130_fd_pr__nfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2x pull-down
XMU9 ax  uo   vss vss sky130_fd_pr__nfet_01v8              w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverters
XMU10 ax uo   vdd vdd sky130_fd_pr__pfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU11 a  ax   vss vss sky130_fd_pr__nfet_01v8              w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU12 a  ax   vdd vdd sky130_fd_pr__pfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CML to CMOS, delayed (copy of the undelayed converter)
XMDT ds  ictl vss vss sky130_fd_pr__nfet_01v8              w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 da  dp   ds  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 db  dn   ds  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 da  da   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 db  db   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 do  da   vdd vdd sky130_fd_pr__pfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 dc  db   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 dc  dc   vss vss sky130_fd_pr__nfet_01v8              w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8 do  dc   vss vss sky130_fd_pr__nfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML to CMOS, twice delayed (copy of the undelayed converter)
XMET es  ictl vss vss sky130_fd_pr__nfet_01v8              w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XME1 ea  d2p  es  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2 eb  d2n  es  vss sky130_fd_pr__nfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME3 ea  ea   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME4 eb  eb   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME5 eo  ea   vdd vdd sky130_fd_pr__pfet_01v8              w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME6 ec  eb   vdd vdd sky130_fd_pr__pfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME7 ec  ec   vss vss sky130_fd_pr__nfet_01v8              w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XME8 eo  ec   vss vss sky130_fd_pr__nfet_01v8              w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay select, bx = not (do and not wide, or eo and wide)
* The AOI22 takes the place of the first inverter of the delayed path, with
* stacks doubled so it switches as fast as that inverter.
XMS1 wideb wide vss vss sky130_fd_pr__nfet_01v8            w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 wideb wide vdd vdd sky130_fd_pr__pfet_01v8            w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3 bx  do   n5  vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4 n5  wideb vss vss sky130_fd_pr__nfet_01v8             w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5 bx  eo   n6  vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS6 n6  wide vss vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS7 n7  do   vdd vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS8 n7  wideb vdd vdd sky130_fd_pr__pfet_01v8             w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS9 bx  eo   n7  vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS10 bx wide n7  vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD11 b  bx   vss vss sky130_fd_pr__nfet_01v8              w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD12 b  bx   vdd vdd sky130_fd_pr__pfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* XNOR as AOI22 of (a, bx) and (ax, b)
* Stacks are doubled in width so both output edges match a minimum inverter.
XMX1 xn  a    n1  vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX2 n1  bx   vss vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX3 xn  ax   n2  vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX4 n2  b    vss vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX5 n3  a    vdd vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMX6 n3  bx   vdd vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMX7 xn  ax   n3  vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMX8 xn  b    n3  vdd sky130_fd_pr__pfet_01v8              w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* enable gate, edge = NOR(xn, not en)
XMN1 enb en   vss vss sky130_fd_pr__nfet_01v8              w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 enb en   vdd vdd sky130_fd_pr__pfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 edge xn  vss vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the pulse_gen gates
XMN4 edge enb vss vss sky130_fd_pr__nfet_01v8              w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 edge xn  n4  vdd sky130_fd_pr__pfet_01v8              w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMN6 n4  enb  vdd vdd sky130_fd_pr__pfet_01v8              w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* wire loads
* The replicas sit in a row beside the data inputs, about 30 um of wire on
* each phase, and the edge net runs about 40 um to pulse_gen, at 0.1 fF/um
* with a margin of 1.5.
Cw_l1p  l1p  vss 4.5f $ wire estimate
Cw_l1n  l1n  vss 4.5f $ wire estimate
Cw_up   up   vss 4.5f $ wire estimate
Cw_un   un   vss 4.5f $ wire estimate
Cw_dp   dp   vss 4.5f $ wire estimate
Cw_dn   dn   vss 4.5f $ wire estimate
Cw_d2p  d2p  vss 4.5f $ wire estimate
Cw_d2n  d2n  vss 4.5f $ wire estimate
Cw_edge edge vss 6f   $ wire estimate
.ends edge_det
