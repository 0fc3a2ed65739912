* ==============================================================================
* cp.spice -- current-steering charge pump with hold
* ==============================================================================

.subckt cp vdd vss up up_b dn dn_b hold ib vmid vctrl vzero

* ------------------------------------------------------------------------------
* Bias mirrors, 1:1 from ib
* ------------------------------------------------------------------------------
* Every copy of the ib diode is the same 16/4 um unit, so Icp is a unit ratio
* of the bias current. The 4 um length is for matching, flicker and output
* resistance (2 um left the up current 1.7% low). The width keeps the sink
* saturated down to 0.45 V.
xm1     ib     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=4  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32
xm2     ns     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=4  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32
xm3     pg     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=4  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32

* pfet diode and source, 64/4 um for the same reasons at about 1.2 V gate drive
xm4     pg     pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=64  l=4  nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64
xm5     ps     pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=64  l=4  nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* The source goes to vctrl while up is high and to the dummy node otherwise, and
* the sink likewise with dn. Both sides are 2/0.15 um, so the injected channel
* charge of the pfet and nfet switches largely cancels.
xm6     vctrl  up_b   ps     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xm7     dmy    up     ps     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xm8     vctrl  dn     ns     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xm9     dmy    dn_b   ns     vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Unity-gain buffer, dmy follows vctrl
* ------------------------------------------------------------------------------
* Two followers share the output. The nfet pair covers the top of the range and
* the pfet pair the bottom, where the nfet tail has no headroom (an nfet pair
* alone let dmy fall to 0.04 V at vl with up on). Near either rail only one
* pair works, and it must still source or sink the whole pump current that the
* dummy branch takes while only one side is on, so each tail is two units
* (20 uA, twice Icp). A tail equal to Icp left dmy 0.30 to 0.47 V below vctrl
* at vh with up on, and the switch nodes then shared that step with vctrl on
* every edge.
xm10    ntail  ib     vss    vss  sky130_fd_pr__nfet_01v8  w=32  l=4  nf=8  ad=4.64  as=4.64  pd=36.64  ps=36.64
xm11    ax     vctrl  ntail  vss  sky130_fd_pr__nfet_01v8  w=10  l=1  nf=2  ad=1.45  as=1.45  pd=11.16  ps=11.16
xm12    dmy    dmy    ntail  vss  sky130_fd_pr__nfet_01v8  w=10  l=1  nf=2  ad=1.45  as=1.45  pd=11.16  ps=11.16
xm13    ax     ax     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1  nf=2  ad=1.16  as=1.16  pd=9.16   ps=9.16
xm14    dmy    ax     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1  nf=2  ad=1.16  as=1.16  pd=9.16   ps=9.16

xm15    ptail  pg     vdd    vdd  sky130_fd_pr__pfet_01v8  w=128 l=4  nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xm16    bx     vctrl  ptail  vdd  sky130_fd_pr__pfet_01v8  w=16  l=1  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xm17    dmy    dmy    ptail  vdd  sky130_fd_pr__pfet_01v8  w=16  l=1  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xm18    bx     bx     vss    vss  sky130_fd_pr__nfet_01v8  w=4   l=1        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm19    dmy    bx     vss    vss  sky130_fd_pr__nfet_01v8  w=4   l=1        ad=1.16  as=1.16  pd=8.58   ps=8.58

* dominant pole, 1 pF
xc1     dmy    vss           sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* ------------------------------------------------------------------------------
* Hold buffer, vmid to vhb, biased only while hold is asserted
* ------------------------------------------------------------------------------
* vmid comes from a 10 kohm divider, and with C1 on it the hold took 2.5 us to
* reach 10 mV. The follower slews C1 at up to its 80 uA tail (eight units) and
* then settles through about 1 kohm, and vmid sees one gate. The wide load
* mirror sits at about vmid across its diode, which keeps the systematic
* offset to a few mV. The tail is cut while hold is low, so the buffer draws
* nothing in lock.
xm26    htail  ib     vss    vss  sky130_fd_pr__nfet_01v8  w=128 l=4  nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
xm27    hsrc   hold   htail  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15 nf=4 ad=2.32  as=2.32  pd=18.32  ps=18.32
xm28    hx     vmid   hsrc   vss  sky130_fd_pr__nfet_01v8  w=64  l=0.5 nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64
xm29    vhb    vhb    hsrc   vss  sky130_fd_pr__nfet_01v8  w=64  l=0.5 nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64
xm30    hx     hx     vdd    vdd  sky130_fd_pr__pfet_01v8  w=96  l=1   nf=8  ad=13.92 as=13.92 pd=103.92 ps=103.92
xm31    vhb    hx     vdd    vdd  sky130_fd_pr__pfet_01v8  w=96  l=1   nf=8  ad=13.92 as=13.92 pd=103.92 ps=103.92

* ------------------------------------------------------------------------------
* Hold switches to vhb
* ------------------------------------------------------------------------------
* Both devices sit near threshold with their sources at vmid, so they are wide
* and short. At 4/0.5 and 8/0.5 um they passed 11 uA and 1 uA with 0.18 V
* across, and the hold took 1.2 us. The gate area, and so the charge left on
* the filter at release, is the same as at 4/0.5 um.
xm20    holdb  hold   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xm21    holdb  hold   vss    vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15       ad=0.15  as=0.15  pd=1.58   ps=1.58
xm22    vctrl  hold   vhb    vss  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32
xm23    vctrl  holdb  vhb    vdd  sky130_fd_pr__pfet_01v8  w=32  l=0.15 nf=8  ad=4.64  as=4.64  pd=36.64  ps=36.64
xm24    vzero  hold   vhb    vss  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32
xm25    vzero  holdb  vhb    vdd  sky130_fd_pr__pfet_01v8  w=32  l=0.15 nf=8  ad=4.64  as=4.64  pd=36.64  ps=36.64

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw1     ib     vss  10f
cw2     ns     vss  3f
cw3     ps     vss  3f
cw4     pg     vss  5f
cw5     dmy    vss  5f
cw6     ntail  vss  3f
cw7     ptail  vss  3f
cw8     bx     vss  3f
cw9     ax     vss  3f
cw10    holdb  vss  2f
cw11    vctrl  vss  10f
cw12    vzero  vss  10f
cw13    vmid   vss  5f
cw14    vhb    vss  5f
cw15    hx     vss  3f
cw16    hsrc   vss  3f
cw17    htail  vss  3f

.ends
