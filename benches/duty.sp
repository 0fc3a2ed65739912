duty testbench -- clk_out duty behind the ring at 800 and 400 MHz
* ==============================================================================
* duty.sp -- output duty of d2s and cgate driven by the ring core
* ==============================================================================

.option num_threads=1
.options method=trap gminsteps=0 klu

* gminsteps=0 goes straight to source stepping. ck sits at mid-rail in the
* operating point, with div2 and cgate in between states, and gmin stepping
* took 1800 Newton iterations there against 770. KLU gave the same duty as
* Sparse (49.05 to 49.46% at tt, nominal sample) in 64.5 s of CPU against
* 81.1 s (single runs side by side, on the former single-run deck).

* ------------------------------------------------------------------------------
* Band and control voltage for each frequency
* ------------------------------------------------------------------------------

* The deck sees its corner only through the supply (1.71 V ss, 1.8 V tt,
* 1.89 V ff). The bands are those of the earlier schematic core with
* estimated wire loads (800 MHz: band 2 near vmid at ss, band 7 a little over
* vmid at tt, band 12 near vmid at ff; 400 MHz: band 16, 26 and 31), moved
* down by two bands at 800 MHz and one at 400 MHz for the extracted core,
* which runs about 9% slower in band 0 and less in the lowest bands. At ff,
* band 30 at 0.412 vdd ran at 343 MHz with the duty still moving (41.6 to
* 52.6% over three periods), so 400 MHz is taken at vmid there.
.param slow  = {vdd < 1.75}
.param fast  = {vdd > 1.85}
.param band_hi = {slow ? 0 : fast ? 10 : 5}
.param band_lo = {slow ? 15 : fast ? 30 : 25}
.param vc_hi   = {slow ? 0.5*vdd : fast ? 0.5*vdd : 0.93}
.param vc_lo   = {slow ? 0.5*vdd : fast ? 0.5*vdd : 0.9}

* 800 MHz in the first run, 400 MHz in the second, each from its operating
* point (alterparam and reset between them), so no band steps within a run
* and no plates switched off creep in a window; stops and windows below
.param band = {band_hi}
.param vc   = {vc_hi}
.param tmax = 30p
.csparam band_lo = {band_lo}
.csparam vc_lo   = {vc_lo}
.csparam tmax    = {tmax}

* ------------------------------------------------------------------------------
* Supplies: ring and bias, d2s, cgate
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vbuf  vdds  0 {vdd}
vgate vddg  0 {vdd}

* ------------------------------------------------------------------------------
* Oscillator as in the loop, fine array at mid code
* ------------------------------------------------------------------------------

xbias  vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias
xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore  vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ o1p o1n o2p o2n o3p o3n ringcore

* control voltage through 1 kohm
vctl  vctrl_src 0 {vc}
rctl  vctrl_src vctrl 1k

* band code bits
vc0 c0 0 {vdd*(floor(band/1)%2)}
vc1 c1 0 {vdd*(floor(band/2)%2)}
vc2 c2 0 {vdd*(floor(band/4)%2)}
vc3 c3 0 {vdd*(floor(band/8)%2)}
vc4 c4 0 {vdd*(floor(band/16)%2)}

* ------------------------------------------------------------------------------
* Buffer, gate and their loads as in the loop
* ------------------------------------------------------------------------------

xd2s  vdds 0 o3p o3n ib_buf ck d2s
xdiv2 vdd  0 ck q div2
xgate vddg 0 vdd ck vdd clk_out cgate

* divn's clock input and the tile's clock tree (estimates)
cdivn q       0 4f
ctile clk_out 0 200f

* wire loads of the analog top
cw_o3p o3p    0 3f
cw_o3n o3n    0 3f
cw_ck  ck     0 8f
cw_q   q      0 3f
cw_buf ib_buf 0 5f

* The operating point is the ring's balanced one, where the d2s pair outputs
* sit at the mean at which the running ring holds them, so its coupling
* capacitors start charged as in the running ring. A 40 fC pulse into o1p
* starts the ring. Against the former start from a kicked operating point
* (the pair switched to one side, the coupling settling over 10 ns), the duty
* at tt reads within 0.12% of its settled value in windows from 3 ns on at
* 800 MHz and from 5 ns on at 400 MHz (at 3 ns the first 400 MHz period read
* 48.95% against about 49.4%).
ikick 0 o1p pulse(0 200u 0 20p 20p 200p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk_out) v(o3p) v(o3n) i(vbuf) i(vgate)

* ------------------------------------------------------------------------------
* Two runs and their windows, for benches/duty_measure.py
* ------------------------------------------------------------------------------

* Each window holds three clk_out periods from its first rise after its start.
* Nominal sample, windows started from 4 ns (800 MHz) and 6 ns (400 MHz) to
* 14 and 20 ns in 20 and 30 ns runs (scratch runs): tt 49.03 to 49.27% and
* 49.37 to 49.43%; ss 50.05 to 50.5% and 50.07 to 50.3%; ff 48.32 to 48.71%
* and 49.01 to 49.26%; the windows used read within 0.12% of the later ones.
* The former single run with the band step read 49.05 to 49.46% at tt, 50.4
* to 50.85% at ss and 48.05 to 49.08% at ff, its 400 MHz window in the creep
* after the step. 42.8, 36.8 and 45.7 s of CPU against 50.0, 42.3 and 48.0 s
* (nominal runs, tt, ss, ff). The second run ends 4 periods of 320 MHz (the
* frequency check's lowest) after its window starts.
tran $&tmax 10n 0 $&tmax
wrdata duty_800.txt v(vdd) v(clk_out) v(o3p) v(o3n) i(vbuf) i(vgate)
alterparam band = $&band_lo
alterparam vc = $&vc_lo
reset
tran $&tmax 18.5n 0 $&tmax
wrdata duty_400.txt v(vdd) v(clk_out) v(o3p) v(o3n) i(vbuf) i(vgate)
echo "window 800e6 4e-9 3 duty_800.txt" > duty_windows.txt
echo "window 400e6 6e-9 3 duty_400.txt" >> duty_windows.txt

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('duty_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
