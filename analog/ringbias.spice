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
* Fixed current I0
* ------------------------------------------------------------------------------
* ib_ring (100 uA) split 4:1:1, so I0 = 25 uA on each side of the V-to-I.
* 40 um / 1 um fingers run in weak inversion, so Vdsat stays near 0.1 V:
* at vctrl = vl the source of xm3 sits only about 0.15 V above vss.
xm1 ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=4 ad=23.2 as=34.8 pd=161 ps=242
xm2 srca    ib_ring vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm5 srcb    ib_ring vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ------------------------------------------------------------------------------
* Degenerated V-to-I
* ------------------------------------------------------------------------------
* I = I0 + (vctrl - vmid) / (Rdeg + 2/gm). Wide low-threshold devices in weak
* inversion keep Vgs low for headroom and 2/gm near 3.7 kohm. Rdeg (42.2 kohm)
* is set from the measured frequency, not from 1.667 V / I0: the ring's
* frequency rises only about 0.75 times as fast as its tail current, because
* over the ring's partial swing the triode loads' resistance falls slower than
* 1/I. Their sum, 46 kohm, gives 0.6 /V averaged over the bands at tt.
xm3 ndrv   vctrl srca vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
xm4 ndum   vmidf srcb vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
xr2 srca srcb vss sky130_fd_pr__res_high_po w=0.69 l=88.48

* ------------------------------------------------------------------------------
* Tail gate vbn
* ------------------------------------------------------------------------------
* 1:4 up to 100 uA into two tail unit fingers; each stage tail has 18 (x9).
xm6 ndrv ndrv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* Dummy diode: gives xm4 the drain voltage of xm3, so DIBL adds no offset.
xm23 ndum ndum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm7 vbn  ndrv vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
xm8 vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xc2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ------------------------------------------------------------------------------
* Swing reference vdd - Vsw
* ------------------------------------------------------------------------------
* ib_swing (50 uA) mirrored 1:1 into 11 kohm returned to vdd, so the reference
* follows the supply. A second 1:1 copy biases the amplifier.
xm9  ib_swing ib_swing vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
xm10 vref     ib_swing vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
xm11 otail    ib_swing vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
xr3 vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=22.24
xc3 vref vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Replica half-cell (1/9 of a stage, on side)
* ------------------------------------------------------------------------------
* One load finger, the two on devices of a stage merged (20/9 um) with the gate
* at vdd, and two tail fingers (100 uA).
xm12 vrep vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm13 vrep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm14 rtail vbn vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* ------------------------------------------------------------------------------
* Load amplifier
* ------------------------------------------------------------------------------
* Current-mirror OTA, 25 uA a side, output vbp. It drives vbp up when the replica
* low level sits above vref. The output swings to within 0.15 V of vss, which a
* five-transistor amplifier could not reach. The input pair runs near strong
* inversion, so the tail current buys slew rate (80 mV/ns into the 0.5 pF
* decoupling) without raising the loop bandwidth past 70 MHz.
xm15 na1  vref otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 na2  vrep otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm17 na1  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm18 na2  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm19 na3  na1  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm20 vbp  na2  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm21 na3  na3  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm22 vbp  na3  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Load gate decoupled to vdd (0.5 pF), so supply ripple above the loop bandwidth
* keeps the loads' gate-source voltage; it also sets the loop's dominant pole.
xc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ------------------------------------------------------------------------------
* Wire load (estimates)
* ------------------------------------------------------------------------------
cw1  vmidf vss 5f
cw2  srca  vss 5f
cw3  srcb  vss 5f
cw4  ndrv  vss 5f
cw14 ndum  vss 5f
cw5  vbn   vss 20f
cw6  vref  vss 3f
cw7  otail vss 2f
cw8  vrep  vss 3f
cw9  rtail vss 2f
cw10 na1   vss 2f
cw11 na2   vss 2f
cw12 na3   vss 2f
cw13 vbp   vss 20f

.ends
