* ==============================================================================
* finearray.spice -- twelve-unit thermometer fine array
* ==============================================================================

* ------------------------------------------------------------------------------
* Keeper gate
* ------------------------------------------------------------------------------
* An inverter on the switch gate that flips near 0.6 V, below every corner's
* window, so the unit's follower turns on only once the switch is off and
* turns off again before the switch conducts. The window then stays within
* 25 mV of the one in the driver notes below. The long PMOS keeps the crowbar
* current near 2 uA while the gate ramps.
.subckt finekeep vdd vss g gb
xkn  gb  g  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xkp  gb  g  vdd  vdd  sky130_fd_pr__pfet_01v8  l=4     w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
.ends finekeep

* ------------------------------------------------------------------------------
* Slow driver
* ------------------------------------------------------------------------------
* The switch changes the unit's capacitance only while its gate crosses a
* narrow window, 0.70 to 0.91 V at tt, 0.68 to 0.98 V at ss and 0.71 to
* 0.86 V at ff (seen at 1 GHz). A capacitor across each path kicks the gate on
* its own edge only, because the other side floats and follows the gate, and
* the gate then ramps through the window.
*
* The poly and MIM make a plain RC 1.7 times slower at ss than at ff, while
* the window is twice as wide at ss. Three parts take up the difference. A
* diode in each path drops more when cold, so the gate slows at ff. The hold
* capacitor is a PMOS gate, which holds less charge hot, so the rising kick
* lands higher at ss (0.67 V) than at ff (0.60 V). The falling kick lands
* where the PMOS inverts, near 1.06 V at ss and 1.25 V at ff. Each diode path
* has a long resistor beside it that brings the gate to the rail in the end,
* where the diode would leave it short.
.subckt finedriver vdd vss f g gb fast fastb
xna   fb  f   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpa   fb  f   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26

* split pull-up and pull-down
xpu   u   fb  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd   w   fb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42

* rising path: diode and 0.90 Mohm, 17 Mohm beside them
xdu   x   x   u    vdd  sky130_fd_pr__pfet_01v8  l=0.5   w=10    ad=1.45   as=1.45   pd=10.58  ps=10.58
xru   x   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=132
xrfu  u   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=2500

* falling path: diode and 2.2 Mohm, 17 Mohm beside them
xdd   y   y   w    vss  sky130_fd_pr__nfet_01v8  l=0.5   w=10    ad=1.45   as=1.45   pd=10.58  ps=10.58
xrd   y   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=328
xrfd  w   g   vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=2500

* kick capacitors 0.81 pF and 0.32 pF, hold capacitor 1.7 pF of PMOS gate
xcku  u   g    sky130_fd_pr__cap_mim_m3_1  w=20     l=20
xckd  w   g    sky130_fd_pr__cap_mim_m3_1  w=12.5   l=12.5
xcg   vdd g    vdd  vdd  sky130_fd_pr__pfet_01v8  l=10    w=20    nf=2  ad=2.9  as=5.8  pd=20.58  ps=41.16

* hold bypass: while fast is high, u or w drives the gate straight through
* a switch, so the gate slews in under 0.1 us and the shaping no longer
* matters
xbpu  g   fastb  u    vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xbpd  g   fast   w    vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42

* keeper gate
xkeep  vdd  vss  g  gb  finekeep

.ends finedriver

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Unit i sits on pair (i mod 3) + 1, so one fine step is a third of a coarse
* unit step.
.subckt finearray vdd vss o1p o1n o2p o2n o3p o3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast

* hold bypass enable, shared by the twelve drivers
xfna  fastb  fast  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xfpa  fastb  fast  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26

xdrv0   vdd  vss  f0   g0  gb0  fast  fastb   finedriver
xu0     vdd  vss  o1p  o1n  g0   gb0  capunit
xdrv1   vdd  vss  f1   g1  gb1  fast  fastb   finedriver
xu1     vdd  vss  o2p  o2n  g1   gb1  capunit
xdrv2   vdd  vss  f2   g2  gb2  fast  fastb   finedriver
xu2     vdd  vss  o3p  o3n  g2   gb2  capunit
xdrv3   vdd  vss  f3   g3  gb3  fast  fastb   finedriver
xu3     vdd  vss  o1p  o1n  g3   gb3  capunit
xdrv4   vdd  vss  f4   g4  gb4  fast  fastb   finedriver
xu4     vdd  vss  o2p  o2n  g4   gb4  capunit
xdrv5   vdd  vss  f5   g5  gb5  fast  fastb   finedriver
xu5     vdd  vss  o3p  o3n  g5   gb5  capunit
xdrv6   vdd  vss  f6   g6  gb6  fast  fastb   finedriver
xu6     vdd  vss  o1p  o1n  g6   gb6  capunit
xdrv7   vdd  vss  f7   g7  gb7  fast  fastb   finedriver
xu7     vdd  vss  o2p  o2n  g7   gb7  capunit
xdrv8   vdd  vss  f8   g8  gb8  fast  fastb   finedriver
xu8     vdd  vss  o3p  o3n  g8   gb8  capunit
xdrv9   vdd  vss  f9   g9  gb9  fast  fastb   finedriver
xu9     vdd  vss  o1p  o1n  g9   gb9  capunit
xdrv10  vdd  vss  f10  g10  gb10  fast  fastb  finedriver
xu10    vdd  vss  o2p  o2n  g10  gb10  capunit
xdrv11  vdd  vss  f11  g11  gb11  fast  fastb  finedriver
xu11    vdd  vss  o3p  o3n  g11  gb11  capunit

.ends finearray
