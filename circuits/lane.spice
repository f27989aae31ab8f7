* ============================================================================
* lane.spice    tuslockrx receive lane top level
* ============================================================================

.subckt lane inp inn iref code0 code1 code2 code3 code4 trim0 trim1 wide inj_en rstb
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 wclk early late
+ div0 div1 div2 strobe sack vdd vss

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
Xterm   inp inn vcm vdd vss                          rx_term
Xctle   inp inn dp dn ib_ctle vdd vss                ctle
Xbias   iref ib_ctle ib_ring ib_dac vdd vss          bias

* ----------------------------------------------------------------------------
* Injection-locked clock
* ----------------------------------------------------------------------------
Xswing  ib_ring ictlr wide vbl vdd vss              swing_bias
Xedge   dp dn inj_en ictlr vbl a ab b bb vdd vss    edge_det
Xpulse  a ab b bb wide injp injn ictlr vdd vss       pulse_gen
Xdac    ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd vss ring_dac
Xring   p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd vss ring
* The phases enter clkbuf one step early, so ck0 is ring phase 315 deg: with
* the faster limiter of edge_det the ring locks earlier against the data, and
* one step with clkbuf's trim puts the centre sample within 0.04 UI of mid-eye
* at tt, ss and ff at zero detuning (design note 47).
Xclk    p7 p0 p1 p2 p3 p4 p5 p6 ictlr vbl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss clkbuf

* ----------------------------------------------------------------------------
* Slicers: even bits at 315, 0, 45 deg, odd bits at 135, 180, 225 deg
* ----------------------------------------------------------------------------
Xse0    dp dn ck7 e0 e0b vdd vss                     slicer
Xsc0    dp dn ck0 c0 c0b vdd vss                     slicer
Xsl0    dp dn ck1 l0 l0b vdd vss                     slicer
Xse1    dp dn ck3 e1 e1b vdd vss                     slicer
Xsc1    dp dn ck4 c1 c1b vdd vss                     slicer
Xsl1    dp dn ck5 l1 l1b vdd vss                     slicer

* ----------------------------------------------------------------------------
* Decision, retiming and word
* ----------------------------------------------------------------------------
Xvote   e0 c0 l0 e1 c1 l1 d0 d1 x0e x0l x1e x1l vdd vss  vote
Xret    d0 d1 x0e x0l x1e x1l ck2 r0 r1 rxe rxl vdd vss  retimer
Xdeser  r0 r1 rxe rxl ck2 rstb word0 word1 word2 word3 word4 word5 word6 word7
+       word8 word9 early late wclk div0 div1 div2 strobe sack vdd vss deser

.ends lane
