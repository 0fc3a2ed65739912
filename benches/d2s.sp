d2s testbench -- duty behind the ring, toggle limit, power and input capacitance
* ==============================================================================
* d2s.sp -- clock buffer on the ring core, and a copy swept past the ring
* ==============================================================================

.option num_threads=1
.options method=trap

* ------------------------------------------------------------------------------
* Bands and control voltages, the same as in the duty testbench
* ------------------------------------------------------------------------------

.param slow  = {vdd < 1.75}
.param fast  = {vdd > 1.85}
.param band_hi = {slow ? 7 : fast ? 18 : 12}
.param band_lo = {slow ? 20 : fast ? 31 : 28}
.param vc_hi   = {slow ? 0.5*vdd : fast ? 0.5*vdd : 0.93}
.param vc_lo   = {slow ? 0.5*vdd : fast ? 0.65/1.8*vdd : 0.9}
.param tswitch = 15n
.param tstop   = 48n
.csparam tswitch = {tswitch}
.csparam tstop   = {tstop}

* ------------------------------------------------------------------------------
* Supplies: ring and bias, d2s on the ring, the swept copy
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vbuf   vdds  0 {vdd}
vsweep vddw  0 {vdd}

* ------------------------------------------------------------------------------
* Oscillator as in the loop, fine array at mid code
* ------------------------------------------------------------------------------

xbias  vdd 0 ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias
xrbias vdd 0 vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore  vdd 0 vbf vbn vbp c0 c1 c2 c3 c4 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ o1p o1n o2p o2n o3p o3n ringcore

vctl  vctrl_src 0 pwl(0 {vc_hi} {tswitch} {vc_hi} {tswitch+0.1n} {vc_lo})
rctl  vctrl_src vctrl 1k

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
* d2s on o3p, o3n, loaded by div2 and an open cgate as in the loop
* ------------------------------------------------------------------------------

xd2s  vdds 0 o3p o3n ib_buf ck d2s
xdiv2 vdd  0 ck q div2
xgate vdd  0 vdd ck vdd clk_out cgate
cdivn q       0 4f
ctile clk_out 0 200f
cw_o3p o3p    0 3f
cw_o3n o3n    0 3f
cw_ck  ck     0 8f
cw_q   q      0 3f
cw_buf ib_buf 0 5f

* ------------------------------------------------------------------------------
* Swept copy: sines of the ring's swing at its fastest band, past its range
* ------------------------------------------------------------------------------

* Each input swings as o3p does in band 0 at vmid in a run of the ring core
* at that corner with the bottom-plate parasitic at 0.05 of the unit (0.16 V
* at tt, 0.09 V at ss, 0.18 V at ff), centred 0.2 V below vdd, behind
* 500 ohm. The phase ramps at 1.2 GHz for 8 ns, then for 4 ns at each step
* from 1.6 to 3.4 GHz, so the frequency steps without a phase jump.
.param swing = {slow ? 0.09 : fast ? 0.18 : 0.16}
.param twopi = 6.283185307179586
.param p0  = {twopi*1.2e9*8e-9}
.param p1  = {p0 + twopi*1.6e9*4e-9}
.param p2  = {p1 + twopi*1.8e9*4e-9}
.param p3  = {p2 + twopi*2.0e9*4e-9}
.param p4  = {p3 + twopi*2.2e9*4e-9}
.param p5  = {p4 + twopi*2.4e9*4e-9}
.param p6  = {p5 + twopi*2.6e9*4e-9}
.param p7  = {p6 + twopi*2.8e9*4e-9}
.param p8  = {p7 + twopi*3.0e9*4e-9}
.param p9  = {p8 + twopi*3.2e9*4e-9}
.param p10 = {p9 + twopi*3.4e9*4e-9}
vphase phase 0 pwl(0 0 8n {p0} 12n {p1} 16n {p2} 20n {p3} 24n {p4} 28n {p5} 32n {p6} 36n {p7} 40n {p8} 44n {p9} 48n {p10})
bsp  sp 0 v = {vdd-0.2} + {swing/2}*sin(v(phase))
bsn  sn 0 v = {vdd-0.2} - {swing/2}*sin(v(phase))
rsp  sp winp 500
rsn  sn winn 500
cwp  winp 0 60f
cwn  winn 0 60f

* ib_buf of the copy from a PMOS mirror, 100 uA as the bias block gives it
iwb   wbias 0 dc 100u
xwm   wbias wbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xws   wib   wbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwp   pib   wbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xsweep vddw 0 winp winn wib wck d2s
xwdiv2 vdd  0 wck wq div2
xwgate vdd  0 vdd wck vdd wout cgate
cwq    wq   0 4f
cwout  wout 0 200f
cwck   wck  0 8f

* ------------------------------------------------------------------------------
* Input capacitance probe: a third copy held at the crossing point
* ------------------------------------------------------------------------------

