* ==============================================================================
* wcomp.spice -- clocked window comparator on vctrl
* ==============================================================================

.subckt wcomp vdd vss ref vctrl vl vh ib_comp hi lo

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------

* 20 uA in, 10 uA to each preamp tail, 5 uA to the PMOS mirror
xmb0  ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmb1  tailh   ib_comp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmb2  pbias   ib_comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1       ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3  pbias   pbias   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4  taill   pbias   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.16
* wire estimates
cwpb  pbias   vss 2f
cwth  tailh   vss 2f
cwtl  taill   vss 2f

* ------------------------------------------------------------------------------
* High-side preamplifier (NMOS pair, vctrl against vh)
* ------------------------------------------------------------------------------

* The cascodes hold the input drains still, so the latch's kick never reaches vctrl
* through the input devices' gate-drain overlap. Inputs at L = 0.5 um sit near weak
* inversion at 5 uA a side, which leaves 0.4 V across the tail at vh. The 40 kohm
* loads give a differential gain of 3.5 and 1.6 V of common mode for the NMOS latch.
xmh1  dh1  vctrl tailh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh2  dh2  vh    tailh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh3  ah1  vdd   dh1   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4  ah2  vdd   dh2   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh1  vdd  ah1   vss sky130_fd_pr__res_high_po w=0.35 l=39.5
xrh2  vdd  ah2   vss sky130_fd_pr__res_high_po w=0.35 l=39.5
* wire estimates
cwdh1 dh1  vss 1f
cwdh2 dh2  vss 1f
cwah1 ah1  vss 2f
cwah2 ah2  vss 2f

* ------------------------------------------------------------------------------
* Low-side preamplifier (PMOS pair, vctrl against vl)
* ------------------------------------------------------------------------------

* Input devices at L = 0.15 um with the well on their sources need 0.62 V of gate
* drive at 5 uA, against 0.89 V at L = 0.25 um, which leaves 0.44 V across the tail
* at vl. The loads give a gain of 2.5 and 0.2 V of common mode for the PMOS latch.
xml1  dl1  vctrl taill taill sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xml2  dl2  vl    taill taill sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xml3  al1  vss   dl1   vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15      ad=1.16 as=1.16 pd=8.58 ps=8.58
xml4  al2  vss   dl2   vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15      ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1  al1  vss   vss sky130_fd_pr__res_high_po w=0.35 l=39.5
xrl2  al2  vss   vss sky130_fd_pr__res_high_po w=0.35 l=39.5
* wire estimates
cwdl1 dl1  vss 1f
cwdl2 dl2  vss 1f
cwal1 al1  vss 2f
cwal2 al2  vss 2f

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* ck_h is high and ck_l low while ref is low: both latches evaluate from the falling edge.
xmc1  ck_h ref  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2  ck_h ref  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmc3  ck_l ck_h vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmc4  ck_l ck_h vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* wire estimates
cwckh ck_h vss 2f
cwckl ck_l vss 2f

* ------------------------------------------------------------------------------
* High-side latch (NMOS StrongARM, outputs precharged high)
* ------------------------------------------------------------------------------

* Minimum devices, since the preamplifier's gain divides the latch offset.
* xh1 falls first when ah2 > ah1, that is when vctrl > vh.
xsh0  th   ck_h vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsh1  sh1  ah2  th  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsh2  sh2  ah1  th  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsh3  xh1  xh2  sh1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh4  xh2  xh1  sh2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh5  xh1  xh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsh6  xh2  xh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsh7  xh1  ck_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh8  xh2  ck_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh9  sh1  ck_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh10 sh2  ck_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire estimates
cwth2 th   vss 1f
cwsh1 sh1  vss 1f
cwsh2 sh2  vss 1f
cwxh1 xh1  vss 1f
cwxh2 xh2  vss 1f

* ------------------------------------------------------------------------------
* Low-side latch (PMOS StrongARM, outputs precharged low)
* ------------------------------------------------------------------------------

* yl1 rises first when al2 < al1, that is when vctrl < vl.
xsl0  tl   ck_l vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsl1  sl1  al2  tl  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsl2  sl2  al1  tl  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsl3  yl1  yl2  sl1 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsl4  yl2  yl1  sl2 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsl5  yl1  yl2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsl6  yl2  yl1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsl7  yl1  ck_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl8  yl2  ck_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl9  sl1  ck_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl10 sl2  ck_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cwtl2 tl   vss 1f
cwsl1 sl1  vss 1f
cwsl2 sl2  vss 1f
cwyl1 yl1  vss 1f
cwyl2 yl2  vss 1f

* ------------------------------------------------------------------------------
* Latch output buffers
* ------------------------------------------------------------------------------

* Each latch output sees one inverter, whatever the held state. A set-reset gate
* input here would load the two sides unequally by the previous decision, which
* showed as hysteresis.
xbh1  bh1  xh1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbh2  bh1  xh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbh3  bh2  xh2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbh4  bh2  xh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbl1  bl1  yl1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbl2  bl1  yl1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbl3  bl2  yl2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbl4  bl2  yl2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* wire estimates
cwbh1 bh1  vss 1f
cwbh2 bh2  vss 1f
cwbl1 bl1  vss 1f
cwbl2 bl2  vss 1f

* ------------------------------------------------------------------------------
* High-side hold (NOR set-reset latch) and output
* ------------------------------------------------------------------------------

* qh = nor(bh2, qhb), qhb = nor(bh1, qh)
xqh1  ph1  bh2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqh2  qh   qhb  ph1 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqh3  qh   bh2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqh4  qh   qhb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqh5  ph2  bh1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqh6  qhb  qh   ph2 vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqh7  qhb  bh1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqh8  qhb  qh   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoh1  hi   qhb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoh2  hi   qhb  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* wire estimates
cwqh  qh   vss 1f
cwqhb qhb  vss 1f
cwph1 ph1  vss 0.5f
cwph2 ph2  vss 0.5f

* ------------------------------------------------------------------------------
* Low-side hold (NAND set-reset latch) and output
* ------------------------------------------------------------------------------

* ql = nand(bl1, qlb), qlb = nand(bl2, ql)
xql1  ql   bl1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql2  ql   qlb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql3  ql   bl1  nl1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql4  nl1  qlb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql5  qlb  bl2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql6  qlb  ql   vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql7  qlb  bl2  nl2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xql8  nl2  ql   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol1  lo   qlb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xol2  lo   qlb  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* wire estimates
cwql  ql   vss 1f
cwqlb qlb  vss 1f
cwnl1 nl1  vss 0.5f
cwnl2 nl2  vss 0.5f

.ends
