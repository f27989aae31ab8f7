* unmarked_cap.spice    capacitors without the wire-estimate mark
.subckt caps a vss
Cw_a a vss 3f
C1 a vss 3f $ wire estimate
Cw_b a vss 3f $ wire estimate
.ends caps
