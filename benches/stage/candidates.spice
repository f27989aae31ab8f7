* ============================================================================
* candidates.spice    rival ring stages and their tail bias diodes
* ============================================================================

* Every candidate has the port list of circuits/ring_stage.spice, so the bench
* wires each one the same way. The chosen stage is ring_stage itself, read
* from circuits/ with swing_bias.

* ----------------------------------------------------------------------------
* A: diode-clamped PMOS loads (ring_stage of commit 0cb16d8)
* ----------------------------------------------------------------------------
.subckt stage_a inp inn outp outn tail ictl vbl vdd vss
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=4  l=2 m=9 mult=9 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMD1 outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMD2 outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
.ends stage_a

* ----------------------------------------------------------------------------
* B: PMOS pair under a PMOS tail, NMOS diode and cross-coupled clamps
* ----------------------------------------------------------------------------
* The tail gets the top of the rail. The clamps set the output common mode
* near one NMOS threshold, and the pair stacks its own Vgs above that.
.subckt stage_b inp inn outp outn tail ictl vbl vdd vss
XM1  outn inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2  outp inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT  tail ictl vdd  vdd sky130_fd_pr__pfet_01v8     w=4  l=2 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 outn outn vss  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX1 outn outp vss  vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 outp outp vss  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2 outp outn vss  vss sky130_fd_pr__nfet_01v8_lvt w=5  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends stage_b

* ----------------------------------------------------------------------------
* Tail bias diodes
* ----------------------------------------------------------------------------
* Each is a copy of its stage's tail, so a tail at balance carries the
* current fed into ictl.
.subckt stage_a_bias ictl vdd vss
XMB  ictl ictl vss  vss sky130_fd_pr__nfet_01v8     w=4  l=2 m=9 mult=9 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends stage_a_bias

.subckt stage_b_bias ictl vdd vss
XMB  ictl ictl vdd  vdd sky130_fd_pr__pfet_01v8     w=4  l=2 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends stage_b_bias

.subckt ring_stage_bias ictl vdd vss
XMB  ictl ictl vss  vss sky130_fd_pr__nfet_01v8     w=2  l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ring_stage_bias
