* ============================================================================
* ring_stage.spice    ring delay cell, also the replica cell
* ============================================================================

* The LVT PMOS diode sets the swing to about |Vgs| of the load at the tail
* current, so the swing does not follow vdd. The diode is wide to keep its
* overdrive small, which makes the frequency track the tail current closely.
* The cross-coupled pair is kept weaker than the diode (5/8) so the cell never
* latches at balance. The input pair is LVT because at ss -40 C the swing
* reaches 0.85 V and a standard pair left the tail at 0.2 to 0.4 V, so the
* tail fell out of saturation. The starved tail alone asked 25 % more DAC
* current there.
.subckt ring_stage inp inn outp outn tail ictl vdd vss
* input pair
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29   $ LVT lifts the tail node, see above
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58  ps=4.29   $ matches XM1

* tail, four and a half times the ring_dac output diode
* Nine units: the drawn ring's phase wiring (about 25 fF a phase, extracted)
* slowed the ring by a quarter on six, which left ss short of 625 MHz at the
* top code; nine put the code nearest 625 MHz at 27, 15 and 5 at ss, tt and
* ff on the drawn block alone (design note 34).
* The pair shares one source diffusion and the tail fingers share drains in
* pairs, so the tail node carries half the junction area of single fingers.
* The tail junction capacitance shrinks as vdd lifts the node, and halving it
* took pushing at ss, 56 uA, from 1.01 to 0.80 %/100 mV.
XMT  tail ictl vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=9 mult=9 ad=0.58 as=1.16 pd=4.29 ps=8.58   $ L=2 takes tail pushing from 1.0 to 0.25 %/100 mV

* loads
XMD1 outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for low overdrive, swing 0.6 V at 130 uA
XMX1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5/8 of diode, gain without latch
XMD2 outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMD1
XMX2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMX1
.ends ring_stage
