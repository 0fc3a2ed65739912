* ==============================================================================
* delaycell.spice -- differential ring stage
* ==============================================================================

.subckt delaycell vdd vss inp inn outp outn vbf vbn vbp

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Low-threshold, minimum length: gm/Id sets the stage gain, and the gate is
* most of the fixed node load.
xm1 outn inp  tail  vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xm2 outp inn  tail  vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* A triode-load pair gains only (gm/Id)(Vsw/2). This pair takes 6 of the 24
* tail units and adds a negative conductance, so the stage reaches its gain
* and switches further at speed. Fully switched it carries no current from
* the high side, so the replica's on side still sees the whole tail current.
xm3 outn outp tailx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm4 outp outn tailx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ------------------------------------------------------------------------------
* Triode loads
* ------------------------------------------------------------------------------
* Nine 2.8 um fingers, so that the replica load in ringbias is three. With
* 1.8 um fingers vbp fell to 0.24 V at vh at ss, 1.71 V, -40 C, under the
* amplifier's floor. Minimum length: at 0.3 um the drain load doubles.
xm5 outn vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=9 ad=4.06 as=4.06 pd=30.9 ps=30.9
xm6 outp vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=9 ad=4.06 as=4.06 pd=30.9 ps=30.9

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
* Each tail is split into a fixed part on vbf, the filtered reference (15 of
* the 24 units at vmid), and a control part on vbn from the V-to-I, which
* carries the whole tuning range. Fixed unit 16/4: long for flicker noise,
* Vdsat near 0.28 V for thermal noise. Control unit 3.75/1.5: short, so that
* vbn's gate load keeps the Kvco pole near 20 MHz.
xm7  tailc  vbf vss vss sky130_fd_pr__nfet_01v8 w=176 l=4 nf=11 ad=27.84 as=27.84 pd=195.48 ps=195.48
xm7c tailc  vbn vss vss sky130_fd_pr__nfet_01v8 w=26.25 l=1.5 nf=7 ad=4.35 as=4.35 pd=32.32 ps=32.32
xm8  tailxc vbf vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xm8c tailxc vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16

* Cascodes: the pair's source follows the ring's common mode, which the loads
* tie to vdd. Without them the tails' output conductance and their drain-gate
* overlap put the supply ripple on the tail current.
xm9  tail  vbc tailc  vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8
xm10 tailx vbc tailxc vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32

* Cascode gate, local to the stage: a long PMOS on vbp and 0.97 Mohm from vdd
* feed a long narrow diode, so vbc sits near 1.45 V. The resistor starts it,
* because with vbp high and vbc at 0 the replica loop would hold both there.
* The 0.5 pF keeps the tail-node ripple off vbc.
xm11 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1  vdd vbc vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xc1  vbc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
