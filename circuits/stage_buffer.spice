* ============================================================================
* stage_buffer.spice    ring-stage copy that drives the CML converters
* ============================================================================

* The ring's own swing is about half of the replica's, because a stage does
* not settle within its delay. The converters of clkbuf need more
* to switch at a speed that follows the UI, so the cell that drives them has
* twice the tail on the same loads.
.subckt stage_buffer inp inn outp outn tail ictl vbl vdd vss
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=2 l=2    m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice a ring tail
XML1 outn vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
XML2 outp vbl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends stage_buffer
