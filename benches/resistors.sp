resistors bench -- poly resistors of the ring bias and stage by operating point
* ==============================================================================
* resistors.sp -- poly resistor values at the corner
* ==============================================================================

.option num_threads=1

* ------------------------------------------------------------------------------
* Resistors under test, body at vss
* ------------------------------------------------------------------------------
* Each sits across 0.1 V from vss, through an ammeter.
vcas    pcas   0 0.1
vfilt   pfilt  0 0.1
vmidf   pmidf  0 0.1
vswing  pswing 0 0.1
xcas    pcas   0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=131
xfilt   pfilt  0 0 sky130_fd_pr__res_high_po  w=0.35 l=100
xmidf   pmidf  0 0 sky130_fd_pr__res_high_po  w=0.35 l=215
xswing  pswing 0 0 sky130_fd_pr__res_high_po  w=0.69 l=18.37

.control
set num_threads=1
op
let res_xhigh_0u35x131_kohm      = -0.1/i(vcas)/1e3
let res_high_0u35x100_kohm       = -0.1/i(vfilt)/1e3
let res_high_0u35x215_kohm       = -0.1/i(vmidf)/1e3
let res_high_0u69x18u37_kohm     = -0.1/i(vswing)/1e3
print res_xhigh_0u35x131_kohm res_high_0u35x100_kohm
print res_high_0u35x215_kohm res_high_0u69x18u37_kohm
.endc

.end
