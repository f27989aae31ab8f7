* ============================================================================
* ring_dac.spice    5-bit geometric ring tail DAC with quarter-LSB trim
* ============================================================================

.subckt ring_dac iref code0 code1 code2 code3 code4 trim0 trim1 iout ictl_copy vdd vss

* ----------------------------------------------------------------------------
* Code to current
* ----------------------------------------------------------------------------
* Every code step is close to 1.5 % of the switched current. Bits 4, 3 and 2
* each switch the ratio of one mirror stage (57/45, 72/64, 53/50), so their
* steps multiply. Bits 1 and 0 and the trims add units to the last stage.
* Bits 2 to 4 are sized on the simulated sums they follow, because their
* stage gains fall short of the unit ratios.
*
* A fixed 5 uA from the reference adds to each output, about 13 % of the
* current at code 0. The ring's frequency follows its tail current at about
* 0.8 of the relative step, so the frequency steps come out at 1.04 to 1.10 %
* at tt and 0.94 to 1.27 % over the corners (schematic, design note 42).
*
* Every multiplied device passes mult as well as m. The PDK divides the
* mismatch of a device by sqrt(l*w*mult), so with m alone each array drew
* the mismatch of a single unit.

* reference, 50 uA in
* The reference is built of the bit 4 stage unit. A w=4 l=8 diode read 16 %
* high against w=1 l=16 units at tt.
XNR   iref      iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=80  mult=80   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.625 uA a unit

* bit 4 stage, 0.625 uA units, L=16 against pushing
XN4B  n4b       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=45  mult=45   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base 28.1 uA
XN4S  n4s       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=12  mult=12   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 57/45
XS4B  pa        vcn     n4b       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=3   mult=3    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, always on
XS4S  pa        on4     n4s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, on with bit 4
XD4S  vdd       off4    n4s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dump

* bit 3 stage
* The base copies 64/76 of the bit 4 current, which keeps the bit 2 diode
* near 0.82 uA a unit at code 31. At 1:1 the diode sat at 0.97 V at ss, the
* bit 3 cascodes kept only 0.19 V, and pushing at ss rose from 1.33 to
* 1.49 %/100 mV (design note 29).
XPA   pa        pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=76  mult=76   ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3B  p3b       pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=64  mult=64   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base, 64/76 of XPA
XP3S  p3s       pa      vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=8   mult=8    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 72/64
XS3B  nb        vcp     p3b       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 m=6   mult=6    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, always on
XS3S  nb        on3     p3s       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, on with bit 3
XD3S  vss       off3    p3s       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dump

* bit 2 stage
* The base is 50 units on the 41 of the diode, since a ratio near 1.06 needs
* about 50 base units for 3 switched. A 33/34 copy on a 34-unit diode raised
* the diode's current density by a fifth, deepened the bit 4 carry step at ss
* and raised pushing there from 1.10 to 1.17 %/100 mV (design note 42).
XNB   nb        nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=41  mult=41   ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B  n2b       nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=50  mult=50   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base, 50/41 of XNB
XN2S  n2s       nb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=3   mult=3    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ x 53/50
XS2B  vbp       vcn     n2b       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=12  mult=12   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, always on
XS2S  vbp       on2     n2s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, on with bit 2
XD2S  vdd       off2    n2s       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15                 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dump

* last stage diode
* The last stage is built of w=0.5 l=4 units, so that an LSB of 4 units on a
* base of 270, with trims of 1 and 2 units, loads vbp with less gate area than
* the earlier 165-unit base of w=1 l=4 (1560 against 1830 um2). w=1 l=2 units
* of the same area spread the DAC current by 2 % more over the corners,
* because the diode and the outputs sit at different drain voltages. L=8
* units doubled the gate load and slowed the DAC after a code change (design
* note 29).
XPR   vbp       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=272 mult=272  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit of the output arrays; 272 puts 625 MHz near code 16 at tt on the drawn block

