* ============================================================================
* clkbuf.spice    ring phases to CMOS sampling clocks
* ============================================================================

.subckt clkbuf p0 p1 p2 p3 p4 p5 p6 p7 ictl vbl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* ----------------------------------------------------------------------------
* Replica ring cells
* ----------------------------------------------------------------------------
* One stage_buffer for each phase pair on the replica bias, so the buffer's
* first delay follows the ring's own stage delay over corners.
Xrep0  p0 p4 rep0 rep4 tail0 ictl vbl vdd vss stage_buffer
Xrep1  p1 p5 rep1 rep5 tail1 ictl vbl vdd vss stage_buffer
Xrep2  p2 p6 rep2 rep6 tail2 ictl vbl vdd vss stage_buffer
Xrep3  p3 p7 rep3 rep7 tail3 ictl vbl vdd vss stage_buffer

* inputs
* The ring and ring_dac are drawn (layout/ilo.py) and their wiring is
* extracted up to their ports. The run from the ring's phase ports to this
* block, about 30 um each, and the copy bias's 300 um run from ring_dac to
* clkbuf, edge_det and pulse_gen lie outside the drawn block and are estimated
* here, at 0.1 fF/um with a margin of 1.5.
Cw_in0 p0 vss 4.5f $ wire estimate
Cw_in1 p1 vss 4.5f $ wire estimate
Cw_in2 p2 vss 4.5f $ wire estimate
Cw_in3 p3 vss 4.5f $ wire estimate
Cw_in4 p4 vss 4.5f $ wire estimate
Cw_in5 p5 vss 4.5f $ wire estimate
Cw_in6 p6 vss 4.5f $ wire estimate
Cw_in7 p7 vss 4.5f $ wire estimate
Cw_ictl ictl vss 45f $ wire estimate

* replica outputs: the wiring of a drawn ring phase, 18 fF (the mean of the
* eight phases of the extracted ring, design note 43), so the replica delay
* follows the ring's stage delay over corners
Cw_rep0 rep0 vss 18f $ wire estimate
Cw_rep1 rep1 vss 18f $ wire estimate
Cw_rep2 rep2 vss 18f $ wire estimate
Cw_rep3 rep3 vss 18f $ wire estimate
Cw_rep4 rep4 vss 18f $ wire estimate
Cw_rep5 rep5 vss 18f $ wire estimate
Cw_rep6 rep6 vss 18f $ wire estimate
Cw_rep7 rep7 vss 18f $ wire estimate

* replica delay trim
* A MIM load on each replica output lengthens the replica's delay, which
* follows the UI, and puts the centre clock mid-eye at every corner: with the
* phases one step early, 98 fF puts it at +0.012, +0.030 and -0.031 UI at tt,
* ss and ff, and 50 fF at -0.028, -0.017 and -0.070 UI (design note 47).
Xct0   rep0 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct1   rep1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct2   rep2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct3   rep3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct4   rep4 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct5   rep5 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct6   rep6 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye
Xct7   rep7 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 98 fF, centres ck0 in the eye

* ----------------------------------------------------------------------------
* Clock paths
* ----------------------------------------------------------------------------
* Each clock is taken from its replica pair by a current-mode converter on
* the replica bias, whose delay follows the ring current, and two inverters.
* The converter compares the two phases, so the ring's common mode and swing
* do not set the duty cycle. A leaker holds each pull-down diode while its
* side carries no current, because the floating diode kept the lane's decks
* from starting under KLU.
* The converter tails are twice the first sizing: their delay does not follow
* the UI, and halving it cut the centre clock's spread over tt, ss and ff
* (design note 47). All eight paths are the same, so their delays track over
* corners. ck2's
* longer wire and the retimer and deser clock pins come to about the load
* of a slicer clock.

* ck0, slicer
XMt0    t0     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi0p   ia0    rep0   t0   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi0n   ib0    rep4   t0   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl0p   ia0    ia0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl0n   ib0    ib0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu0    mid0   ia0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm0p   ic0    ib0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm0n   ic0    ic0    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd0    mid0   ic0    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk0    ic0    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb0n   drv0   mid0   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb0p   drv0   mid0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc0n   ck0    drv0   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc0p   ck0    drv0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck0  ck0 vss 10f $ wire estimate

