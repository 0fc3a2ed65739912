* ==============================================================================
* divn.spice -- loadable divide by M, 4 to 8
* ==============================================================================
* The counter runs M, M-1 ... 1 and loads m3..m0 in state 1, so the ratio word
* is the load word and every unused state (0, 9 to 15) counts down into the
* sequence. Diffusion 0.29 um long on every device.

* ------------------------------------------------------------------------------
* Gates (local to divn)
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

* series PMOS at four times the NMOS width
.subckt divn_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa x  a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y  b x   vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y  a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y  b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
cw_x x vss 0.1f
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

* Positive-edge master-slave flip-flop with transmission gates (q = d, qb = not d)
.subckt divn_dff d ckp ckb q qb vdd vss

* master, transparent while ck is low
xtn1 m  ckb d   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp1 m  ckp d   vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1  m  mb vdd vss divn_inv wn=0.42 wp=0.84
xi2  mb mf vdd vss divn_inv wn=0.42 wp=0.42   $ keeper, weaker than the input gate
xtn2 m  ckp mf  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp2 m  ckb mf  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, transparent while ck is high
xtn3 s  ckp mb  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp3 s  ckb mb  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3  s  q  vdd vss divn_inv wn=0.84 wp=1.26   $ drives the count logic
xi4  q  qb vdd vss divn_inv wn=0.42 wp=0.84
xtn4 s  ckb qb  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp4 s  ckp qb  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimates)
cw_m  m  vss 0.3f
cw_mb mb vss 0.3f
cw_mf mf vss 0.2f
cw_s  s  vss 0.3f
.ends

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt divn vdd vss ck m0 m1 m2 m3 fb

* clock buffer: the first inverter is div2's whole load
xckb ck  ckb vdd vss divn_inv wn=0.84 wp=1.68
xckp ckb ckp vdd vss divn_inv wn=1.26 wp=2.52   $ 20 clock gates of five flip-flops

* state flip-flops: each stores the complement of the next state (sn = not s)
xf0 nb0 ckp ckb sn0 s0 vdd vss divn_dff
xf1 nb1 ckp ckb sn1 s1 vdd vss divn_dff
xf2 nb2 ckp ckb sn2 s2 vdd vss divn_dff
xf3 nb3 ckp ckb sn3 s3 vdd vss divn_dff

* terminal count, state 1
xhi s3  s2  hi0 vdd vss divn_nor2
xlo s1  sn0 lo1 vdd vss divn_nor2
xtb hi0 lo1 tcb vdd vss divn_nand2
xtc tcb tc      vdd vss divn_inv wn=0.84 wp=1.68   $ four load selects

* decrement: bit k flips when every lower bit is 0
xz2  s1  s0  z2  vdd vss divn_nor2
xz2b z2  z2b     vdd vss divn_inv
xz3  s2  z2b z3  vdd vss divn_nor2
xz3b z3  z3b     vdd vss divn_inv
xd1  s1  sn0 sn1 s0  dec1 vdd vss divn_aoi22
xd2  s2  z2  sn2 z2b dec2 vdd vss divn_aoi22
xd3  s3  z3  sn3 z3b dec3 vdd vss divn_aoi22

* load M at the terminal count, otherwise decrement
xn0 tc m0 tcb sn0  nb0 vdd vss divn_aoi22
xn1 tc m1 tcb dec1 nb1 vdd vss divn_aoi22
xn2 tc m2 tcb dec2 nb2 vdd vss divn_aoi22
xn3 tc m3 tcb dec3 nb3 vdd vss divn_aoi22

* retimed output, sized for about 10 fF
xff tcb ckp ckb fbn fbq vdd vss divn_dff
xfb fbn fb vdd vss divn_inv wn=0.84 wp=1.68

* wire loads (estimates)
cw_ckb  ckb  vss 1.0f
cw_ckp  ckp  vss 3.0f
cw_s0   s0   vss 0.8f
cw_s1   s1   vss 0.8f
cw_s2   s2   vss 0.8f
cw_s3   s3   vss 0.8f
cw_sn0  sn0  vss 0.8f
cw_sn1  sn1  vss 0.8f
cw_sn2  sn2  vss 0.8f
cw_sn3  sn3  vss 0.8f
cw_nb0  nb0  vss 0.4f
cw_nb1  nb1  vss 0.4f
cw_nb2  nb2  vss 0.4f
cw_nb3  nb3  vss 0.4f
cw_hi0  hi0  vss 0.3f
cw_lo1  lo1  vss 0.3f
cw_tcb  tcb  vss 1.0f
cw_tc   tc   vss 1.0f
cw_z2   z2   vss 0.4f
cw_z2b  z2b  vss 0.4f
cw_z3   z3   vss 0.4f
cw_z3b  z3b  vss 0.4f
cw_dec1 dec1 vss 0.3f
cw_dec2 dec2 vss 0.3f
cw_dec3 dec3 vss 0.3f
cw_fbn  fbn  vss 0.4f
cw_fbq  fbq  vss 0.2f
cw_fb   fb   vss 1.0f

.ends
