kvco step bench -- Kvco(s) from a vctrl step, replica loop gain
* ==============================================================================
* kvco_step.sp -- Kvco step and replica loop margin, vmid and vl
* ==============================================================================

.option num_threads=1
.options method=trap

* ------------------------------------------------------------------------------
* Supply, bias currents and window voltages
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vddo vddo 0 {vdd}
iring  vddb ib_ring  300u
iswing vddb ib_swing 50u
ibuf   vddb ib_buf   100u

vmids vmid_src 0 {0.5*vdd}
rmid  vmid_src vmid 10k

* vctrl: vmid, then +50 mV with a 100 ps edge at 30 ns; ac 1 for the loop gain
vctl vctrl_src 0 dc {0.5*vdd} ac 1
+ pwl(0 {0.5*vdd} 30n {0.5*vdd} 30.1n {0.5*vdd+0.05})
vshift vctrl_at vctrl_src 0
rctl vctrl_at vctrl 50

* ------------------------------------------------------------------------------
* Ring core in band 8 (1039 MHz at vmid at tt, schematic), fine array at mid code
* ------------------------------------------------------------------------------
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

xbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 0
+ o1p o1n o2p o2n o3p o3n ringcore

* ring load: d2s, its clock into div2, cgate and wire (estimate)
xd2s vddo 0 o3p o3n ib_buf ck d2s
cck  ck 0 25f

.ic v(o1p)={vdd} v(o1n)={vdd-0.5}

* ------------------------------------------------------------------------------
* Step response and replica loop gain, at vmid and then at vl
* ------------------------------------------------------------------------------
.control
save v(o3p) v(o3n) v(vbp) v(vbn)
let vsup = @vdd[dc]
let vl_shift = -0.25 / 1.8 * vsup
let t_step = 30.05e-9
let t_stop = 75e-9
set sfx = ""

repeat 2

tran 10p 75n 0 20p
let vd = v(o3p) - v(o3n)

* period from ten periods after 5 ns, all before the step
meas tran tfirst{$sfx} when vd=0 rise=1 td=5n
meas tran tten{$sfx} when vd=0 rise=11 td=5n
let tfirst = tfirst{$sfx}
let tten = tten{$sfx}
if tten > t_step
  let window_overrun = no_such_vector
end
let period = (tten - tfirst) / 10
let ncross = floor((t_stop - tfirst) / period) - 1

* frequency of every period, placed at the period's middle
* A failed measure leaves tk as it was, so a crossing that does not follow the
* previous one voids the run.
let tcross = vector(ncross)
let tk = 0
let tlast = 0
let k = 1
while k le ncross
  meas tran tk when vd=0 rise=$&k td=5n > /dev/null
  if tk le tlast
    let crossing_missing = no_such_vector
  end
  let tlast = tk
  let tcross[k - 1] = tk
  let k = k + 1
end
let fper = vector(ncross - 1)
let tmidp = vector(ncross - 1)
let k = 0
while k lt ncross - 1
  let fper[k] = 1 / (tcross[k + 1] - tcross[k])
  let tmidp[k] = 0.5 * (tcross[k + 1] + tcross[k])
  let k = k + 1
end

* levels before the step (15 to 29 ns) and over the last 12 ns
let f0sum = 0
let f0n = 0
let f1sum = 0
let f1n = 0
let k = 0
while k lt ncross - 1
  if (tmidp[k] gt 15e-9) and (tmidp[k] lt 29e-9)
    let f0sum = f0sum + fper[k]
    let f0n = f0n + 1
  end
  if tmidp[k] gt 63e-9
    let f1sum = f1sum + fper[k]
    let f1n = f1n + 1
  end
  let k = k + 1
end
if (f0n lt 3) or (f1n lt 3)
  let too_few_periods = no_such_vector
end
let f_before = f0sum / f0n
let f_after = f1sum / f1n

* Elmore delay of the normalised step: integral of (unit step - y) from 20 ns
* to the last sample. The per-period average is centred on each sample, so it
* adds no delay of its own.
let tau = 0
let tprev = 0
let yprev = 0
let started = 0
let k = 0
while k lt ncross - 1
  if tmidp[k] gt 20e-9
    let y = (fper[k] - f_before) / (f_after - f_before)
    if started gt 0
      let tau = tau - 0.5 * (y + yprev) * (tmidp[k] - tprev)
    end
    let tprev = tmidp[k]
    let yprev = y
    let started = 1
  end
  let k = k + 1
end
let tau = tau + (tprev - t_step)
let kvco_pole_mhz = 1 / (2 * pi * tau) / 1e6
let kvco_step_f_mhz = f_before / 1e6
let kvco_step_rel_per_v = (f_after - f_before) / f_before / 0.05
echo "kvco_step_f{$sfx}_mhz = $&kvco_step_f_mhz"
echo "kvco_step_rel{$sfx}_per_v = $&kvco_step_rel_per_v"
echo "kvco_pole{$sfx}_mhz = $&kvco_pole_mhz"

* vbn sets the replica's tail current and vbp closes the loop, so
* vbp/vbn = -(gm_tail/gm_load) T/(1+T) with both gm at the replica's own
* operating point. Normalised to its 1 kHz value it is G = T/(1+T), and
* T = G/(1-G). The normalisation takes T at 1 kHz as 1e6; the true value of
* a few hundred moves the crossover and the phase margin by about 3% and 2
* degrees.
ac dec 40 1k 3g
let h = v(vbp) / v(vbn)
let g = h / h[0] * (1 - 1e-6)
let tloop = g / (1 - g)
let tmag = mag(tloop)
let tph = cph(tloop) * 180 / pi
meas ac fcross{$sfx} when tmag=1 fall=1
meas ac phcross{$sfx} find tph at=fcross{$sfx}
let replica_bw_mhz = fcross{$sfx} / 1e6
let replica_pm_deg = 180 + phcross{$sfx}

* Where |G| rises above its 1 kHz value (a low-frequency peak in T), 1 - G
* turns negative and the unwrapped phase of T starts at +90 rather than -90
* degrees, so the margin is wrapped into [-180, 180).
let replica_pm_deg = replica_pm_deg - 360 * floor((replica_pm_deg + 180) / 360)
echo "replica_bw{$sfx}_mhz = $&replica_bw_mhz"
echo "replica_pm{$sfx}_deg = $&replica_pm_deg"

* vl: vctrl 0.25/1.8 of vdd lower, the same +50 mV step
alter @vshift[dc] = $&vl_shift
set sfx = "_vl"

end

* CPU time of this ngspice process (utime + stime of the parent of the shell)
shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('kvco_step_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
