* ============================================================================
* blocks.spice    behavioural stand-ins for the lane blocks
* ============================================================================
* Bench use only: these subcircuits close the lane before the transistor
* blocks exist. They have the ports of circuits/*.spice and are never part
* of the IP.

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
.subckt rx_term inp inn vcm vdd vss
Rp   inp vcm 50
Rn   inn vcm 50
Rtop vdd vcm 10k
Rbot vcm vss 20k
Ccm  vcm vss 5p
.ends rx_term

* boost network: DC gain 0.4, zero 300 MHz, poles 750 MHz and 3 GHz
.subckt ctle inp inn outp outn ibias vdd vss
Ein   x0 vss inp inn 1
R1    x0 x1 1.5k
C1    x0 x1 {1 / (6.2832 * 300e6 * 1.5k)}
R2    x1 vss 1k
Gbuf  vss x2 x1 vss 1m
Rbuf  x2 vss 1k
Cbuf  x2 vss {1 / (6.2832 * 3e9 * 1k)}
Bp    outp vss v = 1.27 + 0.5 * 1.25 * v(x2)
Bn    outn vss v = 1.27 - 0.5 * 1.25 * v(x2)
Rib   ibias vss 10k
.ends ctle

.subckt bias iref ibias_ctle ibias_pg ibias_dac vdd vss
Rref iref vss 10k
.ends bias

* ----------------------------------------------------------------------------
* Injection path
* ----------------------------------------------------------------------------
* Two 200 ps delay lines stand in for the replica ring cells.
.subckt edge_det inp inn en ictl edge vdd vss
Blim  d0 vss v = tanh(40 * v(inp, inn))
Td1   d0 vss d1 vss z0=50 td=200p
Rd1   d1 vss 50
Ed1   d1b vss d1 vss 1
Td2   d1b vss d2 vss z0=50 td=200p
Rd2   d2 vss 50
Bx    edge vss v = v(vdd, vss) * (v(en, vss) > 0.9 ? 1 : 0) * 0.5 * (1 - tanh(4 * v(d0) * v(d2)))
.ends edge_det

* injp takes the narrow or wide share during the pulse, injn gives it up
.subckt pulse_gen edge wide injp injn ibias vdd vss
Bp   injp vss i = 200u + (v(wide, vss) > 0.9 ? 200u : 100u) * v(edge, vss) / v(vdd, vss)
Bn   injn vss i = 200u - (v(wide, vss) > 0.9 ? 200u : 100u) * v(edge, vss) / v(vdd, vss)
Rib  ibias vss 10k
.ends pulse_gen

* ----------------------------------------------------------------------------
* Ring and DAC: v(ictl) is the tail current in mA
* ----------------------------------------------------------------------------
.subckt ring_stage inp inn outp outn tail ictl vdd vss
Vt    tail vss 0
Bi    itl vss v = v(ictl, vss) * 1m - i(Vt)
Rit   itl vss 1g
Bpo   vdd outp i = v(vdd, outp) * v(itl) / 0.4 - v(itl) * 0.5 * (1 - tanh(v(inp, inn) / 0.1))
Bno   vdd outn i = v(vdd, outn) * v(itl) / 0.4 - v(itl) * 0.5 * (1 + tanh(v(inp, inn) / 0.1))
Cp    outp vss 300f
Cn    outn vss 300f
Rp    outp vdd 100k
Rn    outn vdd 100k
.ends ring_stage

.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl rstb vdd vss
X0  p7 p3 p0 p4 injp ictl vdd vss ring_stage
X1  p0 p4 p1 p5 t1   ictl vdd vss ring_stage
X2  p1 p5 p2 p6 injn ictl vdd vss ring_stage
X3  p2 p6 p3 p7 t3   ictl vdd vss ring_stage
Bst vdd p0 i = (v(rstb, vss) < 0.9 ? 1m : 0)
.ends ring

.subckt ring_dac iref code0 code1 code2 code3 code4 trim0 trim1 iout ictl_copy vdd vss
Bsum  iout vss v = 0.30 + 0.0060 * ((v(code0) > 0.9) + 2 * (v(code1) > 0.9) + 4 * (v(code2) > 0.9)
+     + 8 * (v(code3) > 0.9) + 16 * (v(code4) > 0.9) + 0.25 * (v(trim0) > 0.9) + 0.5 * (v(trim1) > 0.9))
Bcopy ictl_copy vss v = v(iout, vss)
Rref  iref vss 10k
.ends ring_dac

.subckt clkbuf p0 p1 p2 p3 p4 p5 p6 p7 ictl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
B0 ck0 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p0, p4)))
B1 ck1 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p1, p5)))
B2 ck2 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p2, p6)))
B3 ck3 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p3, p7)))
B4 ck4 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p4, p0)))
B5 ck5 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p5, p1)))
B6 ck6 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p6, p2)))
B7 ck7 vss v = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(p7, p3)))
.ends clkbuf

* ----------------------------------------------------------------------------
* Slicer and back end in XSPICE digital
* ----------------------------------------------------------------------------
.model behav_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model behav_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model behav_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model behav_inv d_inverter(rise_delay=10p fall_delay=10p)
.model behav_buf d_buffer(rise_delay=10p fall_delay=10p)
.model behav_and d_and(rise_delay=10p fall_delay=10p)
.model behav_or d_or(rise_delay=10p fall_delay=10p)
.model behav_xor d_xor(rise_delay=10p fall_delay=10p)

.subckt slicer inp inn clk q qb vdd vss
Bcmp  cmp vss v = 0.9 + 0.9 * tanh(v(inp, inn) / 2m)
Aad   [cmp clk] [dcmp dclk] behav_adc
Aff   dcmp dclk NULL nul dq dqb behav_dff
Ada   [dq dqb] [q qb] behav_dac
.ends slicer

.subckt vote e0 c0 l0 e1 c1 l1 d0 d1 x0e x0l x1e x1l vdd vss
Aad   [e0 c0 l0 e1 c1 l1] [de0 dc0 dl0 de1 dc1 dl1] behav_adc
Aa0   [de0 dc0] a0 behav_and
Ab0   [dc0 dl0] b0 behav_and
Ac0   [de0 dl0] c0x behav_and
Am0   [a0 b0 c0x] dd0 behav_or
Aa1   [de1 dc1] a1 behav_and
Ab1   [dc1 dl1] b1 behav_and
Ac1   [de1 dl1] c1x behav_and
Am1   [a1 b1 c1x] dd1 behav_or
Ax0e  [de0 dc0] dx0e behav_xor
Ax0l  [dl0 dc0] dx0l behav_xor
Ax1e  [de1 dc1] dx1e behav_xor
Ax1l  [dl1 dc1] dx1l behav_xor
Ada   [dd0 dd1 dx0e dx0l dx1e dx1l] [d0 d1 x0e x0l x1e x1l] behav_dac
.ends vote

.subckt retimer d0 d1 x0e x0l x1e x1l ck r0 r1 rxe rxl vdd vss
Aad   [d0 d1 x0e x0l x1e x1l ck] [dd0 dd1 dx0e dx0l dx1e dx1l dck] behav_adc
Ainv  dck dckb behav_inv
Aoe   [dx0e dx1e] dxe behav_or
Aol   [dx0l dx1l] dxl behav_or
Af0   dd0 dckb NULL nul h0 h0b behav_dff
Afe   dx0e dckb NULL nul he he_b behav_dff
Afl   dx0l dckb NULL nul hl hl_b behav_dff
Aoe2  [he dx1e] me behav_or
Aol2  [hl dx1l] ml behav_or
Ar0   h0 dck NULL nul q0 q0b behav_dff
Ar1   dd1 dck NULL nul q1 q1b behav_dff
Are   me dck NULL nul qe qeb behav_dff
Arl   ml dck NULL nul ql qlb behav_dff
Ada   [q0 q1 qe ql] [r0 r1 rxe rxl] behav_dac
.ends retimer

* The counter steps 000, 001, 011, 111, 110; the word loads on 110 -> 000.
.subckt deser r0 r1 rxe rxl ck rstb word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 early late wclk div0 div1 div2 vdd vss
Aad   [r0 r1 rxe rxl ck rstb] [dr0 dr1 dxe dxl dck drstb] behav_adc
Arst  drstb drst behav_inv

* shift register, s0 oldest
As9   dr1 dck NULL drst s9 s9b behav_dff
As8   dr0 dck NULL drst s8 s8b behav_dff
As7   s9 dck NULL drst s7 s7b behav_dff
As6   s8 dck NULL drst s6 s6b behav_dff
As5   s7 dck NULL drst s5 s5b behav_dff
As4   s6 dck NULL drst s4 s4b behav_dff
As3   s5 dck NULL drst s3 s3b behav_dff
As2   s4 dck NULL drst s2 s2b behav_dff
As1   s3 dck NULL drst s1 s1b behav_dff
As0   s2 dck NULL drst s0 s0b behav_dff

* Johnson counter
Aq0   q2b dck NULL drst q0 q0b behav_dff
Aq1   q0 dck NULL drst q1 q1b behav_dff
Aq2n  [q1 q0] n2 behav_and
Aq2   n2 dck NULL drst q2 q2b behav_dff
Ald   [q2 q1 q0b] ld behav_and
Aldb  ld ldb behav_inv

* sticky flags over the word
Ake   [fe ldb] fe_keep behav_and
Akl   [fl ldb] fl_keep behav_and
Axe   [dxe fe_keep] fe_n behav_or
Axl   [dxl fl_keep] fl_n behav_or
Afe   fe_n dck NULL drst fe feb behav_dff
Afl   fl_n dck NULL drst fl flb behav_dff

* word register, loaded while the state is 110
Anew0  [ld s0] nw0 behav_and
Aold0  [ldb w0] ow0 behav_and
Anx0   [nw0 ow0] xw0 behav_or
Aw0    xw0 dck NULL drst w0 w0b behav_dff
Anew1  [ld s1] nw1 behav_and
Aold1  [ldb w1] ow1 behav_and
Anx1   [nw1 ow1] xw1 behav_or
Aw1    xw1 dck NULL drst w1 w1b behav_dff
Anew2  [ld s2] nw2 behav_and
Aold2  [ldb w2] ow2 behav_and
Anx2   [nw2 ow2] xw2 behav_or
Aw2    xw2 dck NULL drst w2 w2b behav_dff
Anew3  [ld s3] nw3 behav_and
Aold3  [ldb w3] ow3 behav_and
Anx3   [nw3 ow3] xw3 behav_or
Aw3    xw3 dck NULL drst w3 w3b behav_dff
Anew4  [ld s4] nw4 behav_and
Aold4  [ldb w4] ow4 behav_and
Anx4   [nw4 ow4] xw4 behav_or
Aw4    xw4 dck NULL drst w4 w4b behav_dff
Anew5  [ld s5] nw5 behav_and
Aold5  [ldb w5] ow5 behav_and
Anx5   [nw5 ow5] xw5 behav_or
Aw5    xw5 dck NULL drst w5 w5b behav_dff
Anew6  [ld s6] nw6 behav_and
Aold6  [ldb w6] ow6 behav_and
Anx6   [nw6 ow6] xw6 behav_or
Aw6    xw6 dck NULL drst w6 w6b behav_dff
Anew7  [ld s7] nw7 behav_and
Aold7  [ldb w7] ow7 behav_and
Anx7   [nw7 ow7] xw7 behav_or
Aw7    xw7 dck NULL drst w7 w7b behav_dff
Anew8  [ld s8] nw8 behav_and
Aold8  [ldb w8] ow8 behav_and
Anx8   [nw8 ow8] xw8 behav_or
Aw8    xw8 dck NULL drst w8 w8b behav_dff
Anew9  [ld s9] nw9 behav_and
Aold9  [ldb w9] ow9 behav_and
Anx9   [nw9 ow9] xw9 behav_or
Aw9    xw9 dck NULL drst w9 w9b behav_dff
Anew10  [ld fe] nw10 behav_and
Aold10  [ldb w10] ow10 behav_and
Anx10   [nw10 ow10] xw10 behav_or
Aw10    xw10 dck NULL drst w10 w10b behav_dff
Anew11  [ld fl] nw11 behav_and
Aold11  [ldb w11] ow11 behav_and
Anx11   [nw11 ow11] xw11 behav_or
Aw11    xw11 dck NULL drst w11 w11b behav_dff
Awb   q1 q1w behav_buf
Ada   [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 q1w q0 q1 q2]
+     [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 early late wclk div0 div1 div2] behav_dac
.ends deser
