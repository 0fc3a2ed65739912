* ==============================================================================
* ringbias.spice -- ring tail and load bias with replica
* ==============================================================================

.subckt ringbias vdd vss vctrl vmid ib_ring ib_swing vbn vbp

* ------------------------------------------------------------------------------
* vmid filter
* ------------------------------------------------------------------------------
* 215 kohm and 2 pF, corner near 370 kHz: ripple on vmid moves the frequency
* exactly as vctrl does.
xr1 vmid vmidf vss sky130_fd_pr__res_high_po w=0.35 l=215
xc1 vmidf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Degenerated V-to-I
* ------------------------------------------------------------------------------
* I0 = 50 uA a side from the ib_swing diode. I(xm4) = I0 - (vctrl - vmid) /
* (Rdeg + 2/gm). Wide low-threshold devices in weak inversion keep Vgs low, so
* the sources stay above the sinks at vl (65 mV at ss, 1.71 V, -40 C). The
* sinks run in weak inversion, 80/1 at 50 uA, so they saturate near 4 kT/q.
* Rdeg (16.3 kohm) is set from the measured gain, 0.6 /V at tt.
xm2 srca  ib_swing vss  vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=86 ps=107
xm5 srcb  ib_swing vss  vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=86 ps=107
xm3 ndum  vctrl    srca vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123 ps=144
xm4 vbn   vmidf    srcb vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123 ps=144
xr2 srca  srcb     vss  sky130_fd_pr__res_high_po w=0.69 l=34.2

* Dummy drain load: an NMOS diode from vdd puts xm3's drain near vbn, so DIBL
* adds little offset, and keeps it out of triode at vh at 1.71 V and -40 C.
xm23 vdd vdd ndum vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4

* ------------------------------------------------------------------------------
* Tail gate vbn
* ------------------------------------------------------------------------------
* Folded: ib_ring (100 uA, a cascoded source from bias) less I(xm4) flows into
* the vbn diode, 50 uA at vmid, one tail unit; each stage tail has 18 (x18).
* No vdd-referenced node carries the control current. A PMOS mirror there
* turned the supply's displacement current into its diode's vss-side
* capacitance into 0.34 /V of tail current at 25 MHz.
* The diode is cascoded like the tails, so its drain sits where theirs do.
xm8  nbc vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8c vbn vbc nbc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ib_ring and vbn are one net
vjoin ib_ring vbn 0

* ------------------------------------------------------------------------------
* Swing reference vdd - Vsw
* ------------------------------------------------------------------------------
* ib_swing (50 uA) mirrored 1:1 into 11 kohm returned to vdd, so the reference
* follows the supply. A second 1:1 copy biases the amplifier. The 4 pF to vdd
* holds vref on the supply at 25 MHz against the mirror's drain capacitance.
xm9  ib_swing ib_swing vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=86 ps=107
xm10 vref     ib_swing vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=86 ps=107
xm11 otail    ib_swing vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=86 ps=107
xr3 vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=22.24
xc3 vref vdd sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* ------------------------------------------------------------------------------
* Replica half-cell (1/9 of a stage, on side)
* ------------------------------------------------------------------------------
* One load finger (1.8 um), the two on devices of a stage merged (20/9 um) with the gate
* at vdd, and two cascoded tail fingers (100 uA).
xm12 vrep vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm13 vrep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm14 rtailc vbn vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xm24 rtail  vbc rtailc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* Cascode gate of the replica and the vbn diode, as in each stage
xm25 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm26 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4  vdd vbc vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xc5  vbc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Load amplifier
* ------------------------------------------------------------------------------
* Current-mirror OTA, 25 uA a side, output vbp. It drives vbp up when the replica
* low level sits above vref. The output sink is long and wide (Vdsat near
* 0.1 V), so vbp can sit low without the sink's conductance to vss pulling it
* off the supply. The input pair runs near strong inversion, so the tail
* current buys slew rate (25 mV/ns into the 2 pF decoupling).
xm15 na1  vref otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 na2  vrep otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm17 na1  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm18 na2  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm19 na3  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm20 vbp  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm21 na3  na3  vss   vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xm22 vbp  na3  vss   vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* Load gate decoupled to vdd (2 pF), so supply ripple above the loop bandwidth
* keeps the loads' gate-source voltage; it also sets the loop's dominant pole.
xc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Wire load (estimates)
* ------------------------------------------------------------------------------
cw1  vmidf vss 5f
cw2  srca  vss 5f
cw3  srcb  vss 5f
cw14 ndum  vss 5f
cw5  vbn   vss 20f
cw6  vref  vss 3f
cw7  otail vss 2f
cw8  vrep  vss 3f
cw9  rtail vss 2f
cw15 rtailc vss 2f
cw16 nbc   vss 1f
cw17 vbc   vss 2f
cw10 na1   vss 2f
cw11 na2   vss 2f
cw12 na3   vss 2f
cw13 vbp   vss 20f

.ends
