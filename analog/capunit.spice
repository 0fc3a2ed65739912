* ==============================================================================
* capunit.spice -- switched MIM array unit
* ==============================================================================

* pbot is the estimated bottom-plate parasitic as a fraction of the unit. The
* kit MIM model has none, and "Lecture 130: Voltage-Controlled Oscillators"
* (section Capacitor Errors, Parasitics) gives 0.05 to 0.2 of the unit.
.subckt capunit vdd vss p n en pbot=0.2

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* 3.72 um square: 2 fF/um2 * (3.72 + 0.15)^2 = 30.0 fF per node
.param cu = {2e-15*(3.72+0.15)*(3.72+0.15)}
xcp  p  botp  sky130_fd_pr__cap_mim_m3_1  w=3.72  l=3.72
xcn  n  botn  sky130_fd_pr__cap_mim_m3_1  w=3.72  l=3.72

* bottom-plate parasitic, estimated
cbotp  botp  vss  {pbot*cu}
cbotn  botn  vss  {pbot*cu}

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* W = 3 um (Ron near 260 ohm) gives the on unit a Q of 15.5 at 1.3 GHz, held
* above 10 to leave room for ss and 125 C. The off drain and the keeper add j = 0.13 of Cu
* at 1 GHz, and an off unit keeps q = (p + j)/(1 + p + j) of Cu, 0.25 at
* pbot = 0.2 and 0.16 at 0.05. W = 4 would give Q 21 and j 0.15.
xswp  botp  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=3  nf=2
+ ad=0.435  as=0.87  pd=3.58  ps=7.16
xswn  botn  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=3  nf=2
+ ad=0.435  as=0.87  pd=3.58  ps=7.16

* ------------------------------------------------------------------------------
* Off-state keepers
* ------------------------------------------------------------------------------
* The keeper's channel hangs on the off plate, and L trades its gate
* capacitance (j) against loss. L = 1 costs about 60 kohm of parallel loss
* per off unit at 1.3 GHz, as much as an on unit. L = 4 would raise j to 0.27.
xkpp  botp  en  vdd  vdd  sky130_fd_pr__pfet_01v8  l=1  w=0.42
+ ad=0.122  as=0.122  pd=1.42  ps=1.42
xkpn  botn  en  vdd  vdd  sky130_fd_pr__pfet_01v8  l=1  w=0.42
+ ad=0.122  as=0.122  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cwbotp  botp  vss  0.3f
cwbotn  botn  vss  0.3f
cwen    en    vss  0.5f

.ends capunit
