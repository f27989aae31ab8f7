* ============================================================================
* pulse_gen.spice    XOR-steered tail-injection current for the ring
* ============================================================================

.subckt pulse_gen a ab b bb injp injn ibias vdd vss

* step source
* The source is six w=4 l=2 units on the ring_dac copy diode (two such
* units), so the step is three times the DAC output and two thirds of a
* ring_stage tail at every code and corner.
XMS1  s1  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 6 units

* XOR steering
* The step takes injp while a and b differ and injn while they agree. The
* two levels are symmetric, so the edge held high gives the two tails of the
* edge held low, swapped, and the ring the same frequency.
XMA1  na   a    s1  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, to keep s1 up for the step source at ss (sized for a four-unit step, not rechecked at six)
XMA2  nb   ab   s1  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1  injp bb   na  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58   $ w=1, as w=4 gave 1.59 %/100 mV pushing at ss; drains shared in pairs here, one drain a switch in the drawn halves
XMB2  injn b    na  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMB3  injp b    nb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMB4  injn bb   nb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* gate loads, so b and bb see the gate that a and ab drive
XMG1  vss  b    vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMG2  vss  bb   vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wiring
* pulse_gen is drawn (layout/ilo.py) and abuts the ring's right edge, where
* the ring's own injp and injn lines end; both come from the extracted
* layout, so this schematic carries no wire estimate.
.ends pulse_gen
