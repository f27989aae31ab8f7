* ============================================================================
* ring.spice    four-stage differential ring, tail-injected
* ============================================================================

* ----------------------------------------------------------------------------
* Delay cell
* ----------------------------------------------------------------------------
* The LVT PMOS diode sets the swing to about |Vgs| of the load at the tail
* current, so the swing does not follow vdd. The diode is wide to keep its
* overdrive small, which makes the frequency track the tail current closely.
* The cross-coupled pair is kept weaker than the diode (5/8) so the cell never
* latches at balance.
.subckt ring_stage inp inn outp outn tail ictl vdd vss
* input pair
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ fully steered by 0.2 V, well inside the 0.6 V swing
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ matches XM1

* tail, three times the ring_dac output diode
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ L=2 takes tail pushing from 1.0 to 0.25 %/100 mV

* loads
XMD1 outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for low overdrive, swing 0.6 V at 130 uA
XMX1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5/8 of diode, gain without latch
XMD2 outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMD1
XMX2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMX1
.ends ring_stage

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage k drives p_k and p_k+4. The wrap from stage 3 to stage 0 is crossed
* (p7 to the positive input) to give the inversion.
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl rstb vdd vss
X0   p7 p3 p0 p4 injp ictl vdd vss ring_stage
X1   p0 p4 p1 p5 tail1 ictl vdd vss ring_stage
X2   p1 p5 p2 p6 injn ictl vdd vss ring_stage
X3   p2 p6 p3 p7 tail3 ictl vdd vss ring_stage

* start-up
* While rstb is low p0 is pulled to vdd against stage 0, which holds every
* stage in a defined unbalanced state. A balanced ring would otherwise start
* only from solver error.
XMS0 p0 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ sources 300 uA, twice the largest tail

* start-up dummies, equal load on every phase
XMS1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS3 p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS4 p4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS5 p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS6 p6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS7 p7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off

* phase wiring
Cw_p0 p0 vss 4f $ wire estimate
Cw_p1 p1 vss 4f $ wire estimate
Cw_p2 p2 vss 4f $ wire estimate
Cw_p3 p3 vss 4f $ wire estimate
Cw_p4 p4 vss 4f $ wire estimate
Cw_p5 p5 vss 4f $ wire estimate
Cw_p6 p6 vss 4f $ wire estimate
Cw_p7 p7 vss 4f $ wire estimate
.ends ring
