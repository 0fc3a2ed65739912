bias testbench: currents, compliance, window voltages, start-up, supply ripple
* ==============================================================================
* bias.sp -- testbench of the bias block
* ==============================================================================

.option num_threads=1
.options method=trap

* The start-up copies load the ring bias with single stages of the drawn
* ring core, so this bench simulates the stage's schematic.
.include analog/delaycell.spice

* ------------------------------------------------------------------------------
* Block under test, each output into a consumer-like diode
* ------------------------------------------------------------------------------

* The supply ramps from 0 in 1 us for the start-up run. The dc value serves
* the operating point and the ac run.
vdd1     vdd1  0 dc {vdd} pwl(0 0 1u {vdd}) ac 1
xdut     vdd1  0 cp1 ring1 swing1 comp1 buf1 vl1 vmid1 vh1 bias

* Diode widths scale with current, so every load sits near 0.87 V.
vscp1    cp1    dcp1    0
vsring1  ring1  dring1  0
vsswing1 swing1 dswing1 0
vscomp1  comp1  dcomp1  0
vsbuf1   buf1   dbuf1   0
xdcp     dcp1    dcp1    0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xdring   dring1  dring1  0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xdswing  dswing1 dswing1 0 0 sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdcomp   dcomp1  dcomp1  0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xdbuf    dbuf1   dbuf1   0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Ring bias start-up copy
* ------------------------------------------------------------------------------

* A second bias block on the same 1 us ramp feeds a ring bias, so the figures
* above keep their diode loads. Three stages load vbf, vbn and vbp as the ring
* does, each held in one state (input at the supply, other input on its own
* low output) so that nothing oscillates. vctrl sits on vmid, as the hold
* puts it.
vdd5     vdd5  0 dc {vdd} pwl(0 0 1u {vdd})
xrstart  vdd5  0 cp5 ring5 swing5 comp5 buf5 vl5 vmid5 vh5 bias
vscp5    cp5   0 0.8
vscomp5  comp5 0 0.8
vsbuf5   buf5  0 0.8
xrbias   vdd5  0 vmid5 vmid5 ring5 swing5 vbf5 vbn5 vbp5 ringbias
xstage1  vdd5  0 vdd5 s1n s1p s1n vbf5 vbn5 vbp5 delaycell
xstage2  vdd5  0 vdd5 s2n s2p s2n vbf5 vbn5 vbp5 delaycell
xstage3  vdd5  0 vdd5 s3n s3p s3n vbf5 vbn5 vbp5 delaycell

* ------------------------------------------------------------------------------
* Cascode gate start-up copy
* ------------------------------------------------------------------------------

* The same ring bias and stages on a steady supply, the transient started with
* every cascode gate at vss and the load gate at the supply. With vbp high the
* PMOS feeds of vbc are off, so only the poly resistors lift vbc until the
* replica loop pulls vbp down. The flat pwl keeps the transient's supply when
* the dc sweep below switches the copy off.
vdd6     vdd6  0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xcstart  vdd6  0 cp6 ring6 swing6 comp6 buf6 vl6 vmid6 vh6 bias
vscp6    cp6   0 0.8
vscomp6  comp6 0 0.8
vsbuf6   buf6  0 0.8
xcbias   vdd6  0 vmid6 vmid6 ring6 swing6 vbf6 vbn6 vbp6 ringbias
xcstage1 vdd6  0 vdd6 c1n c1p c1n vbf6 vbn6 vbp6 delaycell
xcstage2 vdd6  0 vdd6 c2n c2p c2n vbf6 vbn6 vbp6 delaycell
xcstage3 vdd6  0 vdd6 c3n c3p c3n vbf6 vbn6 vbp6 delaycell
.ic v(vbp6)={vdd} v(xcbias.vbc)=0 v(xcstage1.vbc)=0 v(xcstage2.vbc)=0 v(xcstage3.vbc)=0

* ------------------------------------------------------------------------------
* Loop step copy
* ------------------------------------------------------------------------------

