* ============================================================================
* ring_dac.spice    5-bit ring tail DAC with quarter-LSB trim
* ============================================================================

* ----------------------------------------------------------------------------
* Ring tail DAC
* ----------------------------------------------------------------------------
* One PMOS unit (5 uA / 19, 0.263 uA) is a quarter LSB. The base of 112 units
* keeps the first code step under 1.5 % of frequency, and the 124 code units
* carry the output from 29.5 uA to 62.1 uA. A second array on the same
* switch gates feeds the replica bias ictl_copy, to keep replica cells off the
* ring's own bias node.
.subckt ring_dac iref code0 code1 code2 code3 code4 trim0 trim1 iout ictl_copy vdd vss

* reference, 50 uA in, 5 uA to the PMOS diode
XNR   iref iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA a unit
XNM   vbp  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/10 of XNR, L=8 because its drain follows vdd
XPR   vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=19 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 19 units, 0.263 uA each

* bit inverters for the PMOS switches, minimum size
XINT0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINT1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINC0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINC1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINC2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINC3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINC4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ring array, units of 0.263 uA, L=4 against pushing
XPB   nb   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=112 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ base 29.5 uA
XPT0  nt0  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter LSB
XPT1  nt1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half LSB
XPC0  nc0  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LSB
XPC1  nc1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 LSB
XPC2  nc2  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 LSB
XPC3  nc3  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=32  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 LSB
XPC4  nc4  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=64  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 LSB

* ring array switches, on when the bit is high, under 20 mV drop at 40 uA
XSB   nb   vss    iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, matches the drop of the others
XST0  nt0  trimb0 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1  nt1  trimb1 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC0  nc0  codeb0 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1  nc1  codeb1 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC2  nc2  codeb2 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC3  nc3  codeb3 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC4  nc4  codeb4 iout      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring tail diode
XND   iout iout vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2 units against 6 in each ring tail
XCD   iout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              $ 200 fF holds ictl against tail kick

* replica array
XQB   mb   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=112 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPB
XQT0  mt0  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPT0
XQT1  mt1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPT1
XQC0  mc0  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPC0
XQC1  mc1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPC1
XQC2  mc2  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPC2
XQC3  mc3  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=32  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPC3
XQC4  mc4  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=64  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPC4

* replica array switches
XRB   mb   vss    ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of XSB
XRT0  mt0  trimb0 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT1  mt1  trimb1 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC0  mc0  codeb0 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1  mc1  codeb1 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC2  mc2  codeb2 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC3  mc3  codeb3 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC4  mc4  codeb4 ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica diode
XNC   ictl_copy ictl_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XND
XCC   ictl_copy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                          $ copy of XCD
.ends ring_dac
