* ============================================================================
* edge_det.spice    limiter, replica pulse delay and CMOS phase pairs
* ============================================================================

.subckt edge_det inp inn en ictl vbl a ab b bb vdd vss

* limiting stages
* Each limiting stage is three ring stages in parallel on the ring's vbl: the
* same swing and levels as a ring stage, a third of its load resistance. A
* single ring stage does not settle within a bit (its time constant is about
* 0.36 UI at 625 MHz), so an edge after a long run left the pair later than
* one after a single bit: 0.19 UI of data-dependent delay at the converter
* output, against 0.04 UI now (PRBS7 decks, design note 47). Their pair takes
* the CTLE output (1.2 to 1.35 V) without a level shift, because the stage
* leaves the tail 0.4 V or more of margin there (model bench saturation margins).
XL1a inp inn l1p l1n tl1a ictl vbl vdd vss ring_stage
XL1b inp inn l1p l1n tl1b ictl vbl vdd vss ring_stage
XL1c inp inn l1p l1n tl1c ictl vbl vdd vss ring_stage
XL2a l1p l1n up  un  tl2a ictl vbl vdd vss ring_stage
XL2b l1p l1n up  un  tl2b ictl vbl vdd vss ring_stage
XL2c l1p l1n up  un  tl2c ictl vbl vdd vss ring_stage

* pulse delay
* Three stages of two ring stages in parallel make a pulse of about 0.45 UI in
* both modes, near 0.5 UI where the injection's component at the edge rate is
* largest, and their delay follows the ring's. Two single ring stages gave
* 0.5 UI but added 0.09 UI of data-dependent delay to the pulse's end (design
* note 47). Wide mode is a larger step in pulse_gen.
XD1a up  un  d1p d1n td1a ictl vbl vdd vss ring_stage
XD1b up  un  d1p d1n td1b ictl vbl vdd vss ring_stage
XD2a d1p d1n d2p d2n td2a ictl vbl vdd vss ring_stage
XD2b d1p d1n d2p d2n td2b ictl vbl vdd vss ring_stage
XD3a d2p d2n mp  mn  td3a ictl vbl vdd vss ring_stage
XD3b d2p d2n mp  mn  td3b ictl vbl vdd vss ring_stage

* ----------------------------------------------------------------------------
* CML to CMOS, undelayed, a = up
* ----------------------------------------------------------------------------
* Each converter drives both phases of its pair from mirror legs, so the
* pair needs no inverter and both edges follow the converter current.
XMUT ust ictl vss vss sky130_fd_pr__nfet_01v8        w=2    l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about four ring_dac diode units (op at tt); at six the outputs stopped 50 mV short of the rails and the enabled ring ran 0.8 % fast (design note 47)
XMUE us  en   ust vss sky130_fd_pr__nfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ enable, triode
XMU1 ua  up   us  vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fully switched by the ring swing
XMU2 ub  un   us  vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3 ua  ua   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load diodes
XMU4 ub  ub   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 a   ua   vdd vdd sky130_fd_pr__pfet_01v8        w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x legs
XMU6 uc  ub   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7 uc  uc   vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU8 a   uc   vss vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKuc uc  ictl vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leaker, about 1/10 unit: at 1/40 the idle ring ran 0.25 % fast at ss with the tails of five units (design note 47)
XMU9 ab  ub   vdd vdd sky130_fd_pr__pfet_01v8        w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMU10 ud ua   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU11 ud ud   vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU12 ab ud   vss vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKud ud  ictl vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leaker, about 1/10 unit: at 1/40 the idle ring ran 0.25 % fast at ss with the tails of five units (design note 47)

* ----------------------------------------------------------------------------
* CML to CMOS, delayed, b = mp (copy of the undelayed converter)
* ----------------------------------------------------------------------------
XMDT dst ictl vss vss sky130_fd_pr__nfet_01v8        w=2    l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMUT
XMDE ds  en   dst vss sky130_fd_pr__nfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 da  mp   ds  vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 db  mn   ds  vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 da  da   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 db  db   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 b   da   vdd vdd sky130_fd_pr__pfet_01v8        w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD8 dc  db   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD9 dc  dc   vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 b  dc   vss vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKdc dc  ictl vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leaker, about 1/10 unit: at 1/40 the idle ring ran 0.25 % fast at ss with the tails of five units (design note 47)
XMD11 bb db   vdd vdd sky130_fd_pr__pfet_01v8        w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD12 dd da   vdd vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 dd dd   vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 bb dd   vss vss sky130_fd_pr__nfet_01v8        w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKdd dd  ictl vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leaker, about 1/10 unit: at 1/40 the idle ring ran 0.25 % fast at ss with the tails of five units (design note 47)

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* With en low both converters lose their tails and the keepers hold a and b
* high and ab and bb low, so the pairs agree and pulse_gen keeps the step on
* injn, the idle tail.
XMK1 a   en   vdd vdd sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2 b   en   vdd vdd sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK3 ab  enb  vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 bb  enb  vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 enb en   vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6 enb en   vdd vdd sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The stages sit side by side in the block, so each output runs about 40 um
* to the next stage and its converter, at 0.1 fF/um with a margin of 1.5.
Cw_l1p  l1p  vss 6f $ wire estimate
Cw_l1n  l1n  vss 6f $ wire estimate
Cw_up   up   vss 6f $ wire estimate
Cw_un   un   vss 6f $ wire estimate
Cw_d1p  d1p  vss 6f $ wire estimate
Cw_d1n  d1n  vss 6f $ wire estimate
Cw_d2p  d2p  vss 6f $ wire estimate
Cw_d2n  d2n  vss 6f $ wire estimate
Cw_mp   mp   vss 6f $ wire estimate
Cw_mn   mn   vss 6f $ wire estimate
* the four pairs run about 40 um to pulse_gen, at 0.1 fF/um with a margin of 1.5
Cw_a    a    vss 6f   $ wire estimate
Cw_ab   ab   vss 6f   $ wire estimate
Cw_b    b    vss 6f   $ wire estimate
Cw_bb   bb   vss 6f   $ wire estimate
.ends edge_det
