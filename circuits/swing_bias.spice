* ============================================================================
* swing_bias.spice    replica loop that sets the ring load gates
* ============================================================================

.subckt swing_bias ibias ictl wide vbl vdd vss

* input mirror, 50 uA from the bias block
XNI  ibias ibias vss vss sky130_fd_pr__nfet_01v8     w=2  l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA a unit

* swing reference
* A wide LVT PMOS diode at 5 uA sits near weak inversion. Its drop falls with
* temperature (0.77 V at ss -40 C, 0.38 V at ff 105 C) about as fast as the
* ring's delay at a fixed swing rises, and it follows neither the resistor
* corner nor vdd. A drop of iref times a res_high_po resistor would have
* spread the ring current by 1.8 over the corners instead of 1.3.
XNR  vref  ibias vss vss sky130_fd_pr__nfet_01v8     w=2  l=2              ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR  vref  vref  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1              ad=2.9  as=2.9  pd=20.58 ps=20.58

* replica half stage, fully switched, plain ring tail
XRT  rt    ictl  vss vss sky130_fd_pr__nfet_01v8     w=2  l=2    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the ring_stage tail
XRM  rd    vdd   rt  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL  rd    vbl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35           ad=1.015 as=1.015 pd=7.58 ps=7.58  $ copy of a ring_stage load

* wide-mode trim
* Wide mode moves the injected tails further apart, and the idle ring runs
* 1.7 to 2.0 % slower for it (model bench, tt, ss and ff). A sliver of
* replica current, 1.5 % of the tail, lowers the swing by as much in wide
* mode and takes the idle shift to about 0.5 % (design note 44).
XRW  rw    ictl  vss vss sky130_fd_pr__nfet_01v8     w=1  l=11.5           ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a twelfth of a half unit
XRS  rt    wide  rw  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier, vbl rises while the replica drops less than the reference
XNT  ota   ibias vss vss sky130_fd_pr__nfet_01v8     w=2  l=2    m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1  om    rd    ota vss sky130_fd_pr__nfet_01v8     w=4  l=0.5            ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2  vbl   vref  ota vss sky130_fd_pr__nfet_01v8     w=4  l=0.5            ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1  om    om    vdd vdd sky130_fd_pr__pfet_01v8     w=2  l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2  vbl   om    vdd vdd sky130_fd_pr__pfet_01v8     w=2  l=0.5            ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbl held to vdd
* The load gates follow a fast supply step, so the loads keep their
* resistance while the loop is too slow to act.
XCB  vbl   vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                         $ about 0.5 pF

* wiring
* vbl runs about 300 um to the ring, edge_det and clkbuf, at 0.1 fF/um with a
* margin of 1.5
Cw_vbl vbl vss 45f $ wire estimate
.ends swing_bias