* cascode gate biases
* Every switch is also the cascode of its branch. Without them the DAC
* current rose 0.83 %/100 mV at ss. Both biases come from the reference alone,
* because biases taken from the stages moved with the code and bent the bit 3
* and bit 4 steps by up to 4 %.
XNW   vcp       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=4   mult=4    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four reference units, 2.5 uA
XPW   vcp       vcp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=2   mult=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV   vcn       vcp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=2   mult=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNV   vcn       vcn     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16                   ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drive, on level at the cascode bias
* A bit steers its units either to the output or to a dump rail, so an off
* branch keeps its cascode biased and leaks nothing into the output.
XIN2  codeb2    code2   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2  codeb2    code2   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2  on2       codeb2  vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP2  on2       codeb2  vcn       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2  off2      code2   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP2  off2      code2   vcn       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4  codeb4    code4   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4  codeb4    code4   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON4  on4       codeb4  vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP4  on4       codeb4  vcn       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN4  off4      code4   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP4  off4      code4   vcn       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3  inv3      code3   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3  inv3      code3   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3  on3       code3   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP3  on3       code3   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN3  off3      inv3    vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP3  off3      inv3    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0  inv0      code0   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP0  inv0      code0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON0  on0       code0   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP0  on0       code0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN0  off0      inv0    vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP0  off0      inv0    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1  inv1      code1   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1  inv1      code1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1  on1       code1   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP1  on1       code1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN1  off1      inv1    vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP1  off1      inv1    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT0 invt0     trim0   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT0 invt0     trim0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONT0 ont0      trim0   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOPT0 ont0      trim0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNT0 offt0     invt0   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFPT0 offt0     invt0   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT1 invt1     trim1   vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPT1 invt1     trim1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONT1 ont1      trim1   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOPT1 ont1      trim1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNT1 offt1     invt1   vcp       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15                 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFPT1 offt1     invt1   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15                 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring array, L=4 units
XPB   rb        vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=270 mult=270  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ base
XPT0  rt0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4                    ad=0.145 as=0.145 pd=1.58 ps=1.58  $ quarter LSB
XPT1  rt1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=2   mult=2    ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half LSB
XPC0  rc0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=4   mult=4    ad=0.145 as=0.145 pd=1.58 ps=1.58  $ LSB, 1.5 % of the base
XPC1  rc1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=8   mult=8    ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 LSB

* ring array cascode switches
XSB   rb        vcp     iout      vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 m=16  mult=16   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, always on
XST0  rt0       ont0    iout      vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1  rt1       ont1    iout      vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC0  rc0       on0     iout      vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1  rc1       on1     iout      vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDT0 vss       offt0   rt0       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDT1 vss       offt1   rt1       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDC0 vss       off0    rc0       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDC1 vss       off1    rc1       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy array, L=4 units
XQB   cb        vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=270 mult=270  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of XPB
XQT0  ct0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4                    ad=0.145 as=0.145 pd=1.58 ps=1.58
XQT1  ct1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=2   mult=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
XQC0  cc0       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=4   mult=4    ad=0.145 as=0.145 pd=1.58 ps=1.58
XQC1  cc1       vbp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=8   mult=8    ad=0.145 as=0.145 pd=1.58 ps=1.58

* copy array cascode switches
XRB   cb        vcp     ictl_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 m=16  mult=16   ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT0  ct0       ont0    ictl_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT1  ct1       ont1    ictl_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC0  cc0       on0     ictl_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1  cc1       on1     ictl_copy vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDT0 vss       offt0   ct0       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDT1 vss       offt1   ct1       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDC0 vss       off0    cc0       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDC1 vss       off1    cc1       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed offset
* The offset has a mirror of its own from the reference and a cascode like
* the array units. A PMOS gated from vcp took the bias diode's 1.1 V of gate
* drive at ss with only 0.73 V across it.
XNF   vfp       iref    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=16   m=4   mult=4    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four reference units, 2.5 uA
XPD   vfp       vfp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=8   mult=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPF   rf        vfp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=16  mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA into the ring tail diode
XSF   iout      vcp     rf        vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQF   cf        vfp     vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=8    m=16  mult=16   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XPF
XRF   ictl_copy vcp     cf        vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35                 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring tail diode and its copy
XND   iout      iout    vss       vss sky130_fd_pr__nfet_01v8 w=4    l=2    m=2   mult=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units against 6 in each ring tail
XCD   iout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                       $ 200 fF holds ictl against tail kick
XNC   ictl_copy ictl_copy vss       vss sky130_fd_pr__nfet_01v8 w=4    l=2    m=2   mult=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XND
XCC   ictl_copy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                  $ copy of XCD

* wiring
* ring_dac is drawn (layout/ilo.py) and its wiring comes from the extracted
* layout. The copy bias's run to clkbuf, edge_det and pulse_gen lies outside
* the drawn block and is estimated in clkbuf, at its far end.
.ends ring_dac
