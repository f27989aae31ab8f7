* ============================================================================
* pulse_gen.spice    XOR-steered tail-injection current for the ring
* ============================================================================

.subckt pulse_gen a ab b bb wide injp injn ibias vdd vss

* step sources
* Half units of a ring tail, on the ring_dac copy diode (four half units), so
* the step follows the ring current at every code and corner. Narrow mode
* steers two half units and gives each injected tail one of its own; wide
* mode steers all four. Each injected tail then averages the six half units
* of a plain stage in both modes.
XMS1  s1   ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ narrow step
XMS2  s2   ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ added in wide mode
XMS3  s3   ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ad=0.58 as=0.58 pd=4.58 ps=4.58   $ injp share in narrow mode
XMS4  s4   ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2             ad=0.58 as=0.58 pd=4.58 ps=4.58   $ injn share in narrow mode

* mode switches
XMW1  s1   wide  s2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2  injp wideb s3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW3  injn wideb s4  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1  wideb wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2  wideb wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* XOR steering
* The step takes injp while a and b differ and injn while they agree. Both
* switch levels see full CMOS gate drive and drop under 0.1 V at the wide
* step, so the step sources keep their saturation at ss. Each of a, ab, b
* and bb drives 4 um of gate.
XMA1  na   a    s1  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2  nb   ab   s1  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1  injp bb   na  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2  injn b    na  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3  injp b    nb  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4  injn bb   nb  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
* pulse_gen is drawn (layout/ilo.py) and abuts the ring's right edge, where
* the ring's own injp and injn lines end; both come from the extracted
* layout, so this schematic carries no wire estimate.
.ends pulse_gen
