* ============================================================================
* pulse_gen.spice    steered tail-injection current for the ring
* ============================================================================

.subckt pulse_gen edge injp injn ibias vdd vss

* step source
* The source is four w=4 l=2 units on the ring_dac copy diode (two such
* units), so the step is twice the DAC output and two thirds of a ring_stage
* tail at every code and corner.
XMS1  s1  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 units

* steering switches
* Idle the step sits on injn and a pulse moves it to injp, so the edge held
* high gives the two tails of the edge held low, swapped, and the ring the
* same frequency.
XMW1  injp p1  s1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ triode at full gate drive
XMW2  injn n1  s1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drive
XMG1  n1  edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2  n1  edge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3  p1  n1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4  p1  n1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wiring
* Pulse_gen is placed between the two injected stages, about 60 um of wire
* from each tail. At 0.1 fF/um and a margin of 1.5 this gives 9 fF.
Cw_injp injp vss 9f $ wire estimate
Cw_injn injn vss 9f $ wire estimate
.ends pulse_gen
