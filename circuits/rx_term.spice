* ============================================================================
* rx_term.spice    100 ohm differential line termination
* ============================================================================

.subckt rx_term inp inn vcm vdd vss

* Each 50 ohm arm is three 150 ohm legs in parallel. A single wide leg is
* no option because the poly heads alone come to about 59 ohm at w=5.73.
XRP1  inp  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XRP2  inp  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XRP3  inp  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XRN1  inn  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XRN2  inn  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XRN3  inn  vcm  vss sky130_fd_pr__res_high_po w=5.73 l=1.36

* centre-tap divider, two units over four, 40 uA
XRD1  vdd  nd1  vss sky130_fd_pr__res_high_po w=0.69 l=15
XRD2  nd1  vcm  vss sky130_fd_pr__res_high_po w=0.69 l=15
XRD3  vcm  nd3  vss sky130_fd_pr__res_high_po w=0.69 l=15
XRD4  nd3  nd4  vss sky130_fd_pr__res_high_po w=0.69 l=15
XRD5  nd4  nd5  vss sky130_fd_pr__res_high_po w=0.69 l=15
XRD6  nd5  vss  vss sky130_fd_pr__res_high_po w=0.69 l=15

* centre-tap decoupling, 3.6 pF against 10 kohm
XCD1  vcm  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2  vcm  vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rx_term
