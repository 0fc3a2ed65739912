* ==============================================================================
* capunit.spice -- switched MIM array unit
* ==============================================================================

* The kit MIM model has no bottom-plate parasitic; the drawn unit's comes
* from extraction. "Lecture 130: Voltage-Controlled Oscillators" (section
* Capacitor Errors, Parasitics) gives 0.05 to 0.2 of the unit.
.subckt capunit vdd vss p n en enb

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* 4.1 um square: 2 fF/um2 * (4.1 + 0.15)^2 = 36.1 fF per node. The unit is
* sized against the ring's fixed load for the band range at ss and ff.
xcp  p  botp  sky130_fd_pr__cap_mim_m3_1  w=4.1  l=4.1
xcn  n  botn  sky130_fd_pr__cap_mim_m3_1  w=4.1  l=4.1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Two fingers with a shared drain. W = 3 um gives the on unit a Q at 1.3 GHz
* near 7.5 at ss (125 C), 14 at tt and 22 at ff, and the off drain and keeper
* add j = 0.03 (ss) to 0.10 (ff) of Cu at 1 GHz. An off unit keeps
* q = (p + j)/(1 + p + j) of Cu, 0.21 at pbot = 0.2 and tt. A 4 um switch
* reaches Q 10 at ss but adds to j at every corner and narrows the window
* that the fine driver's ramp must cross at ff.
xswp  botp  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=3  nf=2
+ ad=0.435  as=0.87  pd=3.58  ps=7.16
xswn  botn  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=3  nf=2
+ ad=0.435  as=0.87  pd=3.58  ps=7.16

* ------------------------------------------------------------------------------
* Off-state keepers
* ------------------------------------------------------------------------------
* An NMOS follower from vdd, gated by enb, lifts an off plate to about 0.9 V
* within 5 ns at ss, and then lets it creep toward vdd - Vtn (1.24 V at ss and
* 1.42 V at ff, static). It catches only the plate's low points, so with the
* ring running it rests in weak inversion at megohms and the off unit's Q at
* 1.3 GHz is over 3000. A PMOS keeper gated by en puts about 60 kohm on the
* plate, near the worst value against the plate's own capacitance: the off
* unit's Q falls to 1 to 6 and band 0 does not start at ss. With enb low the
* follower is off, and a unit draws under 0.2 nA either way. While both are
* on, the follower sources over 200 uA into the switch, so enb may lead the
* switch's turn-off by a gate delay but not by a slow ramp.
xkpp  vdd  enb  botp  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42
+ ad=0.122  as=0.122  pd=1.42  ps=1.42
xkpn  vdd  enb  botn  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42
+ ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends capunit
