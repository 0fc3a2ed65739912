* ==============================================================================
* ringbias.spice -- ring tail and load bias with replica
* ==============================================================================

.subckt ringbias vdd vss vctrl vmid ib_ring ib_swing vbf vbn vbp

* In f = I / (k Vsw C) a relative noise on a tail current or on the swing is
* the same relative noise on the frequency. A strong-inversion source's
* relative flicker noise goes as 1 / (I L^2) and its thermal noise as
* (gm/I) / I, so the standing currents run long and at a large Vdsat, and
* all of them (fixed tails, swing sink, V-to-I sinks) hang on one filtered
* gate vbf: a noise of the shared reference moves I and Vsw alike.

* ------------------------------------------------------------------------------
* vmid filter
* ------------------------------------------------------------------------------
* 215 kohm and 8 pF, corner near 90 kHz. Ripple on vmid moves the frequency
* exactly as vctrl does, and the resistor's noise that passes goes as kT/C.
* The native bypass shorts the resistor at power-up while por is high; with
* the filter alone vbn took 8 to 14 us to come within 1 mV.
xr1 vmid vmidf vss sky130_fd_pr__res_high_po w=0.35 l=215
xc1 vmidf vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xmbypm vmid por vmidf vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Filtered reference vbf
* ------------------------------------------------------------------------------
* ib_swing (50 uA) into one fixed tail unit (16/4) as a diode, then 100 kohm
* into vbf, whose load is the fixed tails' gates (ring and replica), the
* sinks and the 2 pF MIM, about 24 pF. The corner, near 0.15 MHz at every
* corner, is below a tenth of the lowest loop bandwidth (1.8 MHz).
xmfd ib_swing ib_swing vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrf  ib_swing vbf vss sky130_fd_pr__res_high_po w=0.35 l=100
xcf  vbf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Start-up bypass: the 3.9 pF from vdd lifts por with the supply, and the
* native device shorts the filter resistor until 4 Mohm drains por, some
* microseconds after the bias current arrives. At rest por sits at vss and
* the bypass is off. An ordinary NMOS turned off before ib_swing arrived.
xcpor vdd por sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrpor por vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=540
xmbyp ib_swing por vbf vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Degenerated V-to-I
* ------------------------------------------------------------------------------
* I0 = 150 uA a side from 48/4 sinks on vbf (the fixed unit's own length).
* Native inputs keep Vgs near 0.15 V, so the sources stay far above the
* sinks' saturation voltage at vl at ss, 1.71 V, -40 C. The vctrl side drains
* straight into vdd: a diode load there put it in triode at vh at ss and
* halved the gain. Rdeg is set from the measured gain.
xm2 srca  vbf   vss   vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xm5 srcb  vbf   vss   vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xm3 vdd   vctrl srca vss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.9 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xm4 vbn   vmidf srcb vss sky130_fd_pr__nfet_03v3_nvt w=120 l=0.9 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xr2 srca  srcb  vss  sky130_fd_pr__res_high_po w=0.69 l=2.2

* ------------------------------------------------------------------------------
* Control gate vbn
* ------------------------------------------------------------------------------
* Folded: ib_ring (300 uA, a filtered, cascoded source from bias) less I(xm4)
* flows into the vbn diode, about 150 uA at vmid, three control units; each
* stage has nine control units and the replica three. The diode is 7.5/3 a
* unit, the control tails 3.75/1.5: the diode's length is for its noise, the
* tails' for the Kvco pole, which their gate load on vbn sets. No
* vdd-referenced node carries the control current.
xm8  nbc vbn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
xm8c vbn vbc nbc vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ib_ring and vbn are one net
vjoin ib_ring vbn 0

* ------------------------------------------------------------------------------
* Swing reference vdd - Vsw
* ------------------------------------------------------------------------------
* A sink on vbf (two 32/4 in series, the fixed unit's length) into R3
* returned to vdd, so the reference follows the supply; Vsw is near 0.67 V at
* tt. The 4 pF to vdd holds vref on the supply at 25 MHz.
xm10  vref vbf sw1 vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm10b sw1  vbf vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xr3  vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=29.0
xc3  vref vdd sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* ------------------------------------------------------------------------------
* Replica half-cell (a third of a stage, on side)
* ------------------------------------------------------------------------------
* The ring's own lengths at a third of its widths: three load fingers, a
* third of the stage's two on devices (24/3 um) with the gate at vdd, a third
* of its fixed and control tails and of its cascodes.
xm12 vrep vbp vdd    vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=3 ad=1.624 as=1.624 pd=12.36 ps=12.36
xm13 vrep vdd rtail  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm24 rtail  vbc rtailc vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm14 rtailc vbf vss  vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74
xm14c rtailc vbn vss vss sky130_fd_pr__nfet_01v8 w=11.25 l=1.5 nf=3 ad=2.175 as=2.175 pd=16.16 ps=16.16

* Cascode gate of the replica and the vbn diode, as in each stage
xm25 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm26 vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4  vdd vbc vss sky130_fd_pr__res_xhigh_po w=0.35 l=131
xc5  vbc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Load amplifier
* ------------------------------------------------------------------------------
* Current-mirror OTA, 25 uA a side from a fixed unit on vbf, output vbp. It
* drives vbp up when the replica low level sits above vref. The output sink
* is long and wide (Vdsat near 0.1 V), so vbp can sit low without the sink's
* conductance to vss pulling it off the supply.
xm11 otail vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm15 na1  vref otail vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xm16 na2  vrep otail vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xm17 na1  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm18 na2  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm19 na3  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm20 vbp  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm21 na3  na3  vss   vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm22 vbp  na3  vss   vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Load gate decoupled to vdd. The 5 pF is the replica loop's dominant pole
* and keeps the loads' gate-source voltage through a supply ripple. The
* series resistor puts a zero near 80 MHz: without it the margin fell to
* 51 degrees at ss, 1.71 V, -40 C, and more capacitance slowed the Kvco pole.
xc4 vbz vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr5 vbp vbz sky130_fd_pr__res_generic_po w=0.33 l=2.7

* ------------------------------------------------------------------------------
* Wire load (estimates)
* ------------------------------------------------------------------------------
cw1  vmidf vss 5f
cw2  srca  vss 5f
cw3  srcb  vss 5f
cw5  vbn   vss 20f
cw18 vbf   vss 20f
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
cw19 vbz   vss 5f

.ends
