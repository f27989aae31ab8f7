* ============================================================================
* clkbuf.spice    ring phases to CMOS sampling clocks
* ============================================================================

.subckt clkbuf p0 p1 p2 p3 p4 p5 p6 p7 ictl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* ----------------------------------------------------------------------------
* Replica ring cells
* ----------------------------------------------------------------------------
* One ring_stage for each phase pair on the replica bias, so the buffer's
* first delay follows the ring's own stage delay over corners.
Xrep0  p0 p4 rep0 rep4 tail0 ictl vdd vss ring_stage
Xrep1  p1 p5 rep1 rep5 tail1 ictl vdd vss ring_stage
Xrep2  p2 p6 rep2 rep6 tail2 ictl vdd vss ring_stage
Xrep3  p3 p7 rep3 rep7 tail3 ictl vdd vss ring_stage

* replica outputs, about 20 um each to the coupling caps, at 0.1 fF/um and a
* margin of 1.5
Cw_rep0 rep0 vss 3f $ wire estimate
Cw_rep1 rep1 vss 3f $ wire estimate
Cw_rep2 rep2 vss 3f $ wire estimate
Cw_rep3 rep3 vss 3f $ wire estimate
Cw_rep4 rep4 vss 3f $ wire estimate
Cw_rep5 rep5 vss 3f $ wire estimate
Cw_rep6 rep6 vss 3f $ wire estimate
Cw_rep7 rep7 vss 3f $ wire estimate

* ----------------------------------------------------------------------------
* Clock paths
* ----------------------------------------------------------------------------
* Each clock is taken from the opposite replica output through three
* inversions. The input inverter is AC coupled and self-biased at its own
* trip point, so the ring's common mode and swing do not set the duty cycle.
* All eight paths are the same, so their delays track over corners. ck2's
* longer wire and the retimer and deser clock pins come to about the load
* of a slicer clock.

* ck0, slicer
Xcc0   rep4 in0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf0   in0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa0n   mid0   in0    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa0p   mid0   in0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb0n   drv0   mid0   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb0p   drv0   mid0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc0n   ck0    drv0   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc0p   ck0    drv0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck0  ck0 vss 10f $ wire estimate

* ck1, slicer
Xcc1   rep5 in1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf1   in1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa1n   mid1   in1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa1p   mid1   in1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb1n   drv1   mid1   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb1p   drv1   mid1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc1n   ck1    drv1   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc1p   ck1    drv1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck1  ck1 vss 10f $ wire estimate

* ck2, retimer and deser
Xcc2   rep6 in2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf2   in2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa2n   mid2   in2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa2p   mid2   in2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb2n   drv2   mid2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb2p   drv2   mid2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc2n   ck2    drv2   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc2p   ck2    drv2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck2  ck2 vss 20f $ wire estimate

* ck3, slicer
Xcc3   rep7 in3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf3   in3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa3n   mid3   in3    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa3p   mid3   in3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb3n   drv3   mid3   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb3p   drv3   mid3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc3n   ck3    drv3   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc3p   ck3    drv3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck3  ck3 vss 10f $ wire estimate

* ck4, slicer
Xcc4   rep0 in4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf4   in4 mid4 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa4n   mid4   in4    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa4p   mid4   in4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb4n   drv4   mid4   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb4p   drv4   mid4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc4n   ck4    drv4   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc4p   ck4    drv4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck4  ck4 vss 10f $ wire estimate

* ck5, slicer
Xcc5   rep1 in5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf5   in5 mid5 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa5n   mid5   in5    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa5p   mid5   in5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb5n   drv5   mid5   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb5p   drv5   mid5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc5n   ck5    drv5   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc5p   ck5    drv5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck5  ck5 vss 10f $ wire estimate

* ck6, dummy
Xcc6   rep2 in6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf6   in6 mid6 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa6n   mid6   in6    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa6p   mid6   in6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb6n   drv6   mid6   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb6p   drv6   mid6   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc6n   ck6    drv6   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc6p   ck6    drv6   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck6  ck6 vss 20f $ wire estimate

* ck7, slicer
Xcc7   rep3 in7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                   $ 34 fF, about 10x the input gate
Xrf7   in7 mid7 vss sky130_fd_pr__res_high_po w=0.35 l=30                             $ 30 kohm, at 11 kohm the input inverter fell to a gain of 0.4 at ss -40 C
XMa7n   mid7   in7    vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98   $ input inverter, small to keep the crowbar current low
XMa7p   mid7   in7    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ 2:1 puts the trip near vdd/2
XMb7n   drv7   mid7   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38   $ fanout 2
XMb7p   drv7   mid7   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ 2:1 for equal edges
XMc7n   ck7    drv7   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 65 ps edges (20-80 %) into a slicer
XMc7p   ck7    drv7   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 2:1 for equal edges
Cw_ck7  ck7 vss 10f $ wire estimate

* retimer and deser clock load copied onto ck6
XMd6n   vss    ck6    vss  vss  sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58   $ with XMd6p about 22 fF, eight clock inverters and wire
XMd6p   vdd    ck6    vdd  vdd  sky130_fd_pr__pfet_01v8 w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58  $ 2:1 as in the clock inverters

.ends clkbuf
