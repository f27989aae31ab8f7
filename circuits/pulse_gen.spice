* ============================================================================
* pulse_gen.spice    steered tail-injection current for the ring
* ============================================================================

.subckt pulse_gen edge wide injp injn ibias vdd vss

* bias diode and sources
* Idle, injp and injn each sink 88 uA. The sources are kept narrow because
* drain capacitance on the ring tail nodes raises supply pushing at ss (2.07,
* 1.74 and 1.58 %/100 mV with 28, 14 and 7 um on injp).
XMB  ibias ibias vss vss sky130_fd_pr__nfet_01v8           w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 50 uA in, 12.5 uA per um
XMS1 s1    ibias vss vss sky130_fd_pr__nfet_01v8           w=3.5  l=0.5  ad=1.015 as=1.015 pd=7.58 ps=7.58  $ narrow step, 44 uA
XMS2 s2    ibias vss vss sky130_fd_pr__nfet_01v8           w=3.5  l=0.5  ad=1.015 as=1.015 pd=7.58 ps=7.58  $ wide extra step, 44 uA
XMP0 injp  ibias vss vss sky130_fd_pr__nfet_01v8           w=7    l=0.5  ad=2.03 as=2.03 pd=14.58 ps=14.58  $ fixed half of the split, 88 uA
XMPD injn  vss   vss vss sky130_fd_pr__nfet_01v8           w=7    l=0.5  ad=2.03 as=2.03 pd=14.58 ps=14.58  $ off dummy, matches the injp drain load

* steering switches
XMW1 injp  p1    s1  vss sky130_fd_pr__nfet_01v8           w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ triode at full gate drive
XMW2 injn  n1    s1  vss sky130_fd_pr__nfet_01v8           w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW3 injp  p2    s2  vss sky130_fd_pr__nfet_01v8           w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW4 injn  n2    s2  vss sky130_fd_pr__nfet_01v8           w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drive
* The narrow path goes through a NAND tied high so both paths have the same delay.
XMG1 n1    edge  m1  vss sky130_fd_pr__nfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2 m1    vdd   vss vss sky130_fd_pr__nfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3 n1    edge  vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4 n1    vdd   vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5 p1    n1    vss vss sky130_fd_pr__nfet_01v8           w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6 p1    n1    vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG7 n2    edge  m2  vss sky130_fd_pr__nfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG8 m2    wide  vss vss sky130_fd_pr__nfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG9 n2    edge  vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG10 n2   wide  vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG11 p2   n2    vss vss sky130_fd_pr__nfet_01v8           w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG12 p2   n2    vdd vdd sky130_fd_pr__pfet_01v8           w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Cw_injp injp vss 3f $ wire estimate
Cw_injn injn vss 3f $ wire estimate
.ends pulse_gen
