* ============================================================================
* ring.spice    four-stage differential ring, tail-injected
* ============================================================================

* ----------------------------------------------------------------------------
* Injected delay cell
* ----------------------------------------------------------------------------
* The two injected stages keep four of the six half units of a plain tail.
* pulse_gen adds the other two to each on average (see there). Everything else
* is a copy of ring_stage.
.subckt ring_stage_injected inp inn outp outn tail ictl vbl vdd vss
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ copy of ring_stage
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=2 l=2    m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ four half units
XML1 outn vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XML2 outp vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends ring_stage_injected

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage k drives p_k and p_k+4. The wrap from stage 3 to stage 0 is crossed
* (p7 to the positive input) to give the inversion. injp is the tail of stage 3
* and injn the tail of stage 1. Of the antiphase pairs this one puts the
* centre clock nearest mid-eye (0.16 UI after the crossing with stages 0 and 2
* on the first ring).
.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd vss
X0   p7 p3 p0 p4 tail0 ictl vbl vdd vss ring_stage
X1   p0 p4 p1 p5 injn ictl vbl vdd vss ring_stage_injected
X2   p1 p5 p2 p6 tail2 ictl vbl vdd vss ring_stage
X3   p2 p6 p3 p7 injp ictl vbl vdd vss ring_stage_injected

* start-up
* While rstb is low p0 is pulled towards vdd against stage 0. The imbalance is
* small, yet the lane bench saw the ring start within 2.04, 1.92 and 1.31 ns
* of release at tt, ss and ff on the extracted block (lane bench of commit
* 437d3f2; 0.94, 1.18 and 0.69 ns for the diode-loaded ring before it).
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
