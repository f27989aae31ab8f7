* ============================================================================
* retimer.spice   1:2 retimer onto the rising edge of ck2
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt retimer_inv a y vdd vss
* minimum, p twice n for equal edges
XM1n   y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends retimer_inv

.subckt retimer_nor2 a b y vdd vss
* p stack doubled to keep the rise near the fall
XM1n1  y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1n2  y     b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p1  y     a     mid   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XM1p2  mid   b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
.ends retimer_nor2

* Hold buffer. The deserialiser clocks later than the retimer, so every
* output is held back by three long-channel stages (l = 0.5 um) and a
* minimum one that restores the edge.
.subckt retimer_hold a y vdd vss
XM1n   y1    a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p   y1    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM2n   y2    y1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM2p   y2    y1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM3n   y3    y2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM3p   y3    y2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM4n   y     y3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM4p   y     y3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends retimer_hold

* Transmission-gate master-slave flops on each edge of ck, driven straight
* from the pin to keep the sampling instant within two gate delays of ck.
* Every device is minimum. The feedback is gated, so nothing fights.
.subckt retimer_dff d ck q vdd vss
* local clock phases
XMc1n  ckn   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc1p  ckn   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMc2n  ckp   ckn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc2p  ckp   ckn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* master, open while ck is low
XMm1n  d     ckn   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm1p  d     ckp   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2n  m2    m1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2p  m2    m1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm3n  mf    m2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm3p  mf    m2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm4n  mf    ckp   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm4p  mf    ckn   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* slave, open while ck is high
XMs1n  m2    ckp   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs1p  m2    ckn   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2n  q     s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2p  q     s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs3n  sf    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs3p  sf    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs4n  sf    ckn   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs4p  sf    ckp   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends retimer_dff

.subckt retimer_dffn d ck q vdd vss
* local clock phases
XMc1n  ckn   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc1p  ckn   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMc2n  ckp   ckn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc2p  ckp   ckn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* master, open while ck is high
XMm1n  d     ckp   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm1p  d     ckn   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2n  m2    m1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2p  m2    m1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm3n  mf    m2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm3p  mf    m2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm4n  mf    ckn   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm4p  mf    ckp   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* slave, open while ck is low
XMs1n  m2    ckn   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs1p  m2    ckp   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2n  q     s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2p  q     s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs3n  sf    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs3p  sf    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs4n  sf    ckp   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs4p  sf    ckn   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends retimer_dffn

* ----------------------------------------------------------------------------
* Retimer
* ----------------------------------------------------------------------------

.subckt retimer d0 d1 x0e x0l x1e x1l ck r0 r1 rxe rxl vdd vss
Cw_ck ck vss 5f $ wire estimate

* even phase on the falling edge
Xf0 d0  ck h0  vdd vss retimer_dffn
Xfe x0e ck hxe vdd vss retimer_dffn
Xfl x0l ck hxl vdd vss retimer_dffn

* flag OR ahead of the rising edge
Xoe hxe x1e ne vdd vss retimer_nor2
Xie ne  oe vdd vss retimer_inv
Xol hxl x1l nl vdd vss retimer_nor2
Xil nl  ol vdd vss retimer_inv

* both phases on the rising edge
Xr0 h0  ck q0  vdd vss retimer_dff
Xr1 d1  ck q1  vdd vss retimer_dff
Xre oe  ck qe  vdd vss retimer_dff
Xrl ol  ck ql  vdd vss retimer_dff

* hold buffers
Xh0 q0 r0  vdd vss retimer_hold
Xh1 q1 r1  vdd vss retimer_hold
Xhe qe rxe vdd vss retimer_hold
Xhl ql rxl vdd vss retimer_hold

* routes to the deserialiser
Cw_r0  r0  vss 3f $ wire estimate
Cw_r1  r1  vss 3f $ wire estimate
Cw_rxe rxe vss 3f $ wire estimate
Cw_rxl rxl vss 3f $ wire estimate
.ends retimer
