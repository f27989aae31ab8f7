* behavioural.spice    four elements that no block may hold
.subckt bad a y vdd vss
R1 a y 1k
B1 y vss v = v(a) * 2
E1 y vss a vss 1
X1 a y vdd vss some_model_not_here
.ends bad
