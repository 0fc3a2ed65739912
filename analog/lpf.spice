* ==============================================================================
* lpf.spice -- series loop filter
* ==============================================================================

.subckt lpf vctrl vzero vss

* ------------------------------------------------------------------------------
* Zero resistor, 23 kohm
* ------------------------------------------------------------------------------
* One strip 1.41 um wide keeps the head resistance small against the body. The
* length allows for 221 ohm of head and the -0.26% tc1 shift from 30 C to 25 C.
* With 16 kohm at 20 uA the bandwidth reached 4.29 MHz at ff (N = 8, band 31 at
* vl). R rose with the halved pump current to keep the peaking near 1 dB, and
* came back to 23 kohm to hold the ff bandwidth under 4 MHz on the ring's
* present gain.
xr1     vctrl  vzero  vss    sky130_fd_pr__res_high_po  w=1.41  l=98.65

* ------------------------------------------------------------------------------
* C1, 40 pF
* ------------------------------------------------------------------------------
* Both MIM layers over the same 16 plates of 24.84 um (9,870 um2). 45 pF
* lengthened the slow tail of the settling. The shared metal4 plate is vzero,
* so metal3 and metal5 (the outer plates) sit on vss and shield it from the
* substrate. The kit names its metal4-metal5 MIM model
* sky130_fd_pr__cap_mim_m3_2.
xc1a    vzero  vss           sky130_fd_pr__cap_mim_m3_1  w=24.84  l=24.84  m=16
xc1b    vzero  vss           sky130_fd_pr__cap_mim_m3_2  w=24.84  l=24.84  m=16

* ------------------------------------------------------------------------------
* C2, 1.5 pF
* ------------------------------------------------------------------------------
* Bottom plate (metal3) on vss.
xc2     vctrl  vss           sky130_fd_pr__cap_mim_m3_1  w=27.24  l=27.24

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
cw1     vctrl  vss  20f
cw2     vzero  vss  30f

.ends
