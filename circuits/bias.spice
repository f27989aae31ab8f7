* ============================================================================
* bias.spice    reference current mirrors for the lane
* ============================================================================

.subckt bias iref ibias_ctle ibias_pg ibias_dac vdd vss

* reference diode and NMOS copy, 0.75 V gate, L=2 to match
XMN0  iref       iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN1  gp         iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58

* PMOS mirror, one unit an output, L=2 and 0.15 to 0.2 V saturation voltage
XMP0  gp         gp   vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP1  ibias_ctle gp   vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP2  ibias_pg   gp   vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP3  ibias_dac  gp   vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends bias
