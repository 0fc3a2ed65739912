ring bench -- ringbias and ring core in band 8, vctrl stepped vl, vmid, vh
* ==============================================================================
* ring.sp -- ring frequency, gain, swing and power at three vctrl
* ==============================================================================

* The stage gain test below runs one stage of the drawn core alone, so it
* simulates the stage's schematic.
.include analog/delaycell.spice
.option num_threads=1
.options method=trap

* ------------------------------------------------------------------------------
* Supply, bias currents and window voltages
* ------------------------------------------------------------------------------
* The ideal current sources stand in for the PMOS mirror outputs of bias, on
* their own supply so that vdd carries only ringbias and vddc the ring core.
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
iring  vddb ib_ring  300u
iswing vddb ib_swing 50u

* vmid through the 10 kohm source impedance of bias
vmids vmid_src 0 {0.5*vdd}
rmid  vmid_src vmid 10k

* vctrl steps vl -> vmid -> vh with 100 ps edges, through a filter-like 1 kohm.
* Each level lasts 40 ns: the Kvco pole sits near 17 MHz.
vctl vctrl_src 0 pwl(0 {0.65/1.8*vdd} 40n {0.65/1.8*vdd} 40.1n {0.5*vdd}
+                    80n {0.5*vdd} 80.1n {1.15/1.8*vdd})
rctl vctrl_src vctrl 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore vddc 0 vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 0
+ o1p o1n o2p o2n o3p o3n ringcore

* band 8 (1036 MHz at vmid at tt on the schematic core with no wire loads),
* fine array at mid code
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 0
vf0  f0  0 {vdd}
vf1  f1  0 {vdd}
vf2  f2  0 {vdd}
vf3  f3  0 {vdd}
vf4  f4  0 {vdd}
vf5  f5  0 {vdd}
vf6  f6  0 0
vf7  f7  0 0
vf8  f8  0 0
vf9  f9  0 0
vf10 f10 0 0
vf11 f11 0 0

* ring load: d2s, its clock into div2, cgate and wire (estimate)
vddo vddo 0 {vdd}
ibuf vddb ib_buf 100u
xd2s vddo 0 o3p o3n ib_buf ck d2s
cck  ck 0 25f

* ------------------------------------------------------------------------------
* Stage gain test: one more stage on its own bias copy and supply
* ------------------------------------------------------------------------------
* Its inputs sit at the ring's balanced DC level (copied from o1p); the small
* signal gain there is the largest slope of the stage's transfer curve.
vdd2  vdd2  0 {vdd}
iring2  vddb ib_ring2  300u
iswing2 vddb ib_swing2 50u
vctl2 vctrl2 0 {0.5*vdd}
xbias2 vdd2 0 vctrl2 vmid ib_ring2 ib_swing2 vbf2 vbn2 vbp2 ringbias
ecm  gcm 0 o1p 0 1
vgd  ginp gcm dc 0 ac 0.5
egn  ginn gcm ginp gcm -1
xgain vdd2 0 ginp ginn goutp goutn vbf2 vbn2 vbp2 delaycell

* Start from an unbalanced first stage so the ring runs at once
.ic v(o1p)={vdd} v(o1n)={vdd-0.5}

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
save v(o3p) v(o3n) i(vdd) i(vddc) v(goutp) v(goutn) v(vdd)
tran 10p 120n 0 20p

let vd = v(o3p) - v(o3n)
let vsup = v(vdd)[0]

* six periods at the end of each vctrl segment. The vl window opens 3 ns
* earlier, because the ring starts there from its operating point with no
* vctrl step to settle from, and six periods of band 8 at ss (near 460 MHz on
* an earlier core, 523 MHz now) would otherwise run past 40 ns.
meas tran tl1 when vd=0 rise=1 td=24n
meas tran tl7 when vd=0 rise=7 td=24n
meas tran tm1 when vd=0 rise=1 td=67n
meas tran tm7 when vd=0 rise=7 td=67n
meas tran th1 when vd=0 rise=1 td=107n
meas tran th7 when vd=0 rise=7 td=107n

* a window that runs into the next segment voids the run
if tl7 > 40e-9
  let window_overrun_vl = no_such_vector
end
if tm7 > 80e-9
  let window_overrun_vmid = no_such_vector
end
if th7 > 120e-9
  let window_overrun_vh = no_such_vector
end

