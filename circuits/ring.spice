* ============================================================================
* ring.spice    four-stage differential ring, tail-injected
* ============================================================================

* ----------------------------------------------------------------------------
* Injected delay cell
* ----------------------------------------------------------------------------
* The two injected stages carry the steered current of pulse_gen on their
* tail nodes, so their own tail is two thirds of a ring_stage tail. The two
* tails then average a ring_stage tail. Everything else is a
* copy of ring_stage, which stays the replica for edge_det and clkbuf.
.subckt ring_stage_injected inp inn outp outn tail ictl vdd vss
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29   $ copy of ring_stage
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 6 units; pulse_gen steers 6 more
XMD1 outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ring_stage_injected

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage k drives p_k and p_k+4. The wrap from stage 3 to stage 0 is crossed
* (p7 to the positive input) to give the inversion. injp is the tail of stage 3
* and injn the tail of stage 1. Of the antiphase pairs this one puts the
* centre clock nearest mid-eye (0.16 UI after the crossing with stages 0 and 2
* on the first ring).
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl rstb vdd vss
X0   p7 p3 p0 p4 tail0 ictl vdd vss ring_stage
X1   p0 p4 p1 p5 injn ictl vdd vss ring_stage_injected
X2   p1 p5 p2 p6 tail2 ictl vdd vss ring_stage
X3   p2 p6 p3 p7 injp ictl vdd vss ring_stage_injected

* start-up
* While rstb is low p0 is pulled towards vdd against stage 0. The imbalance is
* small, yet the lane bench saw the ring start within 0.94, 1.18 and 0.69 ns
* of release at tt, ss and ff on the extracted block (clean-clone run of
* commit 033e195; on the schematic ring 0.7 ns at tt and 1.1 ns at ss -40 C).
XMS0 p0 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum size, a small kick is enough

* start-up dummies, equal load on every phase
XMS1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS3 p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS4 p4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS5 p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS6 p6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off
XMS7 p7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ copy of XMS0, off

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
* The ring is drawn (layout/ilo.py); its wiring comes from the extracted
* layout, so this schematic carries no wire estimate.
.ends ring
