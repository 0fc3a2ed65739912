pfd bench: reset pulse, widths at 1 ns offset, output skew
* ==============================================================================
* pfd.sp -- phase detector widths and edge alignment
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias stand-ins
* ------------------------------------------------------------------------------
vvdd    vdd    0      {vdd}
vvmid   vmsrc  0      {0.5*vdd}
rvmid   vmsrc  vmid   10k
vvctrl  vctrl  0      {0.5*vdd}

* ------------------------------------------------------------------------------
* Clocks, 50 MHz, through two kit inverters each
* ------------------------------------------------------------------------------
* Pair 1 has fb 1 ns behind ref, pair 0 has both edges together, and pair 2
* has fb at 40 MHz to check the frequency detection.
vref1   rs1    0      pulse(0 {vdd} 2n   100p 100p 9.9n 20n)
vfb1    fs1    0      pulse(0 {vdd} 3n   100p 100p 9.9n 20n)
vref0   rs0    0      pulse(0 {vdd} 2n   100p 100p 9.9n 20n)
vfb0    fs0    0      pulse(0 {vdd} 2n   100p 100p 9.9n 20n)
vref2   rs2    0      pulse(0 {vdd} 2n   100p 100p 9.9n 20n)
vfb2    fs2    0      pulse(0 {vdd} 2n   100p 100p 12.4n 25n)

xir1a   rs1  0 0 vdd vdd ri1  sky130_fd_sc_hd__inv_1
xir1b   ri1  0 0 vdd vdd ref1 sky130_fd_sc_hd__inv_1
xif1a   fs1  0 0 vdd vdd fi1  sky130_fd_sc_hd__inv_1
xif1b   fi1  0 0 vdd vdd fb1  sky130_fd_sc_hd__inv_1
xir0a   rs0  0 0 vdd vdd ri0  sky130_fd_sc_hd__inv_1
xir0b   ri0  0 0 vdd vdd ref0 sky130_fd_sc_hd__inv_1
xif0a   fs0  0 0 vdd vdd fi0  sky130_fd_sc_hd__inv_1
xif0b   fi0  0 0 vdd vdd fb0  sky130_fd_sc_hd__inv_1
xir2a   rs2  0 0 vdd vdd ri2  sky130_fd_sc_hd__inv_1
xir2b   ri2  0 0 vdd vdd ref2 sky130_fd_sc_hd__inv_1
xif2a   fs2  0 0 vdd vdd fi2  sky130_fd_sc_hd__inv_1
xif2b   fi2  0 0 vdd vdd fb2  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Detectors, each loading the real pump and filter
* ------------------------------------------------------------------------------
xpfd1   vdd 0 ref1 fb1 up1 upb1 dn1 dnb1  pfd
xcp1    vdd 0 up1 upb1 dn1 dnb1 0 ib1 vmid vctrl vz1  cp
xlpf1   vctrl vz1 0  lpf
iib1    vdd    ib1    10u

xpfd0   vdd 0 ref0 fb0 up0 upb0 dn0 dnb0  pfd
xcp0    vdd 0 up0 upb0 dn0 dnb0 0 ib0 vmid vctrl vz0  cp
xlpf0   vctrl vz0 0  lpf
iib0    vdd    ib0    10u

xpfd2   vdd 0 ref2 fb2 up2 upb2 dn2 dnb2  pfd
xcp2    vdd 0 up2 upb2 dn2 dnb2 0 ib2 vmid vctrl vz2  cp
xlpf2   vctrl vz2 0  lpf
iib2    vdd    ib2    10u

* Every detector starts reset. Left to the operating point, a latch could
* settle half-set at ss and -40 C and hold its detector stuck.
.ic v(xpfd1.ub)={vdd} v(xpfd1.db)={vdd} v(xpfd0.ub)={vdd} v(xpfd0.db)={vdd}
+   v(xpfd2.ub)={vdd} v(xpfd2.db)={vdd}

.options method=trap

.control
set num_threads=1
tran 5p 80n 0 5p

