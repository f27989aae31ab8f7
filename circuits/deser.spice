* ============================================================================
* deser.spice     2:10 deserialiser with divide-by-5 word clock
* ============================================================================

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt deser_inv a y vdd vss
* minimum, p twice n for equal edges
XM1n   y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends deser_inv

.subckt deser_nand2 a b y vdd vss
* minimum, the stack has a full cycle of slack
XM1n1  y     a     mid   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1n2  mid   b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p1  y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM1p2  y     b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends deser_nand2

.subckt deser_nor2 a b y vdd vss
* p stack doubled to keep the rise near the fall
XM1n1  y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1n2  y     b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p1  y     a     mid   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XM1p2  mid   b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
.ends deser_nor2

.subckt deser_mux2 a b s sb y vdd vss
* y = a when s is high, minimum gates into a flop input
XM1n   a     s     y     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1p   a     sb    y     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM2n   b     sb    y     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM2p   b     s     y     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends deser_mux2

* Master-slave flop with asynchronous clear. rstb low forces both latches
* through their NAND, so q is low whatever ck does.
* Minimum devices, as in a gated-feedback flop nothing fights.
.subckt deser_dffr d ck rstb q vdd vss
* local clock phases
XMc1n  ckn   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc1p  ckn   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMc2n  ckp   ckn   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMc2p  ckp   ckn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* master, open while ck is low
XMm1n  d     ckn   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm1p  d     ckp   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2n1 m2    m1    mm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2n2 mm    rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm2p1 m2    m1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm2p2 m2    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm3n  mf    m2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm3p  mf    m2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMm4n  mf    ckp   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMm4p  mf    ckn   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* slave, open while ck is high
XMs1n  m2    ckp   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs1p  m2    ckn   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2n  q     s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs2p  q     s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs3n1 sf    q     sm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs3n2 sm    rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs3p1 sf    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs3p2 sf    rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMs4n  sf    ckn   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMs4p  sf    ckp   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends deser_dffr

* ----------------------------------------------------------------------------
* Deserialiser
* ----------------------------------------------------------------------------

.subckt deser r0 r1 rxe rxl ck rstb word0 word1 word2 word3 word4 word5 word6
+ word7 word8 word9 early late wclk div0 div1 div2 strobe sack vdd vss

* Clock tree. The last stage (2/4 um) drives 25 flops of about 2.5 fF and
* the wire. Its delay is covered by the hold buffers in the retimer.
XMck1n ckb   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XMck1p ckb   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18
XMck2n cki   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMck2p cki   ckb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
Cw_cki cki vss 15f $ wire estimate

* Own branch for the ten strobe flops, so the word path keeps its clock
* delay. 1/2 um for 25 fF of flops and 5 fF of wire.
XMck3n cks   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMck3p cks   ckb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Cw_cks cks vss 5f $ wire estimate

* Clear tree. rstb is asserted asynchronously and must be released away
* from a rising edge of ck, because the counter has no synchroniser. The
* last stage (1/2 um) drives 70 NAND inputs.
XMrs1n rsb   rstb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMrs1p rsb   rstb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMrs2n rsi   rsb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMrs2p rsi   rsb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Cw_rsi rsi vss 10f $ wire estimate

* divide-by-5 Johnson counter
Xc0  q2b cki rsi q0 vdd vss deser_dffr
Xc1  q0  cki rsi q1 vdd vss deser_dffr
Xc2  a10 cki rsi q2 vdd vss deser_dffr
Xi2  q2  q2b vdd vss deser_inv
Xn10 q1  q0  n10 vdd vss deser_nand2
Xa10 n10 a10 vdd vss deser_inv

* word load in state 110
Xld  q2b q0 load vdd vss deser_nor2
Xldb load loadb vdd vss deser_inv
Cw_load  load  vss 5f $ wire estimate
Cw_loadb loadb vss 5f $ wire estimate

* two-bit shift register, r0 is the earlier bit
Xs3a r0  cki rsi p3a vdd vss deser_dffr
Xs3b r1  cki rsi p3b vdd vss deser_dffr
Xs2a p3a cki rsi p2a vdd vss deser_dffr
Xs2b p3b cki rsi p2b vdd vss deser_dffr
Xs1a p2a cki rsi p1a vdd vss deser_dffr
Xs1b p2b cki rsi p1b vdd vss deser_dffr
Xs0a p1a cki rsi p0a vdd vss deser_dffr
Xs0b p1b cki rsi p0b vdd vss deser_dffr