* At 12 us a 0.5 uA step is drawn from the master's resistor node, so the loop
* must cut every output by 5%. The outputs sit at 0.8 V.
vdd4     vdd4  0 {vdd}
xstep    vdd4  0 cp4 ring4 swing4 comp4 buf4 vl4 vmid4 vh4 bias
vscp4    cp4    0 0.8
vsring4  ring4  0 0.8
vsswing4 swing4 0 0.8
vscomp4  comp4  0 0.8
vsbuf4   buf4   0 0.8
istep    0 xstep.vrref pulse(0 0.5u 12u 2n 2n 1 2)

* ------------------------------------------------------------------------------
* Compliance copies, outputs held at 0.4 V and 1.0 V
* ------------------------------------------------------------------------------

* The low copy also draws 1 uA from vmid to read its source impedance.
vdd2     vdd2  0 {vdd}
xlow     vdd2  0 cp2 ring2 swing2 comp2 buf2 vl2 vmid2 vh2 bias
vlcp2    cp2    0 0.4
vlring2  ring2  0 0.4
vlswing2 swing2 0 0.4
vlcomp2  comp2  0 0.4
vlbuf2   buf2   0 0.4
iload2   vmid2  0 1u

vdd3     vdd3  0 {vdd}
xhigh    vdd3  0 cp3 ring3 swing3 comp3 buf3 vl3 vmid3 vh3 bias
vhcp3    cp3    0 1.0
vhring3  ring3  0 1.0
vhswing3 swing3 0 1.0
vhcomp3  comp3  0 1.0
vhbuf3   buf3   0 1.0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let icp    = i(vscp1)
let iring  = i(vsring1)
let iswing = i(vsswing1)
let icomp  = i(vscomp1)
let ibuf   = i(vsbuf1)
let vsupply = v(vdd1)

let bias_i_cp_ua        = icp*1e6
let bias_i_ring_ua      = iring*1e6
let bias_i_swing_ua     = iswing*1e6
let bias_i_comp_ua      = icomp*1e6
let bias_i_buf_ua       = ibuf*1e6
let bias_icp_over_iring = icp/iring
let bias_vl             = v(vl1)
let bias_vmid           = v(vmid1)
let bias_vh             = v(vh1)
let bias_vmid_zout_kohm = (v(vmid1) - v(vmid2))/1e-6/1e3
let bias_power_uw       = -i(vdd1)*vsupply*1e6
let bias_power_own_uw   = (-i(vdd1) - icp - iring - iswing - icomp - ibuf)*vsupply*1e6
let bias_v_load_cp      = v(dcp1)
let bias_v_load_ring    = v(dring1)
print bias_i_cp_ua bias_i_ring_ua bias_i_swing_ua bias_i_comp_ua bias_i_buf_ua
print bias_icp_over_iring bias_vl bias_vmid bias_vh bias_vmid_zout_kohm
print bias_power_uw bias_power_own_uw bias_v_load_cp bias_v_load_ring
let bias_pgate_v      = v(xdut.pgate)
let bias_vcas_v       = v(xdut.vcas)
let bias_mirror_vsd_v = vsupply - v(xdut.xring)
let bias_vrref_v      = v(xdut.vrref)
let bias_optail_v     = v(xdut.tail)
let bias_kick_v       = v(xdut.kick)
print bias_pgate_v bias_vcas_v bias_mirror_vsd_v bias_vrref_v bias_optail_v bias_kick_v
let bias_vbf_v  = v(vbf5)
let bias_vbn_v  = v(vbn5)
let bias_vbp_v  = v(vbp5)
let bias_vbc_v  = v(xstage1.vbc)
let bias_vbc_rb_v = v(xrbias.vbc)
let bias_por_v  = v(xrbias.por)
print bias_vbf_v bias_vbn_v bias_vbp_v bias_vbc_v bias_vbc_rb_v bias_por_v

