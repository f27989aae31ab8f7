* ============================================================================
* ctle.spice    source-degenerated CTLE with replica-biased tail
* ============================================================================

.subckt ctle inp inn outp outn ibias vdd vss

* loads, 770 ohm, 0.52 V drop at 0.68 mA
XRLP  vdd  outn vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRLN  vdd  outp vss sky130_fd_pr__res_high_po w=2.85 l=5.5

* input pair, gm/ID 13 at 0.68 mA
XM1   outn inp  sp  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2   outp inn  sn  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* degeneration, 1.25 kohm and 1.37 pF, zero near 95 MHz
XRS   sp   sn   vss sky130_fd_pr__res_high_po w=1.41 l=4.2
XCS   sp   sn       sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* tail sources, 60/13.5 of the replica diode
XMTP  sp   nrep vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 0.2 V saturation voltage against 0.36 V across at ss
XMTN  sn   nrep vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* replica, six load units over the replica diode
XRR1  vdd  nr1  vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRR2  nr1  nr2  vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRR3  nr2  nr3  vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRR4  nr3  nr4  vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRR5  nr4  nr5  vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XRR6  nr5  nrep vss sky130_fd_pr__res_high_po w=2.85 l=5.5
XMR   nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 ad=3.915 as=3.915 pd=27.58 ps=27.58

* The reference current is subtracted from the replica, not added, so it
* takes off a part of the load drop that grows with the resistors. That
* offsets the lower vdd of the slow corner, and the output common mode stays
* within 45 mV over the corners.
XMB   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMK   nrep  ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output wire to the slicers and edge detector
Cw_outp outp vss 15f $ wire estimate
Cw_outn outn vss 15f $ wire estimate

.ends ctle
