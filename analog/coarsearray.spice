* ==============================================================================
* coarsearray.spice -- five-bit binary band array
* ==============================================================================

* A code bit at 1 switches its units on (more capacitance, lower frequency).
* Bit k holds 2^k units on each of the three node pairs.
.subckt coarsearray vdd vss o1p o1n o2p o2n o3p o3n c0 c1 c2 c3 c4

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------
* Two inverters a bit. The output stage grows with the load of the two 3 um
* switches a unit, and the first stage's NMOS with the cb line: the keepers
* hang on it at about 1 fF a unit, and the drawn lines add most of the load.
* Bit 4's cb line carries 857 fF and its en line 774 fF as extracted (407
* and 334 fF to vss, 369 fF between the two, which run side by side across
* every row). With a 0.42 um NMOS, cb4 fell in about 8 ns and en4 followed
* it, so for 8 ns after a band step the units being switched on sat half on
* and the ring ran erratically. The first stage's PMOS stays at 0.84 um: cb
* rises over several ns, and the followers, whose gates are on cb, lift the
* plates of a bit that switches off at that pace. With cb rising in about
* 1 ns (a 4 um PMOS), the plates of all 31 units rose at once and the ring
* stopped for 10 ns at ss after a step from band 31 to band 0. cb leads en
* by one inverter, so en falls as cb passes mid-rail, before the plates
* rise. Bit 4's code input is about 5 fF (2.84 um of gate, estimate).
xdn0a  cb0   c0    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdp0a  cb0   c0    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdn0b  en0   cb0   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdp0b  en0   cb0   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26

xdn1a  cb1   c1    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdp1a  cb1   c1    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdn1b  en1   cb1   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdp1b  en1   cb1   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26

xdn2a  cb2   c2    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdp2a  cb2   c2    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn2b  en2   cb2   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdp2b  en2   cb2   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

xdn3a  cb3   c3    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdp3a  cb3   c3    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn3b  en3   cb3   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp3b  en3   cb3   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

xdn4a  cb4   c4    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp4a  cb4   c4    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn4b  en4   cb4   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xdp4b  en4   cb4   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=8  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Bit 0, 1 unit a pair
* ------------------------------------------------------------------------------
xb0_o1_00  vdd  vss  o1p  o1n  en0  cb0  capunit
xb0_o2_00  vdd  vss  o2p  o2n  en0  cb0  capunit
xb0_o3_00  vdd  vss  o3p  o3n  en0  cb0  capunit

* ------------------------------------------------------------------------------
* Bit 1, 2 units a pair
* ------------------------------------------------------------------------------
xb1_o1_00  vdd  vss  o1p  o1n  en1  cb1  capunit
xb1_o1_01  vdd  vss  o1p  o1n  en1  cb1  capunit
xb1_o2_00  vdd  vss  o2p  o2n  en1  cb1  capunit
xb1_o2_01  vdd  vss  o2p  o2n  en1  cb1  capunit
xb1_o3_00  vdd  vss  o3p  o3n  en1  cb1  capunit
xb1_o3_01  vdd  vss  o3p  o3n  en1  cb1  capunit

* ------------------------------------------------------------------------------
* Bit 2, 4 units a pair
* ------------------------------------------------------------------------------
xb2_o1_00  vdd  vss  o1p  o1n  en2  cb2  capunit
xb2_o1_01  vdd  vss  o1p  o1n  en2  cb2  capunit
xb2_o1_02  vdd  vss  o1p  o1n  en2  cb2  capunit
xb2_o1_03  vdd  vss  o1p  o1n  en2  cb2  capunit
xb2_o2_00  vdd  vss  o2p  o2n  en2  cb2  capunit
xb2_o2_01  vdd  vss  o2p  o2n  en2  cb2  capunit
xb2_o2_02  vdd  vss  o2p  o2n  en2  cb2  capunit
xb2_o2_03  vdd  vss  o2p  o2n  en2  cb2  capunit
xb2_o3_00  vdd  vss  o3p  o3n  en2  cb2  capunit
xb2_o3_01  vdd  vss  o3p  o3n  en2  cb2  capunit
xb2_o3_02  vdd  vss  o3p  o3n  en2  cb2  capunit
xb2_o3_03  vdd  vss  o3p  o3n  en2  cb2  capunit

* ------------------------------------------------------------------------------
* Bit 3, 8 units a pair
* ------------------------------------------------------------------------------
xb3_o1_00  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_01  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_02  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_03  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_04  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_05  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_06  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o1_07  vdd  vss  o1p  o1n  en3  cb3  capunit
xb3_o2_00  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_01  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_02  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_03  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_04  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_05  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_06  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o2_07  vdd  vss  o2p  o2n  en3  cb3  capunit
xb3_o3_00  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_01  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_02  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_03  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_04  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_05  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_06  vdd  vss  o3p  o3n  en3  cb3  capunit
xb3_o3_07  vdd  vss  o3p  o3n  en3  cb3  capunit

* ------------------------------------------------------------------------------
* Bit 4, 16 units a pair
* ------------------------------------------------------------------------------
xb4_o1_00  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_01  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_02  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_03  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_04  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_05  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_06  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_07  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_08  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_09  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_10  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_11  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_12  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_13  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_14  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o1_15  vdd  vss  o1p  o1n  en4  cb4  capunit
xb4_o2_00  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_01  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_02  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_03  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_04  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_05  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_06  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_07  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_08  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_09  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_10  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_11  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_12  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_13  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_14  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o2_15  vdd  vss  o2p  o2n  en4  cb4  capunit
xb4_o3_00  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_01  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_02  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_03  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_04  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_05  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_06  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_07  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_08  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_09  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_10  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_11  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_12  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_13  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_14  vdd  vss  o3p  o3n  en4  cb4  capunit
xb4_o3_15  vdd  vss  o3p  o3n  en4  cb4  capunit

.ends coarsearray