* compliance against the diode-loaded value
let bias_cp_at_0v4_pct    = (i(vlcp2)/icp - 1)*100
let bias_ring_at_0v4_pct  = (i(vlring2)/iring - 1)*100
let bias_swing_at_0v4_pct = (i(vlswing2)/iswing - 1)*100
let bias_comp_at_0v4_pct  = (i(vlcomp2)/icomp - 1)*100
let bias_buf_at_0v4_pct   = (i(vlbuf2)/ibuf - 1)*100
let bias_cp_at_1v0_pct    = (i(vhcp3)/icp - 1)*100
let bias_ring_at_1v0_pct  = (i(vhring3)/iring - 1)*100
let bias_swing_at_1v0_pct = (i(vhswing3)/iswing - 1)*100
let bias_comp_at_1v0_pct  = (i(vhcomp3)/icomp - 1)*100
let bias_buf_at_1v0_pct   = (i(vhbuf3)/ibuf - 1)*100
print bias_cp_at_0v4_pct bias_ring_at_0v4_pct bias_swing_at_0v4_pct bias_comp_at_0v4_pct bias_buf_at_0v4_pct
print bias_cp_at_1v0_pct bias_ring_at_1v0_pct bias_swing_at_1v0_pct bias_comp_at_1v0_pct bias_buf_at_1v0_pct

* highest ib_ring output voltage within 1% of the diode-loaded current. The
* start-up copy's supply is off here: every point of this sweep needs gmin
* stepping at ss and -40 C, which with the copy takes about a minute of CPU. The
* transient ramps it from its own source, and the steady copy is switched off
* with it.
alter vdd5 dc = 0
alter vdd6 dc = 0
dc vhring3 0.4 1.6 0.02
let within = abs(i(vhring3)/op1.iring - 1) le 0.01
let bias_ring_vmax_v = vecmax(v(ring3)*within)
print bias_ring_vmax_v

* ------------------------------------------------------------------------------
* Supply ripple
* ------------------------------------------------------------------------------

* Relative current change per volt of supply ripple, at 25 MHz
ac lin 1 25meg 25meg
let bias_ripple_per_v        = mag(i(vsring1))/op1.iring
let bias_ripple_swing_per_v  = mag(i(vsswing1))/op1.iswing
let bias_ripple_cp_per_v     = mag(i(vscp1))/op1.icp
let bias_ripple_buf_per_v    = mag(i(vsbuf1))/op1.ibuf
let bias_vmid_ripple_v_per_v = mag(v(vmid1))
print bias_ripple_per_v bias_ripple_swing_per_v bias_ripple_cp_per_v bias_ripple_buf_per_v
print bias_vmid_ripple_v_per_v

* A peak above the low-frequency value would show a poorly damped loop.
ac dec 20 1k 200meg
let relative = mag(i(vsring1))/op1.iring
let bias_ripple_dc_per_v   = relative[0]
let bias_ripple_peak_per_v = vecmax(relative)
print bias_ripple_dc_per_v bias_ripple_peak_per_v

* ------------------------------------------------------------------------------
* Start-up from a 1 us supply ramp
* ------------------------------------------------------------------------------

* Settled means every current within 1% of its operating-point value.
tran 10n 20u 0 10n
let outside = (abs(i(vscp1)/op1.icp - 1) gt 0.01) + (abs(i(vsring1)/op1.iring - 1) gt 0.01)
let outside = outside + (abs(i(vsswing1)/op1.iswing - 1) gt 0.01)
let outside = outside + (abs(i(vscomp1)/op1.icomp - 1) gt 0.01)
let outside = outside + (abs(i(vsbuf1)/op1.ibuf - 1) gt 0.01)
let last = length(time) - 1
let bias_startup_us = (vecmax(time*(outside gt 0)) - 1u)*1e6
let bias_startup_settled = 1 - (outside[last] gt 0)
let bias_startup_peak_ring_ua = vecmax(i(vsring1))*1e6
print bias_startup_us bias_startup_settled bias_startup_peak_ring_ua

