* ==============================================================================
* d2s.spice -- differential to CMOS clock buffer
* ==============================================================================

.subckt d2s vdd vss inp inn ib_buf ck

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------

* half-micron length so the 1:1 copy holds 100 uA with little Vds error
xbias  ib_buf ib_buf vss  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xtail  tail   ib_buf vss  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Input pair with poly loads
* ------------------------------------------------------------------------------

* 2 um pair switches fully on the 0.55 V ring swing and loads each ring node with a few fF
xpairp amp_n  inp    tail vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpairn amp_p  inn    tail vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* about 5 kohm each, 0.5 V swing at 100 uA
xloadp vdd    amp_n  vss  sky130_fd_pr__res_high_po w=1 l=14
xloadn vdd    amp_p  vss  sky130_fd_pr__res_high_po w=1 l=14

* ------------------------------------------------------------------------------
* AC coupling into self-biased inverters
* ------------------------------------------------------------------------------

* Each first inverter is held at its own trip point by a 130 kohm feedback
* resistor, so offsets of the pair do not reach the duty. With the 53 fF
* coupling capacitor the duty settles within 10 ns of the ring starting;
* 260 kohm took twice as long, and 65 kohm left the duty wandering by 0.4%.
* The coupling capacitor has its bottom plate on the low-impedance amplifier
* side (c1). Each first inverter's trip point sets its duty, so the first
* and second inverters are twice the size that speed needs, which halves
* their mismatch area penalty.
xcoupa gate_a amp_p  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoupb gate_b amp_n  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xfeeda gate_a edge_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xfeedb gate_b edge_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5

xfirstan edge_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfirstap edge_a gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xfirstbn edge_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfirstbp edge_b gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* ------------------------------------------------------------------------------
* Second inverters, cross-coupled
* ------------------------------------------------------------------------------

xsecondan sharp_a edge_a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsecondap sharp_a edge_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsecondbn sharp_b edge_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsecondbp sharp_b edge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* weak pair that keeps the two chains complementary and averages their edges
xcrossan sharp_b sharp_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrossap sharp_b sharp_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrossbn sharp_a sharp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrossbp sharp_a sharp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* ck drives about 25 fF (div2 clock input, cgate and wire); the copy on
* chain a loads sharp_a like ck loads sharp_b
xdriven ck      sharp_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdrivep ck      sharp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdummyn ck_copy sharp_a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdummyp ck_copy sharp_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

cwtail    tail    vss 2f
cwampp    amp_p   vss 3f
cwampn    amp_n   vss 3f
* coupling-capacitor bottom plates, 0.1 of 50 fF
cwplatea  amp_p   vss 5f
cwplateb  amp_n   vss 5f
cwgatea   gate_a  vss 1f
cwgateb   gate_b  vss 1f
cwedgea   edge_a  vss 1f
cwedgeb   edge_b  vss 1f
cwsharpa  sharp_a vss 2f
cwsharpb  sharp_b vss 2f
cwcopy    ck_copy vss 2f
cwck      ck      vss 5f

.ends
