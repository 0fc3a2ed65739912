core bench -- reach of the ring core: fastest band at vh, loaded as in the loop
* ==============================================================================
* core.sp -- highest frequency of the ring core in the loop's setting
* ==============================================================================

.include analog/bias.spice
.include analog/ringbias.spice
.include analog/d2s.spice
.include analog/div2.spice
.include analog/cgate.spice
.options method=trap klu

* The largest step is 50 steps a cycle up to 5 GHz. A faster ring voids
* the run rather than be measured at a coarser step.
.param tmax  = 4p
.param tstop = 50n
.csparam tmax  = {tmax}
.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and control voltage
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vctl vctrl 0 {1.15/1.8*vdd}

* ------------------------------------------------------------------------------
* Bias, ring bias and ring core as in the loop
* ------------------------------------------------------------------------------
xbias  vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias
xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore  vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 fast
+ o1p o1n o2p o2n o3p o3n ringcore

* band 0, fine array at mid code 6, hold bypass off
vc0  c0  0 0
vc1  c1  0 0
vc2  c2  0 0
vc3  c3  0 0
vc4  c4  0 0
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
vfst fast 0 0

* ------------------------------------------------------------------------------
* Buffer, divider and gate as in the loop
* ------------------------------------------------------------------------------
xd2s  vdd 0 o3p o3n ib_buf ck d2s
xdiv2 vdd 0 ck q div2
xgate vdd 0 vdd ck vdd clk_out cgate

* tile clock tree, estimate
cload clk_out 0 200f

.ic v(o1p)={vdd} v(o1n)={vdd-0.5}

* ------------------------------------------------------------------------------
* Run and measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(o3p) v(o3n) v(clk_out)
tran $&tmax $&tstop 0 $&tmax

let vd = v(o3p) - v(o3n)

* five periods from 25 ns and five from 35 ns. A failed measure keeps the
* value set before it, so a ring that has stopped reads -1 there.
let ta1 = -1
let ta6 = -1
let tb1 = -1
let tb6 = -1
let tc1 = -1
let tc6 = -1
meas tran ta1 when vd=0 rise=1 td=25n
meas tran ta6 when vd=0 rise=6 td=25n
meas tran tb1 when vd=0 rise=1 td=35n
meas tran tb6 when vd=0 rise=6 td=35n
meas tran tc1 when v(clk_out)=$&vhalf rise=1 td=35n
meas tran tc6 when v(clk_out)=$&vhalf rise=6 td=35n
meas tran swing pp vd from=35n to=$&tstop

* a stopped ring, a period still moving, a clock that does not follow or a
* step coarser than 50 a cycle leaves the figure unprinted and voids the run
let ok = (ta1 gt 0) and (ta6 gt ta1) and (tb1 gt 0) and (tb6 gt tb1) and (tc1 gt 0) and (tc6 gt tc1)
if ok
  let period = (tb6 - tb1) / 5
  let period_early = (ta6 - ta1) / 5
  let period_clock = (tc6 - tc1) / 5
  if swing lt 0.2
    echo "core: ring swing $&swing V"
    let ok = 0
  end
  if abs(period_early / period - 1) gt 0.005
    echo "core: period moved from $&period_early to $&period s"
    let ok = 0
  end
  if abs(period_clock / period - 1) gt 0.03
    echo "core: clk_out period $&period_clock s against the ring's $&period s"
    let ok = 0
  end
  if period lt 50 * tmax
    echo "core: period $&period s is under 50 time steps"
    let ok = 0
  end
else
  echo "core: the ring does not oscillate through the measured windows"
end
if ok
  let f_high_mhz = 1e-6 / period
  echo "f_high_mhz = $&f_high_mhz"
else
  let ring_failed = no_such_vector
end

* CPU time of this ngspice process (utime + stime of the parent of the shell)
shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('core_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
