* ============================================================================
* ring_dac.spice    5-bit geometric ring tail DAC with quarter-LSB trim
* ============================================================================

.subckt ring_dac iref code0 code1 code2 code3 code4 trim0 trim1 iout ictl_copy vdd vss

* ----------------------------------------------------------------------------
* Code to current
* ----------------------------------------------------------------------------
* Every code step is 2.0 to 2.1 % of the present current. Bits 4, 3 and 2
* each switch the ratio of one mirror stage (43/31, 53/45, 51/47), so their
* steps multiply. Bits 1 and 0 and the trims add units to the last stage,
* which falls 0.1 % short of a product at code 3, so bits 2 to 4 are sized
* on the sum they follow.

* reference, 50 uA in
* The reference is built of the bit 4 stage unit. A w=4 l=8 diode read 16 %
* high against w=1 l=16 units at tt.
XNR   iref      iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=80  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.625 uA a unit

* bit 4 stage, 0.625 uA units, L=16 against pushing
XN4B  n4b       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=31  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base 19.4 uA
XN4S  n4s       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=12  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 43/31
XS4B  pa        vdd     n4b       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=3   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, matches the drop of XS4S
XS4S  pa        code4   n4s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3 stage
XPA   pa        pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=45  ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3B  p3b       pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=45  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base, copy of XPA
XP3S  p3s       pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 53/45
XS3B  nb        vss     p3b       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=6   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on
XS3S  nb        codeb3  p3s       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2 stage
XNB   nb        nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=47  ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B  n2b       nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=47  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base, copy of XNB
XN2S  n2s       nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 51/47
XS2B  vbp       vdd     n2b       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=12  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on
XS2S  vbp       code2   n2s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* last stage diode
XPR   vbp       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=104 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the unit of the output arrays

* bit inverters for the PMOS switches, minimum size
XINT0 trimb0    trim0   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT0 trimb0    trim0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT1 trimb1    trim1   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT1 trimb1    trim1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XINC0 codeb0    code0   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC0 codeb0    code0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XINC1 codeb1    code1   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC1 codeb1    code1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XINC3 codeb3    code3   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPC3 codeb3    code3   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring array, L=4 units
XPB   rb        vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=190 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base
XPT0  rt0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4          ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter LSB
XPT1  rt1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=2   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half LSB
XPC0  rc0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LSB, 2.1 % of the base
XPC1  rc1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 LSB

* ring array switches, on when the bit is high
XSB   rb        vss     iout      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=4   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, matches the drop of the others
XST0  rt0       trimb0  iout      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1  rt1       trimb1  iout      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC0  rc0       codeb0  iout      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1  rc1       codeb1  iout      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy array, L=4 units
XQB   cb        vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=190 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XPB
XQT0  ct0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4          ad=0.29 as=0.29 pd=2.58 ps=2.58
XQT1  ct1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XQC0  cc0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XQC1  cc1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4    m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy array switches, on when the bit is high
XRB   cb        vss     ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT0  ct0       trimb0  ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT1  ct1       trimb1  ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC0  cc0       codeb0  ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1  cc1       codeb1  ictl_copy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring tail diode and its copy
XND   iout      iout    vss       vss sky130_fd_pr__nfet_01v8 w=4    l=2    m=2   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units against 6 in each ring tail
XCD   iout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                       $ 200 fF holds ictl against tail kick
XNC   ictl_copy ictl_copy vss       vss sky130_fd_pr__nfet_01v8 w=4    l=2    m=2   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XND
XCC   ictl_copy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                  $ copy of XCD

* wire loads
* The copy bias runs about 300 um to clkbuf, edge_det and pulse_gen, at
* 0.1 fF/um with a margin of 1.5.
Cw_copy ictl_copy vss 45f $ wire estimate
.ends ring_dac