let ring_f_vl_mhz   = 6 / (tl7 - tl1) / 1e6
let ring_f_vmid_mhz = 6 / (tm7 - tm1) / 1e6
let ring_f_vh_mhz   = 6 / (th7 - th1) / 1e6
let ring_kvco_rel_per_v = (ring_f_vh_mhz - ring_f_vl_mhz) / ring_f_vmid_mhz / (0.5 / 1.8 * vsup)

* gain below and above vmid, of the frequency and of the ring core's current
* (the tails, less about 1% of fixed bias)
let ring_kvco_low_per_v  = (ring_f_vmid_mhz - ring_f_vl_mhz) / ring_f_vmid_mhz / (0.25 / 1.8 * vsup)
let ring_kvco_high_per_v = (ring_f_vh_mhz - ring_f_vmid_mhz) / ring_f_vmid_mhz / (0.25 / 1.8 * vsup)
meas tran icore_vl   avg i(vddc) from=27n to=40n
meas tran icore_vmid avg i(vddc) from=67n to=80n
meas tran icore_vh   avg i(vddc) from=107n to=120n
let ring_itail_low_per_v  = (icore_vmid - icore_vl) / icore_vmid / (0.25 / 1.8 * vsup)
let ring_itail_high_per_v = (icore_vh - icore_vmid) / icore_vmid / (0.25 / 1.8 * vsup)

meas tran vmax max v(o3p) from=67n to=80n
meas tran vmin min v(o3p) from=67n to=80n
let ring_swing_v     = vmax - vmin
let ring_low_level_v = vmin

meas tran idd avg i(vdd) from=67n to=80n
meas tran iddc avg i(vddc) from=67n to=80n
let ring_power_mw = -(idd + iddc) * vsup * 1e3

* the ring's share of the supply budget: ring bias, ring core, and the two
* bias currents that feed the ring bias (ideal sources here, at their values)
meas tran iddh avg i(vdd) from=107n to=120n
meas tran iddch avg i(vddc) from=107n to=120n
let ring_share_vmid_mw = (-(idd + iddc) + 300e-6 + 50e-6) * vsup * 1e3
let ring_share_vh_mw = (-(iddh + iddch) + 300e-6 + 50e-6) * vsup * 1e3

echo "ring_f_vl_mhz = $&ring_f_vl_mhz"
echo "ring_f_vmid_mhz = $&ring_f_vmid_mhz"
echo "ring_f_vh_mhz = $&ring_f_vh_mhz"
echo "ring_kvco_rel_per_v = $&ring_kvco_rel_per_v"
echo "ring_kvco_low_per_v = $&ring_kvco_low_per_v"
echo "ring_kvco_high_per_v = $&ring_kvco_high_per_v"
echo "ring_itail_low_per_v = $&ring_itail_low_per_v"
echo "ring_itail_high_per_v = $&ring_itail_high_per_v"
echo "ring_swing_v = $&ring_swing_v"
echo "ring_low_level_v = $&ring_low_level_v"
echo "ring_power_mw = $&ring_power_mw"
echo "ring_share_vmid_mw = $&ring_share_vmid_mw"
echo "ring_share_vh_mw = $&ring_share_vh_mw"

* stage gain at 1 kHz at vl, vmid and vh; the smallest is printed. Each ac
* run opens a new plot, so values are carried in variables.
let vwin_0 = 0.65 / 1.8 * vsup
let vwin_1 = 0.90 / 1.8 * vsup
let vwin_2 = 1.15 / 1.8 * vsup
set vwin_0 = $&vwin_0
set vwin_1 = $&vwin_1
set vwin_2 = $&vwin_2
alter vctl2 dc = $vwin_0
ac lin 1 1k 1k
let gain = mag(v(goutp) - v(goutn))
set gain_0 = $&gain
alter vctl2 dc = $vwin_1
ac lin 1 1k 1k
let gain = mag(v(goutp) - v(goutn))
set gain_1 = $&gain
alter vctl2 dc = $vwin_2
ac lin 1 1k 1k
let gain = mag(v(goutp) - v(goutn))
set gain_2 = $&gain
let gains = vector(3)
let gains[0] = $gain_0
let gains[1] = $gain_1
let gains[2] = $gain_2
let ring_stage_gain = vecmin(gains)
echo "ring_stage_gain = $&ring_stage_gain"

* CPU time of this ngspice process (utime + stime of the parent of the shell)
shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('ring_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
