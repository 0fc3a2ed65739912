* ==============================================================================
* finearray.spice -- twelve-unit thermometer fine array
* ==============================================================================

* ------------------------------------------------------------------------------
* Slow driver
* ------------------------------------------------------------------------------
* The switch changes the unit's capacitance only while its gate crosses about
* 0.70 to 0.90 V (tt, seen at 1 GHz), and a plain RC slow enough there takes
* over 5 us to reach it. A capacitor across each resistor kicks the gate on
* its own edge only, because the other side floats and follows the gate. The
* rising kick lands near 0.52 V and the falling one near 1.03 V, just outside
* the window, and the RC then crosses the window at about 0.2 V/us.
.subckt finedriver vdd vss f g
xna   fb  f   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpa   fb  f   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26

* split pull-up and pull-down
xpu   u   fb  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd   w   fb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42

* 3.0 Mohm against 2.0 pF rising (tau 5.9 us), 1.9 Mohm against 2.5 pF falling
xru   u   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=441
xrd   w   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=282

* kick capacitors 0.55 pF and 1.03 pF, hold capacitor 1.4 pF
xcku  u   g    sky130_fd_pr__cap_mim_m3_1  w=16.43  l=16.43
xckd  w   g    sky130_fd_pr__cap_mim_m3_1  w=22.54  l=22.54
xcg   g   vss  sky130_fd_pr__cap_mim_m3_1  w=26.31  l=26.31

* wire loads, estimated
cwfb  fb  vss  0.5f
cwu   u   vss  1f
cww   w   vss  1f
cwg   g   vss  2f
.ends finedriver

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Unit i sits on pair (i mod 3) + 1, so one fine step is a third of a coarse
* unit step.
.subckt finearray vdd vss o1p o1n o2p o2n o3p o3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast pbot=0.2
xdrv0   vdd  vss  f0   g0   finedriver
xu0     vdd  vss  o1p  o1n  g0   capunit  pbot={pbot}
xdrv1   vdd  vss  f1   g1   finedriver
xu1     vdd  vss  o2p  o2n  g1   capunit  pbot={pbot}
xdrv2   vdd  vss  f2   g2   finedriver
xu2     vdd  vss  o3p  o3n  g2   capunit  pbot={pbot}
xdrv3   vdd  vss  f3   g3   finedriver
xu3     vdd  vss  o1p  o1n  g3   capunit  pbot={pbot}
xdrv4   vdd  vss  f4   g4   finedriver
xu4     vdd  vss  o2p  o2n  g4   capunit  pbot={pbot}
xdrv5   vdd  vss  f5   g5   finedriver
xu5     vdd  vss  o3p  o3n  g5   capunit  pbot={pbot}
xdrv6   vdd  vss  f6   g6   finedriver
xu6     vdd  vss  o1p  o1n  g6   capunit  pbot={pbot}
xdrv7   vdd  vss  f7   g7   finedriver
xu7     vdd  vss  o2p  o2n  g7   capunit  pbot={pbot}
xdrv8   vdd  vss  f8   g8   finedriver
xu8     vdd  vss  o3p  o3n  g8   capunit  pbot={pbot}
xdrv9   vdd  vss  f9   g9   finedriver
xu9     vdd  vss  o1p  o1n  g9   capunit  pbot={pbot}
xdrv10  vdd  vss  f10  g10  finedriver
xu10    vdd  vss  o2p  o2n  g10  capunit  pbot={pbot}
xdrv11  vdd  vss  f11  g11  finedriver
xu11    vdd  vss  o3p  o3n  g11  capunit  pbot={pbot}

* array trunk on each ring node, estimated
cwo1p  o1p  vss  2f
cwo1n  o1n  vss  2f
cwo2p  o2p  vss  2f
cwo2n  o2n  vss  2f
cwo3p  o3p  vss  2f
cwo3n  o3n  vss  2f

.ends finearray
