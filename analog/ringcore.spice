* ==============================================================================
* ringcore.spice -- ring with coarse and fine arrays
* ==============================================================================

* Decks include ring.spice, coarsearray.spice and finearray.spice beside this
* file; the leaf cells come from the sign-off netlist.

.subckt ringcore vdd vss vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast
+ o1p o1n o2p o2n o3p o3n pbot=0.2

xring   vdd vss vbf vbn vbp o1p o1n o2p o2n o3p o3n ring
xcoarse vdd vss o1p o1n o2p o2n o3p o3n c0 c1 c2 c3 c4 coarsearray pbot={pbot}
xfine   vdd vss o1p o1n o2p o2n o3p o3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast finearray
+ pbot={pbot}

.ends