vprobep probep 0 dc {vdd-0.2} ac 1
vproben proben 0 dc {vdd-0.2}
xprobe  vdd 0 probep proben pib pck d2s
cprobe  pck 0 25f

.ic v(o1p)={vdd} v(o1n)={vdd-0.5}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Input capacitance at 800 MHz
* ------------------------------------------------------------------------------

ac lin 1 800e6 800e6
let cin_ff = 1e15*abs(imag(i(vprobep)))/(2*pi*800e6)
echo "d2s_cin_ff = $&cin_ff"

save v(vdd) v(ck) v(wck) v(winp) v(winn) v(o3p) i(vbuf)
tran 10p $&tstop 0 10p

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low  = 0.1*v(vdd)[0]

* ------------------------------------------------------------------------------
* Duty of ck behind the ring, ring swing, power at 800 MHz
* ------------------------------------------------------------------------------

let dmin = 1e3
let dmax = -1e3
foreach seg 1 2
  if $seg eq 1
    let t0 = 10e-9
  else
    let t0 = tswitch + 5e-9
  end
  let k = 1
  let first = -1
  let last = -1
  while k le 3
    let tup = -1
    let tdown = -1
    let tnext = -1
    meas tran tup when v(ck)=$&half rise=$&k from=$&t0
    meas tran tdown when v(ck)=$&half fall=1 from=$&tup
    meas tran tnext when v(ck)=$&half rise=1 from=$&tdown
    if (tup gt 0) & (tdown gt tup) & (tnext gt tdown)
      let d = 100*(tdown - tup)/(tnext - tup)
    else
      let d = -1
    end
    if d lt dmin
      let dmin = d
    end
    if d gt dmax
      let dmax = d
    end
    if k eq 1
      let first = tup
    end
    let last = tnext
    let k = k + 1
  end
  meas tran ringmax max v(o3p) from=$&first to=$&last
  meas tran ringmin min v(o3p) from=$&first to=$&last
  let ring_swing = ringmax - ringmin
  let f = 3/(last - first)/1e6
  if $seg eq 1
    let f_hi = f
    let swing_hi = ring_swing
    meas tran ibuf avg i(vbuf) from=$&first to=$&last
    let power = -1e6*ibuf*v(vdd)[0]
  else
    let f_lo = f
    let swing_lo = ring_swing
  end
end
echo "d2s_duty_min_pct = $&dmin"
echo "d2s_duty_max_pct = $&dmax"
echo "d2s_f_high_mhz = $&f_hi"
echo "d2s_f_low_mhz = $&f_lo"
echo "d2s_ring_swing_high_v = $&swing_hi"
echo "d2s_ring_swing_low_v = $&swing_lo"
echo "d2s_power_800_uw = $&power"
let biaspower = 1e6*100e-6*v(vdd)[0]
echo "d2s_bias_power_uw = $&biaspower"

* ------------------------------------------------------------------------------
* Toggle limit of the swept copy
* ------------------------------------------------------------------------------

* From the first to the last input crossing in the last 3.2 ns of a step, wck
* must rise through 90% and fall through 10% of vdd once for every input
* period. The limit is the highest frequency up to which every step toggles.
set toggle = 0
set sweeping = 1
let n      = length(time)
let above  = v(wck) gt high
let below  = v(wck) lt low
let rises  = (above[1,n-1] - above[0,n-2]) gt 0
let falls  = (below[1,n-1] - below[0,n-2]) gt 0
let inner  = time[1,n-1]
foreach step 1 2 3 4 5 6 7 8 9 10
  let ghz = 1.4 + 0.2*$step
  let t0  = 8e-9 + 4e-9*$step - 3.2e-9
  let nc  = floor(3.0*ghz)
  let ca  = -1
  let cb  = -1
  meas tran ca when v(winp)=v(winn) rise=1 from=$&t0
  meas tran cb when v(winp)=v(winn) rise=$&nc from=$&t0
  let inside  = (inner ge ca) & (inner lt cb)
  let nrise   = mean(rises & inside)*(n-1)
  let nfall   = mean(falls & inside)*(n-1)
  let periods = nc - 1
  let toggles = (cb gt ca) & (abs(nrise - periods) lt 0.5) & (abs(nfall - periods) lt 0.5)
  echo "d2s step $step at $&ghz GHz: $&periods input periods, $&nrise rises, $&nfall falls"
  let sweeping = $sweeping
  if (toggles & sweeping)
    set toggle = "$&ghz"
  else
    set sweeping = 0
  end
end
echo "d2s_toggle_ghz = $toggle"

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

shell python3 -c "import os;s=open('/proc/'+str(os.getppid())+'/stat').read().split();s=s if 'ngspice' in s[1] else open('/proc/'+s[3]+'/stat').read().split();print('d2s_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2))"
.endc

.end
