duty testbench -- clk_out duty behind the ring at 800 and 400 MHz
* ==============================================================================
* duty.sp -- output duty of d2s and cgate driven by the ring core
* ==============================================================================

.option num_threads=1
.options method=trap gminsteps=0 klu

* gminsteps=0 goes straight to source stepping. ck sits at mid-rail in the
* operating point, with div2 and cgate in between states, and gmin stepping
* took 1800 Newton iterations there against 770. KLU gives the same duty as
* Sparse (49.05 to 49.46% at tt, nominal sample) in 64.5 s of CPU against
* 81.1 s (single runs side by side).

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

* 800 MHz until the switch, then 400 MHz
.param tswitch = 15n
.param tstop   = 39n
.param tmax    = 30p
.csparam tswitch = {tswitch}
.csparam tstop   = {tstop}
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

* control voltage through 1 kohm, stepped with the band
vctl  vctrl_src 0 pwl(0 {vc_hi} {tswitch} {vc_hi} {tswitch+0.1n} {vc_lo})
rctl  vctrl_src vctrl 1k

* band code bits, 100 ps edges at the switch
.param hi0 = {floor(band_hi/1)%2}  lo0 = {floor(band_lo/1)%2}
.param hi1 = {floor(band_hi/2)%2}  lo1 = {floor(band_lo/2)%2}
.param hi2 = {floor(band_hi/4)%2}  lo2 = {floor(band_lo/4)%2}
.param hi3 = {floor(band_hi/8)%2}  lo3 = {floor(band_lo/8)%2}
.param hi4 = {floor(band_hi/16)%2} lo4 = {floor(band_lo/16)%2}
vc0 c0 0 pwl(0 {vdd*hi0} {tswitch} {vdd*hi0} {tswitch+0.1n} {vdd*lo0})
vc1 c1 0 pwl(0 {vdd*hi1} {tswitch} {vdd*hi1} {tswitch+0.1n} {vdd*lo1})
vc2 c2 0 pwl(0 {vdd*hi2} {tswitch} {vdd*hi2} {tswitch+0.1n} {vdd*lo2})
vc3 c3 0 pwl(0 {vdd*hi3} {tswitch} {vdd*hi3} {tswitch+0.1n} {vdd*lo3})
vc4 c4 0 pwl(0 {vdd*hi4} {tswitch} {vdd*hi4} {tswitch+0.1n} {vdd*lo4})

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

.ic v(o1p)={vdd} v(o1n)={vdd-0.5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk_out) v(o3p) v(o3n) i(vbuf) i(vgate)
tran $&tmax $&tstop 0 $&tmax

* ------------------------------------------------------------------------------
* Waveforms and windows for benches/duty_measure.py
* ------------------------------------------------------------------------------

* The coupling into d2s settles within 0.3% in about 10 ns from start-up.
* With the coarse drivers sized for the drawn lines, the ring is at its new
* period about 11 ns after the band step (then creeping by 2.6% over 14 ns at
* tt as the plates switched off rise), so the 400 MHz window starts 12 ns
* after the switch. Against a start 20 ns after it, the nominal sample reads
* 49.05 to 49.46% at tt (49.05 to 49.48) on this deck, and 50.4 to 50.85% at
* ss (50.5 to 50.85) and 48.05 to 49.08% at ff (the same) on a 36 ns deck with
* the same window start; 62 s of CPU against 79 s at tt (single runs).
wrdata duty.txt v(vdd) v(clk_out) v(o3p) v(o3n) i(vbuf) i(vgate)
let t0 = tswitch + 12e-9
echo "window 800e6 10e-9 3" > duty_windows.txt
echo "window 400e6 $&t0 3" >> duty_windows.txt

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('duty_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
