* ==============================================================================
* ring.spice -- three-stage differential ring
* ==============================================================================

.subckt ring vdd vss vbf vbn vbp o1p o1n o2p o2n o3p o3n

* Each stage is non-inverting from (inp, inn) to (outp, outn); the crossed
* return from the third stage makes the one inversion.
x1 vdd vss o3n o3p o1p o1n vbf vbn vbp delaycell
x2 vdd vss o1p o1n o2p o2n vbf vbn vbp delaycell
x3 vdd vss o2p o2n o3p o3n vbf vbn vbp delaycell

.ends
