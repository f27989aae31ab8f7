* ============================================================================
* vote.spice      two-of-three vote and disagreement flags
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt vote_inv a y vdd vss
* minimum, p twice n for equal edges
XM1n   y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends vote_inv

* Inverting mirror majority. Two-high stacks stay at minimum width because
* the gate has 300 ps of slack and the slicer latch drives it.
.subckt vote_majb a b c yb vdd vss
XMn1   yb    a     na    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn2   na    b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn3   yb    c     nc    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn4   nc    a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn5   nc    b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMp1   yb    a     pa    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp2   pa    b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp3   yb    c     pc    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp4   pc    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp5   pc    b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends vote_majb

* exclusive OR as AOI22 on true and complement inputs, minimum like the
* majority gate
.subckt vote_xor a ab b bb y vdd vss
XMn1   y     a     na    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn2   na    b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn3   y     ab    nb    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMn4   nb    bb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMp1   pm    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp2   pm    b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp3   y     ab    pm    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMp4   y     bb    pm    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends vote_xor

* ----------------------------------------------------------------------------
* Vote
* ----------------------------------------------------------------------------

.subckt vote e0 c0 l0 e1 c1 l1 d0 d1 x0e x0l x1e x1l vdd vss

* phase 0
Xie0  e0  e0b vdd vss vote_inv
Xic0  c0  c0b vdd vss vote_inv
Xil0  l0  l0b vdd vss vote_inv
Xmaj0 e0 l0 c0 d0b vdd vss vote_majb
Xid0  d0b d0 vdd vss vote_inv
Xxe0  e0 e0b c0 c0b x0e vdd vss vote_xor
Xxl0  l0 l0b c0 c0b x0l vdd vss vote_xor

* phase 1
Xie1  e1  e1b vdd vss vote_inv
Xic1  c1  c1b vdd vss vote_inv
Xil1  l1  l1b vdd vss vote_inv
Xmaj1 e1 l1 c1 d1b vdd vss vote_majb
Xid1  d1b d1 vdd vss vote_inv
Xxe1  e1 e1b c1 c1b x1e vdd vss vote_xor
Xxl1  l1 l1b c1 c1b x1l vdd vss vote_xor

* routes to the retimer
Cw_d0   d0   vss 2f $ wire estimate
Cw_d1   d1   vss 2f $ wire estimate
Cw_x0e  x0e  vss 2f $ wire estimate
Cw_x0l  x0l  vss 2f $ wire estimate
Cw_x1e  x1e  vss 2f $ wire estimate
Cw_x1l  x1l  vss 2f $ wire estimate
.ends vote