* word register, holds between loads
Xm0  p0a word0 load loadb wd0 vdd vss deser_mux2
Xw0  wd0 cki rsi word0 vdd vss deser_dffr
Xm1  p0b word1 load loadb wd1 vdd vss deser_mux2
Xw1  wd1 cki rsi word1 vdd vss deser_dffr
Xm2  p1a word2 load loadb wd2 vdd vss deser_mux2
Xw2  wd2 cki rsi word2 vdd vss deser_dffr
Xm3  p1b word3 load loadb wd3 vdd vss deser_mux2
Xw3  wd3 cki rsi word3 vdd vss deser_dffr
Xm4  p2a word4 load loadb wd4 vdd vss deser_mux2
Xw4  wd4 cki rsi word4 vdd vss deser_dffr
Xm5  p2b word5 load loadb wd5 vdd vss deser_mux2
Xw5  wd5 cki rsi word5 vdd vss deser_dffr
Xm6  p3a word6 load loadb wd6 vdd vss deser_mux2
Xw6  wd6 cki rsi word6 vdd vss deser_dffr
Xm7  p3b word7 load loadb wd7 vdd vss deser_mux2
Xw7  wd7 cki rsi word7 vdd vss deser_dffr
Xm8  r0  word8 load loadb wd8 vdd vss deser_mux2
Xw8  wd8 cki rsi word8 vdd vss deser_dffr
Xm9  r1  word9 load loadb wd9 vdd vss deser_mux2
Xw9  wd9 cki rsi word9 vdd vss deser_dffr

* Sticky flags. The load cycle's own flag joins the word being loaded and
* the accumulator restarts from zero.
Xne1 acce rxe ne vdd vss deser_nor2
Xne2 load ne aed vdd vss deser_nor2
Xae  aed cki rsi acce vdd vss deser_dffr
Xoe  ne oe vdd vss deser_inv
Xnl1 accl rxl nl vdd vss deser_nor2
Xnl2 load nl ald vdd vss deser_nor2
Xal  ald cki rsi accl vdd vss deser_dffr
Xol  nl ol vdd vss deser_inv
Xme  oe early load loadb fe vdd vss deser_mux2
Xfe  fe cki rsi early vdd vss deser_dffr
Xml  ol late  load loadb fl vdd vss deser_mux2
Xfl  fl cki rsi late  vdd vss deser_dffr

* wclk, stage 1/2 um for 20 fF of logic
XMw1n  w1b   q1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMw1p  w1b   q1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMw2n  wclk  w1b   vss   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMw2p  wclk  w1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Strobe synchroniser. strobe toggles in the refclk domain, so it passes
* two flops before its change is looked for.
Xy1  strobe cks rsi sy1 vdd vss deser_dffr
Xy2  sy1 cks rsi sy2 vdd vss deser_dffr
Xy3  sy2 cks rsi sy3 vdd vss deser_dffr
Xiy2 sy2 sy2b vdd vss deser_inv
Xiy3 sy3 sy3b vdd vss deser_inv

* change, sy2 xor sy3
Xxch sy2b sy2 sy3 sy3b chx vdd vss deser_mux2
Xchb chx chb vdd vss deser_inv
Xch  chb ch vdd vss deser_inv
Cw_ch ch vss 3f $ wire estimate

* Counter state held on the cycle the synchronised strobe changes
Xh0m q0 h0 ch chb h0d vdd vss deser_mux2
Xh0  h0d cks rsi h0 vdd vss deser_dffr
Xh1m q1 h1 ch chb h1d vdd vss deser_mux2
Xh1  h1d cks rsi h1 vdd vss deser_dffr
Xh2m q2 h2 ch chb h2d vdd vss deser_mux2
Xh2  h2d cks rsi h2 vdd vss deser_dffr

* The held state is presented, and sack takes the synchronised strobe, on
* the load edge, where wclk falls. A change seen on the load cycle itself
* goes straight through the hold mux, so the count stays exact in every
* phase. The buffers keep two pass gates from driving a third.
Xh0a h0d h0e vdd vss deser_inv
Xh0b h0e h0f vdd vss deser_inv
Xh1a h1d h1e vdd vss deser_inv
Xh1b h1e h1f vdd vss deser_inv
Xh2a h2d h2e vdd vss deser_inv
Xh2b h2e h2f vdd vss deser_inv
Xd0m h0f dq0 load loadb dd0 vdd vss deser_mux2
Xd0  dd0 cks rsi dq0 vdd vss deser_dffr
Xd1m h1f dq1 load loadb dd1 vdd vss deser_mux2
Xd1  dd1 cks rsi dq1 vdd vss deser_dffr
Xd2m h2f dq2 load loadb dd2 vdd vss deser_mux2
Xd2  dd2 cks rsi dq2 vdd vss deser_dffr
Xakm sy2 akq load loadb akd vdd vss deser_mux2
Xak  akd cks rsi akq vdd vss deser_dffr

* output buffers
Xb0a dq0 b0 vdd vss deser_inv
Xb0b b0 div0 vdd vss deser_inv
Xb1a dq1 b1 vdd vss deser_inv
Xb1b b1 div1 vdd vss deser_inv
Xb2a dq2 b2 vdd vss deser_inv
Xb2b b2 div2 vdd vss deser_inv
Xbka akq bk vdd vss deser_inv
Xbkb bk sack vdd vss deser_inv
.ends deser
