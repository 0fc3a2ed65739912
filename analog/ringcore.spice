* ==============================================================================
* ringcore.spice -- ring with coarse and fine arrays
* ==============================================================================

* The drawn block: layout/ringcore.tcl draws it, and its extracted netlist
* replaces this schematic and the leaf cells below it. The schematic carries
* no wire loads; LVS matches the layout against it with ring.spice,
* delaycell.spice, coarsearray.spice, finearray.spice and capunit.spice.

.subckt ringcore vdd vss vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast
+ o1p o1n o2p o2n o3p o3n

xring   vdd vss vbf vbn vbp o1p o1n o2p o2n o3p o3n ring
xcoarse vdd vss o1p o1n o2p o2n o3p o3n c0 c1 c2 c3 c4 coarsearray
xfine   vdd vss o1p o1n o2p o2n o3p o3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast finearray

.ends