* ck1, slicer
XMt1    t1     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi1p   ia1    rep1   t1   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi1n   ib1    rep5   t1   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl1p   ia1    ia1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl1n   ib1    ib1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu1    mid1   ia1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm1p   ic1    ib1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm1n   ic1    ic1    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd1    mid1   ic1    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk1    ic1    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb1n   drv1   mid1   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb1p   drv1   mid1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc1n   ck1    drv1   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc1p   ck1    drv1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck1  ck1 vss 10f $ wire estimate

* ck2, retimer and deser
XMt2    t2     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi2p   ia2    rep2   t2   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi2n   ib2    rep6   t2   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl2p   ia2    ia2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl2n   ib2    ib2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu2    mid2   ia2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm2p   ic2    ib2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm2n   ic2    ic2    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd2    mid2   ic2    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk2    ic2    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb2n   drv2   mid2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb2p   drv2   mid2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc2n   ck2    drv2   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc2p   ck2    drv2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck2  ck2 vss 20f $ wire estimate

* ck3, slicer
XMt3    t3     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi3p   ia3    rep3   t3   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi3n   ib3    rep7   t3   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl3p   ia3    ia3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl3n   ib3    ib3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu3    mid3   ia3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm3p   ic3    ib3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm3n   ic3    ic3    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd3    mid3   ic3    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk3    ic3    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb3n   drv3   mid3   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb3p   drv3   mid3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc3n   ck3    drv3   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc3p   ck3    drv3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck3  ck3 vss 10f $ wire estimate

* ck4, slicer
XMt4    t4     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi4p   ia4    rep4   t4   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi4n   ib4    rep0   t4   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl4p   ia4    ia4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl4n   ib4    ib4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu4    mid4   ia4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm4p   ic4    ib4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm4n   ic4    ic4    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd4    mid4   ic4    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk4    ic4    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb4n   drv4   mid4   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb4p   drv4   mid4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc4n   ck4    drv4   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc4p   ck4    drv4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck4  ck4 vss 10f $ wire estimate

* ck5, slicer
XMt5    t5     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi5p   ia5    rep5   t5   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi5n   ib5    rep1   t5   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl5p   ia5    ia5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl5n   ib5    ib5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu5    mid5   ia5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm5p   ic5    ib5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm5n   ic5    ic5    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd5    mid5   ic5    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk5    ic5    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb5n   drv5   mid5   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb5p   drv5   mid5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc5n   ck5    drv5   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc5p   ck5    drv5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck5  ck5 vss 10f $ wire estimate

* ck6, dummy
XMt6    t6     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi6p   ia6    rep6   t6   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi6n   ib6    rep2   t6   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl6p   ia6    ia6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl6n   ib6    ib6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu6    mid6   ia6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm6p   ic6    ib6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm6n   ic6    ic6    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd6    mid6   ic6    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk6    ic6    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb6n   drv6   mid6   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb6p   drv6   mid6   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc6n   ck6    drv6   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc6p   ck6    drv6   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck6  ck6 vss 20f $ wire estimate

* ck7, slicer
XMt7    t7     ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ converter tail, about 4.6 ring_dac diode units (op at tt)
XMi7p   ia7    rep7   t7   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMi7n   ib7    rep3   t7   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMl7p   ia7    ia7    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ load diodes
XMl7n   ib7    ib7    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMu7    mid7   ia7    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2x pull-up
XMm7p   ic7    ib7    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMm7n   ic7    ic7    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 
XMd7    mid7   ic7    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x pull-down
XMk7    ic7    ictl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, about 1/40 unit
XMb7n   drv7   mid7   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb7p   drv7   mid7   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc7n   ck7    drv7   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc7p   ck7    drv7   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck7  ck7 vss 10f $ wire estimate

* retimer and deser clock load copied onto ck6
XMd6n   vss    ck6    vss  vss  sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58   $ with XMd6p about 22 fF, eight clock inverters and wire
XMd6p   vdd    ck6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58  $ 2:1 as in the clock inverters

.ends clkbuf
