* ==============================================================================
* replica_cells.spice -- ring bias and stage sinks for the replica bench test
* ==============================================================================

.subckt ringbias vdd vss vctrl vmid ib_ring ib_swing vbf vbn vbp
xm2 srca vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2
xm5 srcb vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2
xm10 vref vbf vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=4
xm11 otail vbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=2
xm22 vbp na3 vss vss sky130_fd_pr__nfet_01v8
+ w=16 l=1 nf=4
xm14 rtailc vbf vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4
xm14c rtailc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xm8 nbc vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
xm12 vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=3
.ends
.subckt delaycell vdd vss inp inn outp outn vbf vbn vbp
xm7 tailc vbf vss vss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=9
xm7c tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5
xm8 tailxc vbf vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=3
xm8c tailxc vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
.ends
