* ==============================================================================
* divn.spice -- programmable TSPC divide by M, 4 to 8
* ==============================================================================
* The counter runs M, M-1 ... 1 and loads m3..m0 in state 1, so the ratio word
* is the load word and every unused state (0, 9 to 15) counts down into the
* sequence. Diffusion 0.29 um long on every device.

* ------------------------------------------------------------------------------
* Cells (local to divn)
* ------------------------------------------------------------------------------

.subckt divn_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

.subckt divn_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y  a x   vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb x  b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x x vss 0.1f
.ends

.subckt divn_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa x  a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y  b x   vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y  a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y  b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x x vss 0.1f
.ends

.subckt divn_nor3 a b c y vdd vss wn=0.42 wp=2.52
xpa x1 a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb x2 b x1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y  c x2  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y  a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y  b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y  c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x1 x1 vss 0.1f
cw_x2 x2 vss 0.1f
.ends

* y = not (a1 a2 + b1 b2)
.subckt divn_aoi22 a1 a2 b1 b2 y vdd vss wn=0.84 wp=1.68
xpa1 x  a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 x  a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y  b1 x   vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 y  b2 x   vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna1 y  a1 xa  vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 xa a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 y  b1 xb  vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 xb b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x  x  vss 0.15f
cw_xa xa vss 0.1f
cw_xb xb vss 0.1f
.ends

* y = not (a1 a2 + b1 b2 + c1 c2); three PMOS groups in series, so they are wide
.subckt divn_aoi222 a1 a2 b1 b2 c1 c2 y vdd vss wn=0.84 wp=2.52
xpa1 x1 a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 x1 a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 x2 b1 x1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 x2 b2 x1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc1 y  c1 x2  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc2 y  c2 x2  vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna1 y  a1 xa  vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 xa a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 y  b1 xb  vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 xb b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc1 y  c1 xc  vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc2 xc c2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x1 x1 vss 0.15f
cw_x2 x2 vss 0.15f
cw_xa xa vss 0.1f
cw_xb xb vss 0.1f
cw_xc xc vss 0.1f
.ends

* TSPC flip-flop on the rising edge, q = not d: input latch (a = not d while
* ck is low), precharged stage (b = d after the edge), output stage (q = not b)
.subckt divn_tspc d ck q vdd vss
xp1 n1 d  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xp2 a  ck n1  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xn1 a  d  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 b  ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 b  a  n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4 q  b  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn4 q  ck n3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xn5 n3 b  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
cw_n1 n1 vss 0.2f
cw_a  a  vss 0.4f
cw_b  b  vss 0.4f
cw_n2 n2 vss 0.2f
cw_n3 n3 vss 0.2f
.ends

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt divn vdd vss ck m0 m1 m2 m3 fb

* clock buffer: the first inverter is div2's whole load
xckb ck  ckb vdd vss divn_inv wn=0.84 wp=1.68
xckp ckb ckp vdd vss divn_inv wn=1.68 wp=3.36   $ 24 clock gates of six flip-flops

* ------------------------------------------------------------------------------
* State s3..s0, true polarity at the flip-flop outputs
* ------------------------------------------------------------------------------

xf0 d0 ckp s0 vdd vss divn_tspc
xf1 d1 ckp s1 vdd vss divn_tspc
xf2 d2 ckp s2 vdd vss divn_tspc
xf3 d3 ckp s3 vdd vss divn_tspc

xi0 s0 sb0 vdd vss divn_inv
xi1 s1 sb1 vdd vss divn_inv
xi2 s2 sb2 vdd vss divn_inv
xi3 s3 sb3 vdd vss divn_inv

* ------------------------------------------------------------------------------
* Next state: s - 1, or s - 1 + m in state 1 (where s - 1 is 0)
* ------------------------------------------------------------------------------

* borrows: z2 = (s1 s0 = 0), z3 = (s2 s1 s0 = 0)
xz2  s1 s0    z2  vdd vss divn_nor2
xz2b z2 zb2       vdd vss divn_inv
xz3  s2 s1 s0 z3  vdd vss divn_nor3
xz3b z3 zb3       vdd vss divn_inv

* each d is the complement of the next state, since the flip-flop inverts
xn0 tc m0 sb0 vdd d0 vdd vss divn_aoi22
xn1 s1 s0  sb1 sb0 tc m1 d1 vdd vss divn_aoi222
xn2 s2 zb2 sb2 z2  tc m2 d2 vdd vss divn_aoi222
xn3 s3 zb3 sb3 z3  tc m3 d3 vdd vss divn_aoi222

* ------------------------------------------------------------------------------
* Terminal count, registered from state 2, and the retimed output
* ------------------------------------------------------------------------------

* tc is high through state 1. Its own flip-flop drives the four loads, and a
* second one on the same input drives fb, so the fb load never slows the count.
xe1  s3  s2  e1  vdd vss divn_nor2
xe2  sb1 s0  e2  vdd vss divn_nor2
xe   e1  e2  dtc vdd vss divn_nand2
xftc dtc ckp tc  vdd vss divn_tspc
xffb dtc ckp fbq vdd vss divn_tspc
xfb1 fbq fbn vdd vss divn_inv wn=0.42 wp=0.84
xfb2 fbn fb  vdd vss divn_inv wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

cw_ckb ckb vss 1.0f
cw_ckp ckp vss 4.0f
cw_s0  s0  vss 0.8f
cw_s1  s1  vss 0.8f
cw_s2  s2  vss 0.8f
cw_s3  s3  vss 0.8f
cw_sb0 sb0 vss 0.5f
cw_sb1 sb1 vss 0.5f
cw_sb2 sb2 vss 0.5f
cw_sb3 sb3 vss 0.5f
cw_d0  d0  vss 0.3f
cw_d1  d1  vss 0.3f
cw_d2  d2  vss 0.3f
cw_d3  d3  vss 0.3f
cw_z2  z2  vss 0.4f
cw_zb2 zb2 vss 0.3f
cw_z3  z3  vss 0.4f
cw_zb3 zb3 vss 0.3f
cw_e1  e1  vss 0.3f
cw_e2  e2  vss 0.3f
cw_dtc dtc vss 0.5f
cw_tc  tc  vss 1.0f
cw_fbq fbq vss 0.3f
cw_fbn fbn vss 0.3f
cw_fb  fb  vss 1.0f

.ends
