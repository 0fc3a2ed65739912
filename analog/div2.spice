* ==============================================================================
* div2.spice -- TSPC divide by two
* ==============================================================================
* The clocked and evaluating NMOS are low-threshold because the slow corner
* needs the speed at 1.2 times the fastest band. Diffusion 0.29 um long on
* every device.

.subckt div2 vdd vss ck q

* ------------------------------------------------------------------------------
* Input latch, transparent while ck is low (a = not qb)
* ------------------------------------------------------------------------------
* two PMOS in series charge a, so they are wide
xp1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xp2 a  ck n1  vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xn1 a  qb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Precharged stage, evaluates while ck is high (b = not a)
* ------------------------------------------------------------------------------
xp3 b  ck vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 b  a  n2  vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output latch, evaluates while ck is high (qb = not b)
* ------------------------------------------------------------------------------
xp4 qb b  vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1  ps=3.1
xn4 qb ck n3  vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5 n3 b  vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output buffer into divn's clock input
* ------------------------------------------------------------------------------
xp5 q  qb vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn6 q  qb vss vss sky130_fd_pr__nfet_01v8     l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw_n1 n1 vss 0.2f
cw_a  a  vss 0.4f
cw_b  b  vss 0.4f
cw_n2 n2 vss 0.2f
cw_n3 n3 vss 0.2f
cw_qb qb vss 0.6f
cw_q  q  vss 1.5f

.ends
