* ============================================================================
* bias.spice    cascoded reference current mirrors for the lane
* ============================================================================

.subckt bias iref ibias_ctle ibias_ring ibias_dac vdd vss

* ----------------------------------------------------------------------------
* NMOS reference and copy
* ----------------------------------------------------------------------------
* XMC0 gives the diode the same drain voltage as its copy, so the copy is
* exact at every corner. The plain mirror read 4 % low at ss -40 C 1.71 V and
* moved 1.2 %/100 mV.
XMC0  iref       vcn  n0   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
XMN0  n0         iref vss  vss sky130_fd_pr__nfet_01v8     w=20  l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58   $ 0.15 V overdrive at 50 uA
XMN1  n1         iref vss  vss sky130_fd_pr__nfet_01v8     w=20  l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58
XMC1  gp         vcn  n1   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------
* Both gate biases hang off XMN2 without a loop, so no start-up device is
* needed. The narrow diodes keep n0, n1 near 0.35 V and the PMOS drains near
* 0.3 V from vdd at every corner.
XMN2  vcp        iref vss  vss sky130_fd_pr__nfet_01v8     w=5   l=2   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ 12.5 uA
XMPB  vcp        vcp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMPS  vcn        vcp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMB   vcn        vcn  vss  vss sky130_fd_pr__nfet_01v8     w=0.6 l=2   ad=0.174 as=0.174 pd=2.18   ps=2.18

* ----------------------------------------------------------------------------
* PMOS mirror, wide-swing cascode
* ----------------------------------------------------------------------------
* LVT because a standard PMOS diode takes 1.3 V at ss -40 C and leaves the
* NMOS side no room for its cascode.
XMP0  sp0        gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58
XMQ0  gp         vcp  sp0  vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMP1  sp1        gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58
XMQ1  ibias_ctle vcp  sp1  vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMP2  sp2        gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58
XMQ2  ibias_ring   vcp  sp2  vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMP3  sp3        gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=2   ad=23.2  as=23.2  pd=160.58 ps=160.58
XMQ3  ibias_dac  vcp  sp3  vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58

.ends bias
