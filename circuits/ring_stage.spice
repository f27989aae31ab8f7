* ============================================================================
* ring_stage.spice    ring delay cell, also the replica cell
* ============================================================================

* The loads are PMOS devices in triode whose gate vbl comes from swing_bias,
* so the swing at the plain tail current is held near 0.4 V at every corner
* and the output common mode sits about 0.2 V under vdd. That leaves the tail
* 0.5 V or more above its saturation voltage at ss, where the diode-clamped
* stage ran its tail in triode (design note 44).
.subckt ring_stage inp inn outp outn tail ictl vbl vdd vss

* input pair
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gm to switch fully on the 0.4 V swing
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=2 l=2    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ six half units, 1.5 times the DAC output

* loads, about 0.7 V of gate overdrive so they stay in triode over the swing
XML1 outn vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XML2 outp vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends ring_stage

