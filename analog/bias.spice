* ==============================================================================
* bias.spice -- reference currents and window voltages
* ==============================================================================

.subckt bias vdd vss ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh

* Every MIM has its metal-3 bottom plate (c1) on vdd or vss, so the plate's
* parasitic to substrate loads a supply and no signal net.

* ------------------------------------------------------------------------------
* Reference voltage
* ------------------------------------------------------------------------------

* Two equal 400 kohm legs give vref = vdd/2. Their 200 kohm Thevenin
* resistance and the 3 pF MIM filter the supply ripple (corner 0.27 MHz).
xrreftop    vdd     vref    vss     sky130_fd_pr__res_high_po w=0.35 l=400
xrrefbot    vref    vss     vss     sky130_fd_pr__res_high_po w=0.35 l=400
xcref       vref    vss             sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* ------------------------------------------------------------------------------
* Op-amp tail bias
* ------------------------------------------------------------------------------

* The tail current comes from its own resistor (4.7 uA), not from the loop.
* The 1 pF keeps the resistor's supply ripple off the tail and the cascode
* bias.
xrtail      vdd     nbias   vss     sky130_fd_pr__res_high_po w=0.35 l=220
xmnbias     nbias   nbias   vss     vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnbias     nbias   vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Op-amp
* ------------------------------------------------------------------------------

* The long input pair keeps gm near 25 uS. A faster pair would feed the
* master's own 25 MHz displacement current back onto the mirror gate.
xmtail      tail    nbias   vss     vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsense     oa      vrref   tail    vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrefin     pgate   vref    tail    vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* load at the master's current density, so the balanced output sits at the
* mirror gate voltage
xmload      oa      oa      vdd     vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xmmirror    pgate   oa      vdd     vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* The 8 pF from the mirror gate to vdd is the loop's dominant pole (about
* 3 MHz unity gain) and holds every mirror's gate-source voltage through a
* supply ripple.
xcgate      pgate   vdd             sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* At power-up the gate cap holds pgate at vdd and the master is off. While
* vrref is low, the weak pull-up holds kick high and the kick device pulls
* pgate down at about 1 V/us. The master's first current lifts vrref, and
* the sense device then holds kick at vss for good.
xmkickup    kick    vss     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkicksense kick    vrref   vss     vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick      pgate   kick    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* A narrow diode puts vcas a fixed drop under vdd, so the mirror drains
* follow a supply ripple. It is fed by a sink, because a resistor to vss
* would pull vcas off vdd at 25 MHz.
xmcasbias   vcas    vcas    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
xmcassink   vcas    nbias   vss     vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xccas       vcas    vdd             sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Master branch
* ------------------------------------------------------------------------------

* vdd/2 across 90 kohm sets the 10 uA unit. The mirror unit is W/L 10/2
* (gm/I 7.6 /V, drain 0.44 V under vdd). The cascode unit is only W/L 1/0.15:
* its drain junction and overlap to vdd carry a displacement current at
* 25 MHz, which a wide cascode would raise above the ripple budget.
xmmaster    xmaster pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmaster    vrref   vcas    xmaster vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrref       vrref   vss     vss     sky130_fd_pr__res_high_po w=1 l=275.8

* ------------------------------------------------------------------------------
* Current outputs
* ------------------------------------------------------------------------------

* ib_cp, 1 unit. Two units put the loop bandwidth over 4 MHz at ff.
xmcp        xcp     pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xccp        ib_cp   vcas    xcp     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_ring, 30 units, on a filtered copy of the mirror gate
* ib_ring sets the ring's control current with no filter of its own, so the
* master's noise is filtered here: 0.97 Mohm and 1.6 pF to vdd put the corner
* near 0.1 MHz, under a tenth of the loop bandwidth. The native bypass
* shorts the resistor after power-up while por is high (3.9 pF from vdd,
* 4 Mohm to vss).
xrpgr       pgate   pgr     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=131
xcpgr       pgr     vdd             sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcpor       vdd     por             sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrpor       por     vss     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=540
xmbpg       pgate   por     pgr     vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmring      xring   pgr     vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=30
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcring      ib_ring vcas    xring   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=30
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_swing, 5 units
xmswing     xswing  pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcswing     ib_swing vcas   xswing  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_comp, 2 units
xmcomp      xcomp   pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xccomp      ib_comp vcas    xcomp   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_buf, 10 units
xmbuf       xbuf    pgate   vdd     vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=10
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbuf       ib_buf  vcas    xbuf    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Window voltages
* ------------------------------------------------------------------------------

* 13:5:5:13 of 40 kohm, so vmid sees 10 kohm. Each length includes the
* 0.3 kohm head of its segment.
xrwin4      vdd     vh      vss     sky130_fd_pr__res_high_po w=1 l=43.28
xrwin3      vh      vmid    vss     sky130_fd_pr__res_high_po w=1 l=15.93
xrwin2      vmid    vl      vss     sky130_fd_pr__res_high_po w=1 l=15.93
xrwin1      vl      vss     vss     sky130_fd_pr__res_high_po w=1 l=43.28

* local decoupling for comparator kickback and hold charge
xcvh        vh      vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvmid      vmid    vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvl        vl      vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Wire loads (estimates from route length, to vss)
* ------------------------------------------------------------------------------

cwref       vref    vss     5f
cwnbias     nbias   vss     3f
cwtail      tail    vss     3f
cwoa        oa      vss     3f
cwgate      pgate   vss     10f
cwpgr       pgr     vss     5f
cwpor       por     vss     2f
cwkick      kick    vss     3f
cwcas       vcas    vss     10f
cwmaster    xmaster vss     3f
cwrref      vrref   vss     5f
cwcp        xcp     vss     3f
cwring      xring   vss     5f
cwswing     xswing  vss     4f
cwcomp      xcomp   vss     3f
cwbuf       xbuf    vss     5f

.ends
