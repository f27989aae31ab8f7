* ============================================================================
* pulse_gen.spice    XOR-steered tail-injection current for the ring
* ============================================================================

.subckt pulse_gen a ab b bb injp injn ibias vdd vss

* step source
* The source is four w=4 l=2 units on the ring_dac copy diode (two such
* units), so the step is twice the DAC output and two thirds of a ring_stage
* tail at every code and corner.
XMS1  s1  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 units

* XOR steering
* The step takes injp while a and b differ and injn while they agree. The
* two levels are symmetric, so the edge held high gives the two tails of the
* edge held low, swapped, and the ring the same frequency.
XMA1  na   a    s1  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ triode, w=2 left the step source in triode at ss
XMA2  nb   ab   s1  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1  injp bb   na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  injn b    na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3  injp b    nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4  injn bb   nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads, so a and ab see the two gates that b and bb drive
XMG1  vss  a    vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2  vss  ab   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring
* Pulse_gen is placed between the two injected stages, about 60 um of wire
* from each tail. At 0.1 fF/um and a margin of 1.5 this gives 9 fF.
Cw_injp injp vss 9f $ wire estimate
Cw_injn injn vss 9f $ wire estimate
.ends pulse_gen