* Ring bias settled: vbf, vbn and vbp within 1 mV of their operating points
* (1 mV on vbf is 0.8 to 1.3% of the fixed tail current), and the stage's
* cascode gate within 5 mV, which moves no tail current. Times count from the
* end of the supply ramp, as the sequencer's bias wait does after reset. The
* filter's source (the ib_swing diode) is timed too, since vbf cannot settle
* before it.
let away = abs(v(vbf5) - op1.bias_vbf_v) gt 1m
let bias_vbf_settle_us = (vecmax(time*away) - 1u)*1e6
let away = abs(v(vbn5) - op1.bias_vbn_v) gt 1m
let bias_vbn_settle_us = (vecmax(time*away) - 1u)*1e6
let away = abs(v(vbp5) - op1.bias_vbp_v) gt 1m
let bias_vbp_settle_us = (vecmax(time*away) - 1u)*1e6
let away = abs(v(xstage1.vbc) - op1.bias_vbc_v) gt 5m
let bias_vbc_settle_us = (vecmax(time*away) - 1u)*1e6
let ends = (abs(v(vbf5)[last] - op1.bias_vbf_v) le 1m) + (abs(v(vbn5)[last] - op1.bias_vbn_v) le 1m)
let ends = ends + (abs(v(vbp5)[last] - op1.bias_vbp_v) le 1m) + (abs(v(xstage1.vbc)[last] - op1.bias_vbc_v) le 5m)
let bias_ringbias_settled = ends eq 4
let away = abs(v(swing5) - op1.bias_vbf_v) gt 1m
let bias_vbf_source_settle_us = (vecmax(time*away) - 1u)*1e6
let above = time*(v(xrbias.por) gt v(vbf5))
let bias_por_below_vbf_us = (vecmax(above) - 1u)*1e6
print bias_vbf_settle_us bias_vbn_settle_us bias_vbp_settle_us bias_vbc_settle_us
print bias_ringbias_settled bias_vbf_source_settle_us bias_por_below_vbf_us

* cascode gates from vss: the stage's and the ring bias's own within 5 mV, and
* vbp within 1 mV, from the start of the transient. A gate that never reaches
* 90% reads a time above one second.
let away = abs(v(xcstage1.vbc) - op1.bias_vbc_v) gt 5m
let bias_vbc_from_0_us = vecmax(time*away)*1e6
let away = abs(v(xcbias.vbc) - op1.bias_vbc_rb_v) gt 5m
let bias_vbc_rb_from_0_us = vecmax(time*away)*1e6
let away = abs(v(vbp6) - op1.bias_vbp_v) gt 1m
let bias_vbp_from_high_us = vecmax(time*away)*1e6
let ends = (abs(v(xcstage1.vbc)[last] - op1.bias_vbc_v) le 5m) + (abs(v(xcbias.vbc)[last] - op1.bias_vbc_rb_v) le 5m)
let bias_vbc_from_0_settled = ends eq 2
let below = v(xcstage1.vbc) lt 0.9*op1.bias_vbc_v
let bias_vbc_from_0_90pct_us = vecmin(time + below)*1e6
print bias_vbc_from_0_us bias_vbc_rb_from_0_us bias_vbp_from_high_us bias_vbc_from_0_settled
print bias_vbc_from_0_90pct_us

* loop step: final change, overshoot beyond it and 1% settling
let after   = time gt 12u
let before  = op1.i(vsring4)
let final   = i(vsring4)[last]
let change  = final - before
let bias_step_change_pct    = change/before*100
let bias_step_overshoot_pct = (final - vecmin(i(vsring4) + (1 - after)))/abs(change)*100
let away = after*(abs(i(vsring4) - final) gt 0.01*abs(change))
let bias_step_settle_ns = (vecmax(time*away) - 12u)*1e9
print bias_step_change_pct bias_step_overshoot_pct bias_step_settle_ns

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* ngspice expands dollar signs and braces and drops the spaces around an
* equals sign, so a short Python line free of all three reads the CPU time.
* It walks up to the ngspice process and sums its user and system time.
rusage
shell python3 -c '"import os; pid = os.getppid(); s = open(\"/proc/%d/stat\" % pid).read(); pid = pid if \"ngspice\" in s.split()[1] else int(s.split(\")\")[1].split()[1]); t = open(\"/proc/%d/stat\" % pid).read().split(\")\")[1].split(); print(\"bias_cpu_s\", chr(61), \"%.2f\" % ((int(t[11]) + int(t[12])) / os.sysconf(\"SC_CLK_TCK\")))"'
.endc

.end
