wcomp testbench: trip points, kickback, hold and power
* ==============================================================================
* wcomp.sp -- window comparator trip, kickback, hold and power
* ==============================================================================

.option num_threads=1

* The default chgtol (1e-14) moved a trip by 0.5 mV, a whole ramp step.
.options method=trap reltol=1e-4 chgtol=1e-16

.param tref  = 20n
.param vlnom = {vdd*0.65/1.8}
.param vhnom = {vdd*1.15/1.8}

* ------------------------------------------------------------------------------
* Supplies and bias stand-in
* ------------------------------------------------------------------------------

vsup  vdd   0 {vdd}
vdut  vddw  0 {vdd}

* 20 uA sourced into ib_comp by a PMOS mirror, as the bias block does
ibref pbb   0 20u
xpb1  pbb   pbb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2  ibm   pbb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib   ibm   ib_comp 0

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------

* ref falls at tref/2 + k*tref and rises at k*tref
vclk  clks  0 pulse(0 {vdd} {tref/2} 100p 100p {tref/2-100p} {tref})
xiref clks  0 0 vdd vdd ref   sky130_fd_sc_hd__inv_1
xilog clks  0 0 vdd vdd refl  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Window references and vctrl
* ------------------------------------------------------------------------------

vvl   vls   0 {vlnom}
rvl   vls   vl 10k
vvh   vhs   0 {vhnom}
rvh   vhs   vh 10k

* Holds 3 mV either side of each threshold and on it for the kickback, then
* slow ramps through both thresholds in each direction at 0.5 mV a cycle.
vctl  vcs   0 pwl(
+ 0     0.9
+ 300n  0.9             301n  {vhnom+3m}
+ 500n  {vhnom+3m}      501n  {vhnom-3m}
+ 700n  {vhnom-3m}      701n  {vlnom+3m}
+ 900n  {vlnom+3m}      901n  {vlnom-3m}
+ 1100n {vlnom-3m}      1101n {vhnom}
+ 1300n {vhnom}         1301n {vlnom}
+ 1500n {vlnom}         1501n {vhnom-12m}
+ 1600n {vhnom-12m}     2560n {vhnom+12m}
+ 2660n 1.35            2760n 1.35
+ 2761n {vhnom+12m}     2860n {vhnom+12m}     3820n {vhnom-12m}
+ 3821n {vlnom+12m}     3920n {vlnom+12m}     4880n {vlnom-12m}
+ 4980n 0.45            5080n 0.45
+ 5081n {vlnom-12m}     5180n {vlnom-12m}     6140n {vlnom+12m}
+ )
rfil  vcs   vctrl 24k
cfil  vctrl 0 1.5p
vkick vctrl vctrlw 0

* copy of the node for the kickback known answer
vcal  cals  0 0.9
rcal  cals  calp 24k
ccalf calp  0 1.5p
vkcal calp  calw 0
ccal  calw  refl 0.1f

* ------------------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------------------

xdut  vddw 0 ref vctrlw vl vh ib_comp hi lo wcomp

* the logic samples hi and lo on the rising reference edge
xffh  refl hi 0 0 vdd vdd qhi sky130_fd_sc_hd__dfxtp_1
xffl  refl lo 0 0 vdd vdd qlo sky130_fd_sc_hd__dfxtp_1

.control

* ------------------------------------------------------------------------------
* Preamplifiers (DC, ref high)
* ------------------------------------------------------------------------------

* vctrl swept through each threshold in 1 mV steps; point 10 is on the threshold
op
let vha = v(vhs) - 10e-3
let vhb = v(vhs) + 10e-3
dc vctl $&vha $&vhb 1e-3
let gain_hi = deriv(v(xdut.ah2) - v(xdut.ah1))
let wcomp_gain_hi = gain_hi[10]
let wcomp_tail_hi_v = v(xdut.tailh)[10]
let wcomp_drain_hi_v = v(xdut.dh1)[10]
echo "wcomp_gain_hi = $&wcomp_gain_hi"
echo "wcomp_tail_hi_v = $&wcomp_tail_hi_v"
echo "wcomp_drain_hi_v = $&wcomp_drain_hi_v"
let vla = v(vls)[0] - 10e-3
let vlb = v(vls)[0] + 10e-3
dc vctl $&vla $&vlb 1e-3
let gain_lo = deriv(v(xdut.al1) - v(xdut.al2))
let wcomp_gain_lo = -gain_lo[10]
let wcomp_tail_lo_v = v(vddw)[10] - v(xdut.taill)[10]
let wcomp_drain_lo_v = v(xdut.dl1)[10]
echo "wcomp_gain_lo = $&wcomp_gain_lo"
echo "wcomp_tail_lo_v = $&wcomp_tail_lo_v"
echo "wcomp_drain_lo_v = $&wcomp_drain_lo_v"

tran 0.1n 6.2u 0 0.4n

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------

let vhalf = 0.9*v(vddw)[0]/1.8
meas tran t_hi_up when v(hi)=vhalf rise=1 td=1600n > /dev/null
meas tran t_hi_dn when v(hi)=vhalf fall=1 td=2860n > /dev/null
meas tran t_lo_dn when v(lo)=vhalf rise=1 td=3920n > /dev/null
meas tran t_lo_up when v(lo)=vhalf fall=1 td=5180n > /dev/null
meas tran trip_hi_up find v(vctrl) at=t_hi_up > /dev/null
meas tran trip_hi_dn find v(vctrl) at=t_hi_dn > /dev/null
meas tran trip_lo_dn find v(vctrl) at=t_lo_dn > /dev/null
meas tran trip_lo_up find v(vctrl) at=t_lo_up > /dev/null
meas tran vh_pin avg v(vh) from=1600n to=3820n > /dev/null
meas tran vl_pin avg v(vl) from=3920n to=6140n > /dev/null

