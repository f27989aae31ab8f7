* clean.spice    kit devices, a block call and a marked wire load
.subckt inner a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5
+ l=0.15
.ends inner
.subckt outer a y vdd vss
X1 a m vdd vss inner
XR m y vss sky130_fd_pr__res_high_po w=0.35 l=2
XC y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw_y y vss 3f $ wire estimate
.ends outer
