* ============================================================================
* slicer.spice    StrongARM comparator with NAND SR output latch
* ============================================================================

.subckt slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* input pair
XMinl  xl    inp   tail  vss  sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 4.4 mV pair sigma, 5.5 to 16 fF input
XMinr  xr    inn   tail  vss  sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ matched to XMinl
XMtail tail  clk   vss   vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ fast start of integration at ss

* regenerative pair
XMnl   outl  outr  xl    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ regeneration gm; 0.4 of its offset reaches the input
XMnr   outr  outl  xr    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XMnl
XMpl   outl  outr  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pulls the high side back up, small for speed
XMpr   outr  outl  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMpl

* precharge
XMrol  outl  clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.42 left a 0.1 V memory at ss
XMror  outr  clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMrol
XMrxl  xl    clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   $ also recharges the tail
XMrxr  xr    clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78   ps=1.78   $ matched to XMrxl

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Two inverters isolate outl and outr from the latch. Driven directly, the
* NAND on the losing side moved with its held state while that output dipped,
* and the Miller charge gave 4 mV (tt) to 8 mV (ff) of hysteresis toward the
* last bit. The first inverter is skewed high so it trips early on the falling
* winner but stays below 0.2 V on the loser, which dips to about 1.0 V.
XMi1pl bl    outl  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ early trip
XMi1nl bl    outl  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ resets bl in precharge only
XMi2pl sl    bl    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge edge, not timed
XMi2nl sl    bl    vss   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the latch set edge
XMi1pr br    outr  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ mirror of XMi1pl
XMi1nr br    outr  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ mirror of XMi1nl
XMi2pr sr    br    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of XMi2pl
XMi2nr sr    br    vss   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ mirror of XMi2nl

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------
XMqp1  q     sl    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ set edge into 8 fF of vote and wire
XMqp2  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ hold only
XMqn1  q     qb    sq    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ second output edge, swept at ss
XMqn2  sq    sl    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same width as XMqn1
XMbp1  qb    sr    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror of XMqp1
XMbp2  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of XMqp2
XMbn1  qb    q     sb    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of XMqn1
XMbn2  sb    sr    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror of XMqn2

* wire loads
Cw_outl outl vss 1f $ wire estimate
Cw_outr outr vss 1f $ wire estimate
Cw_sl   sl   vss 1f $ wire estimate
Cw_sr   sr   vss 1f $ wire estimate
Cw_q    q    vss 3f $ wire estimate
Cw_qb   qb   vss 3f $ wire estimate

.ends slicer
