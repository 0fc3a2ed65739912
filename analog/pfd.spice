* ==============================================================================
* pfd.spice -- phase-frequency detector with delayed reset
* ==============================================================================

.subckt pfd vdd vss ref fb up up_b dn dn_b

* ------------------------------------------------------------------------------
* Input buffers, equal on both sides
* ------------------------------------------------------------------------------
* The flip-flops see refi and fbi only, so their edges match whatever drives the
* pins. The divider's fb edge is slower than a buffered reference, and two
* equal stages cut that difference to a few ps of delay.
xm45    refb   ref    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xm46    refb   ref    vss    vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
xm47    refi   refb   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.73  as=0.73  pd=5.62  ps=5.62
xm48    refi   refb   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xm49    fbb    fb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1
xm50    fbb    fb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
xm51    fbi    fbb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.73  as=0.73  pd=5.62  ps=5.62
xm52    fbi    fbb    vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.37  as=0.37  pd=3.1   ps=3.1

* ------------------------------------------------------------------------------
* Up flip-flop, set by the rising ref edge
* ------------------------------------------------------------------------------
* Node ua is precharged while ref is low, and the ref edge pulls ub low through
* the stack. ua then floats high until reset, so later ref edges do nothing. A
* weak keeper holds ub because it can float for a whole reference period.
xm1     un1    rst    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm2     ua     refi   un1    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm3     ua     rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm4     ub     ua     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5     ub     refi   un2    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm6     un2    ua     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* keeper
xm7     ub     uq     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm8     ub     uq     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42

* state, true polarity
xm9     uq     ub     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm10    uq     ub     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Down flip-flop, set by the rising fb edge
* ------------------------------------------------------------------------------
xm11    dn1    rst    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm12    da     fbi    dn1    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm13    da     rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm14    db     da     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15    db     fbi    dn2    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm16    dn2    da     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* keeper
xm17    db     dq     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm18    db     dq     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42

* state, true polarity
xm19    dq     db     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm20    dq     db     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Reset: NOR of both set nodes
* ------------------------------------------------------------------------------
* The gate, the discharge of ua and da and the recharge of ub and db make the
* overlap of up and dn (about 240 ps at tt) that keeps the pump out of its dead
* zone. An AND with a delay chain gave 300 to 900 ps here.
xm21    rp1    ub     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm22    rst    db     rp1    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm23    rst    ub     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88
xm24    rst    db     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88  ps=1.88

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* up takes ub through an always-on transmission gate and one inverter, and up_b
* takes uq through one inverter. The gate stands in for the state inverter's
* delay, and the weak cross-coupled pair pulls the two edges together.
* The pump's switch pairs sit near threshold where their gates cross, so each
* pair is driven make-before-break: up and up_b (pfet gates) fall fast and rise
* slowly, dn and dn_b (nfet gates) rise fast and fall slowly. Equal drivers left
* both switches of a pair off for 35 to 55 ps on each edge, and the charge then
* stored on the current sources gave +0.67 fC a cycle at zero offset (tt, vmid).
xm25    ut     vdd    ub     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm26    ut     vss    ub     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm27    up     ut     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm28    up     ut     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm29    up_b   uq     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm30    up_b   uq     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm31    up     up_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm32    up     up_b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm33    up_b   up     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm34    up_b   up     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42

xm35    dt     vdd    db     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm36    dt     vss    db     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm37    dn     dt     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xm38    dn     dt     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xm39    dn_b   dq     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xm40    dn_b   dq     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xm41    dn     dn_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm42    dn     dn_b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm43    dn_b   dn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42
xm44    dn_b   dn     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw1     ua     vss  1f
cw2     ub     vss  1.5f
cw3     uq     vss  2f
cw4     ut     vss  1f
cw5     un1    vss  0.3f
cw6     un2    vss  0.3f
cw7     da     vss  1f
cw8     db     vss  1.5f
cw9     dq     vss  2f
cw10    dt     vss  1f
cw11    dn1    vss  0.3f
cw12    dn2    vss  0.3f
cw13    rp1    vss  0.3f
cw14    rst    vss  3f
cw15    up     vss  3f
cw16    up_b   vss  3f
cw17    dn     vss  3f
cw18    dn_b   vss  3f
cw19    refb   vss  1f
cw20    refi   vss  2f
cw21    fbb    vss  1f
cw22    fbi    vss  2f

.ends
