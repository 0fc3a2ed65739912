* ==============================================================================
* delaycell.spice -- differential ring stage
* ==============================================================================

.subckt delaycell vdd vss inp inn outp outn vbf vbn vbp

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Low-threshold, minimum length, 4 um fingers: gm/Id sets the stage gain, and
* the gate is most of the fixed node load.
xm1 outn inp  tail  vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xm2 outp inn  tail  vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* A triode-load pair gains only (gm/Id)(Vsw/2), below 3 at any width that keeps
* the node load near 60 fF. This pair takes 4/18 of the tail current and adds a
* negative conductance of about half the load's, so the stage reaches its gain
* without a wider input pair. Fully switched it carries no current from the high
* side, so the replica's on side still sees the whole tail current.
xm3 outn outp tailx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm4 outp outn tailx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ------------------------------------------------------------------------------
* Triode loads
* ------------------------------------------------------------------------------
* Nine 1.8 um fingers so that the replica load in ringbias is one finger (1/9).
* At 1.4 um the loads needed vbp below the amplifier's floor at vh at ss,
* 1.71 V and -40 C. Minimum length: at 0.3 um the drain load doubles and the
* band ratio falls short.
xm5 outn vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=9 ad=4.06 as=4.06 pd=30.9 ps=30.9
xm6 outp vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=9 ad=4.06 as=4.06 pd=30.9 ps=30.9

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
* Each tail is split into a fixed part on vbf, the filtered reference, and a
* control part on vbn from the V-to-I. The fixed part (13 of 20 units at vmid)
* carries no control-path noise; the control part carries the whole tuning
* range. Relative flicker noise of a strong-inversion source goes as
* 1 / (I L^2), so both parts run at L = 2 um, the replica's length too.
* Fixed unit 20/2 (Vdsat near 0.19 V at 50 uA); control unit 5/2, narrower so
* that vbn's gate load stays small for the Kvco pole (Vdsat near 0.38 V).
* Input-pair tail: 10 fixed and 6 control units; cross-pair tail: 3 and 1.
xm7  tailc  vbf vss vss sky130_fd_pr__nfet_01v8 w=176 l=4 nf=11 ad=27.84 as=27.84 pd=195.48 ps=195.48
xm7c tailc  vbn vss vss sky130_fd_pr__nfet_01v8 w=26.25 l=1.5 nf=7 ad=4.35 as=4.35 pd=32.32 ps=32.32
xm8  tailxc vbf vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xm8c tailxc vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16

* Cascodes: the pair's source follows the ring's common mode, which the loads
* tie to vdd. Without them the tails' output conductance and their drain-gate
* overlap put the supply ripple on the tail current and on vbn.
xm9  tail  vbc tailc  vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8
xm10 tailx vbc tailxc vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32

* Cascode gate, local to the stage: a long PMOS on vbp and 0.35 Mohm from vdd
* feed a long narrow diode, so vbc sits near 1.4 V referred to vss. The
* resistor starts it: with vbp high and vbc at 0 the replica loop would hold
* both there. The 0.5 pF keeps the tail-node ripple off vbc.
xm11 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1  vdd vbc vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xc1  vbc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Wire load (estimates)
* ------------------------------------------------------------------------------
* Output nets include the route to the next stage and to the array taps.
cw1 outp  vss 10f
cw2 outn  vss 10f
cw3 tail  vss 3f
cw4 tailx vss 2f
cw5 tailc  vss 2f
cw6 tailxc vss 1f
cw7 vbc    vss 2f

.ends