let wcomp_trip_hi_v = (trip_hi_up + trip_hi_dn)/2
let wcomp_trip_lo_v = (trip_lo_up + trip_lo_dn)/2
let err = abs(vector(4))
let err[0] = abs(trip_hi_up - vh_pin)
let err[1] = abs(trip_hi_dn - vh_pin)
let err[2] = abs(trip_lo_dn - vl_pin)
let err[3] = abs(trip_lo_up - vl_pin)
let wcomp_offset_mv = 1e3*vecmax(err)

* decision delay from the falling reference edge, taken at the first high-side trip
let t_fall = 20e-9*floor(t_hi_up/20e-9) + 10e-9
meas tran t_ref_fall when v(ref)=vhalf fall=1 td=t_fall-2n > /dev/null
let wcomp_delay_ns = 1e9*(t_hi_up - t_ref_fall)

* ------------------------------------------------------------------------------
* Outputs at the rails
* ------------------------------------------------------------------------------

meas tran hi_top find v(hi) at=2750n > /dev/null
meas tran lo_top find v(lo) at=2750n > /dev/null
meas tran hi_bot find v(hi) at=5070n > /dev/null
meas tran lo_bot find v(lo) at=5070n > /dev/null
let wcomp_rails_ok = (hi_top gt vhalf)*(lo_top lt vhalf)*(hi_bot lt vhalf)*(lo_bot gt vhalf)

* ------------------------------------------------------------------------------
* Kickback
* ------------------------------------------------------------------------------

* charge into the vctrl pin over the last reference cycle of each hold, from
* 1 ns before the falling edge
let qin = integ(-i(vkick))
let qcal = integ(-i(vkcal))
let qpk = abs(vector(6))
let qnt = abs(vector(6))
let tks = vector(6)
let tks[0] = 469e-9
let tks[1] = 669e-9
let tks[2] = 869e-9
let tks[3] = 1069e-9
let tks[4] = 1269e-9
let tks[5] = 1469e-9
let k = 0
while k < 6
  let ta = tks[k]
  let tb = ta + 20e-9
  meas tran qa find qin at=ta > /dev/null
  meas tran qb find qin at=tb > /dev/null
  meas tran qx max qin from=ta to=tb > /dev/null
  meas tran qm min qin from=ta to=tb > /dev/null
  let qnt[k] = abs(qb - qa)
  let qpk[k] = max(abs(qx - qa), abs(qm - qa))
  let k = k + 1
end
let wcomp_kickback_fc = 1e15*vecmax(qpk)
let wcomp_kickback_net_fc = 1e15*vecmax(qnt)

* known answer: 0.1 fF driven by the 1.8 V logic clock into a copy of the node
meas tran qca find qcal at=469n > /dev/null
meas tran qcx max qcal from=469n to=489n > /dev/null
meas tran qcm min qcal from=469n to=489n > /dev/null
let wcomp_kick_cal_fc = 1e15*max(abs(qcx - qca), abs(qcm - qca))

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

* hi and lo may change only in the 3 ns after a falling reference edge. A
* comparison result carries no time scale, so deriv needs setscale.
let phase = time/20e-9 - floor(time/20e-9)
let shut = ((phase lt 0.5) + (phase ge 0.65))*(time gt 300n)
let hdig = v(hi) gt vhalf
let ldig = v(lo) gt vhalf
let fdig = v(qhi) gt vhalf
setscale time hdig ldig fdig
let hmove = abs(deriv(hdig))*shut
let lmove = abs(deriv(ldig))*shut
* known answer: the logic's flip-flop output changes on rising edges, so it must be caught
let fmove = abs(deriv(fdig))*shut
let wcomp_hold_check = vecmax(fmove) gt 0
let wcomp_hold_ok = (vecmax(hmove) eq 0)*(vecmax(lmove) eq 0)*wcomp_hold_check

* ------------------------------------------------------------------------------
* Power
* ------------------------------------------------------------------------------

* block supply plus the 20 uA that the bias branch draws from vdd for it
meas tran idut avg i(vdut) from=100n to=300n > /dev/null
meas tran iib avg i(vib) from=100n to=300n > /dev/null
let wcomp_power_uw = 1e6*v(vddw)[0]*(iib - idut)
let wcomp_block_uw = -1e6*v(vddw)[0]*idut

echo "wcomp_trip_hi_v = $&wcomp_trip_hi_v"
echo "wcomp_trip_lo_v = $&wcomp_trip_lo_v"
echo "wcomp_trip_hi_up_v = $&trip_hi_up"
echo "wcomp_trip_hi_down_v = $&trip_hi_dn"
echo "wcomp_trip_lo_down_v = $&trip_lo_dn"
echo "wcomp_trip_lo_up_v = $&trip_lo_up"
echo "wcomp_offset_mv = $&wcomp_offset_mv"
echo "wcomp_delay_ns = $&wcomp_delay_ns"
echo "wcomp_rails_ok = $&wcomp_rails_ok"
echo "wcomp_kickback_fc = $&wcomp_kickback_fc"
echo "wcomp_kickback_net_fc = $&wcomp_kickback_net_fc"
echo "wcomp_kick_cal_fc = $&wcomp_kick_cal_fc"
echo "wcomp_hold_check = $&wcomp_hold_check"
echo "wcomp_hold_ok = $&wcomp_hold_ok"
echo "wcomp_power_uw = $&wcomp_power_uw"
echo "wcomp_block_uw = $&wcomp_block_uw"
shell python3 -c "import os;p=os.getppid();f=lambda p:open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();s=f(p);p=int(s[1]) if 'ngspice' not in open('/proc/%d/comm'%p).read() else p;s=f(p);print('wcomp_cpu_s = %.2f'%((int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
