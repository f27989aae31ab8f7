* ============================================================================
* ring_stage.spice    ring delay cell, also the replica cell
* ============================================================================

* The loads are PMOS devices in triode whose gate vbl comes from swing_bias.
* A fully switched stage drops 0.38 to 0.77 V over the corners, and the ring
* swings about half of that because a stage does not settle within its delay,
* so the outputs stay within 0.45 V of vdd. The tail keeps 0.45 V or more over
* its saturation voltage at ss (453 mV, model bench), where the diode-clamped stage ran its tail in
* triode (design note 44).
.subckt ring_stage inp inn outp outn tail ictl vbl vdd vss

* input pair
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ switches on the ring swing
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=2 l=2    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ six half units, 1.5 times the DAC output

* loads, about 0.5 V of gate overdrive at tt, in triode over the ring swing
XML1 outn vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XML2 outp vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends ring_stage