* ------------------------------------------------------------------------------
* Edge times in the fourth reference cycle (from 62 ns)
* ------------------------------------------------------------------------------
let half = 0.5*v(vdd)[0]
let t0 = 60n
meas tran ur0 when v(up0)=$&half  rise=1 from=$&t0
meas tran uf0 when v(up0)=$&half  fall=1 from=$&t0
meas tran dr0 when v(dn0)=$&half  rise=1 from=$&t0
meas tran df0 when v(dn0)=$&half  fall=1 from=$&t0
meas tran bf0 when v(upb0)=$&half fall=1 from=$&t0
meas tran br0 when v(upb0)=$&half rise=1 from=$&t0
meas tran ef0 when v(dnb0)=$&half fall=1 from=$&t0
meas tran er0 when v(dnb0)=$&half rise=1 from=$&t0
meas tran ur1 when v(up1)=$&half  rise=1 from=$&t0
meas tran uf1 when v(up1)=$&half  fall=1 from=$&t0
meas tran dr1 when v(dn1)=$&half  rise=1 from=$&t0
meas tran df1 when v(dn1)=$&half  fall=1 from=$&t0
meas tran bf1 when v(upb1)=$&half fall=1 from=$&t0
meas tran br1 when v(upb1)=$&half rise=1 from=$&t0
meas tran ef1 when v(dnb1)=$&half fall=1 from=$&t0
meas tran er1 when v(dnb1)=$&half rise=1 from=$&t0

* Every edge must lie in this cycle. A missing one leaves the figures unprinted.
let edges = vector(16)
let edges[0] = ur0
let edges[1] = uf0
let edges[2] = dr0
let edges[3] = df0
let edges[4] = bf0
let edges[5] = br0
let edges[6] = ef0
let edges[7] = er0
let edges[8] = ur1
let edges[9] = uf1
let edges[10] = dr1
let edges[11] = df1
let edges[12] = bf1
let edges[13] = br1
let edges[14] = ef1
let edges[15] = er1
let late = 0
let early = 0
let k = 0
while k < 16
  if edges[k] > 80n
    let late = late + 1
  end
  if edges[k] < t0
    let early = early + 1
  end
  let k = k + 1
end

if late + early > 0
  echo "pfd bench: an edge is missing from the measured cycle"
else
* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
  let start0 = ur0
  if dr0 > ur0
    let start0 = dr0
  end
  let stop0 = uf0
  if df0 < uf0
    let stop0 = df0
  end
  let reset = (stop0 - start0)*1e12
  let upw = (uf1 - ur1)*1e12
  let dnw = (df1 - dr1)*1e12

  let skews = vector(8)
  let skews[0] = abs(ur0 - bf0)
  let skews[1] = abs(uf0 - br0)
  let skews[2] = abs(dr0 - ef0)
  let skews[3] = abs(df0 - er0)
  let skews[4] = abs(ur1 - bf1)
  let skews[5] = abs(uf1 - br1)
  let skews[6] = abs(dr1 - ef1)
  let skews[7] = abs(df1 - er1)
  let skew = vecmax(skews)*1e12

* Share of the detector output that is up while fb runs 20% slow (+1 is all
* up, -1 all down).
  meas tran upi integ v(up2) from=20n to=80n
  meas tran dni integ v(dn2) from=20n to=80n
  let fshare = (upi - dni)/(upi + dni)

  echo "pfd_reset_ps = $&reset"
  echo "pfd_up_ps = $&upw"
  echo "pfd_dn_ps = $&dnw"
  echo "pfd_skew_ps = $&skew"
  echo "pfd_fdet_up_share = $&fshare"
end

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------
* ngspice 45 prints this figure as its total elapsed time of the one-thread run.
rusage totalcputime > pfd_cpu.txt
shell echo
shell grep -o [0-9][0-9.]* pfd_cpu.txt | xargs printf pfd_cpu_s%1.0s=%1.0s%s x x
shell echo
.endc

.end
