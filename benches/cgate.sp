cgate testbench -- duty, runts, latency and reset behind the clock buffer
* ==============================================================================
* cgate.sp -- output gate driven by d2s, enable at every phase
* ==============================================================================

.option num_threads=1
.options method=trap

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param freq   = 800e6
.param period = {1/freq}
.param ramp   = {period/4}
.param settle = 12n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd      vdd      0 {vdd}
vbuffer  vdd_buf  0 {vdd}
vgate    vdd_gate 0 {vdd}

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

ibias    pbias 0 dc 100u
xmirror  pbias  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource  ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ring emulation and clock buffer
* ------------------------------------------------------------------------------

vringp   ringp 0 pulse(1.25 1.8 0 {ramp} {ramp} {period/2-ramp} {period})
vringn   ringn 0 pulse(1.8 1.25 0 {ramp} {ramp} {period/2-ramp} {period})
rringp   ringp inp 1.5k
rringn   ringn inn 1.5k
cnodep   inp   0   100f
cnoden   inn   0   100f

xbuffer  vdd_buf 0 inp inn ib_buf ck d2s

* div2 clock input stand-in (div2 not yet designed)
cdiv2    ck 0 10f

* ------------------------------------------------------------------------------
* Enable and reset through kit inverters
* ------------------------------------------------------------------------------

* The enable edges are spaced 9.37 periods apart after the first long window,
* so they land at spread phases of ck. The source is the complement of en.
ven_drive en_drive 0 pwl(
+ 0 {vdd}
+ {settle+0.37*period} {vdd} {settle+0.37*period+50p} 0
+ {settle+44.61*period} 0 {settle+44.61*period+50p} {vdd}
+ {settle+50.13*period} {vdd} {settle+50.13*period+50p} 0
+ {settle+54.815*period} 0 {settle+54.815*period+50p} {vdd}
+ {settle+59.5*period} {vdd} {settle+59.5*period+50p} 0
+ {settle+64.185*period} 0 {settle+64.185*period+50p} {vdd}
+ {settle+68.87*period} {vdd} {settle+68.87*period+50p} 0
+ {settle+73.555*period} 0 {settle+73.555*period+50p} {vdd}
+ {settle+78.24*period} {vdd} {settle+78.24*period+50p} 0
+ {settle+82.925*period} 0 {settle+82.925*period+50p} {vdd}
+ {settle+87.61*period} {vdd} {settle+87.61*period+50p} 0
+ {settle+92.295*period} 0 {settle+92.295*period+50p} {vdd}
+ {settle+96.98*period} {vdd} {settle+96.98*period+50p} 0
+ {settle+101.665*period} 0 {settle+101.665*period+50p} {vdd}
+ {settle+106.35*period} {vdd} {settle+106.35*period+50p} 0
+ {settle+111.035*period} 0 {settle+111.035*period+50p} {vdd}
+ {settle+115.72*period} {vdd} {settle+115.72*period+50p} 0
+ {settle+120.405*period} 0 {settle+120.405*period+50p} {vdd}
+ )
xeninv   en_drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* reset pulse while the gate is open and the clock runs
vrst_drive rst_drive 0 pulse(0 {vdd} {settle+30.3*period} 50p 50p {8.3*period} 1)
xrstinv  rst_drive 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test and tile load
* ------------------------------------------------------------------------------

xgate    vdd_gate 0 rst_n ck en clk_out cgate
ctile    clk_out 0 200f

.control
set num_threads=1

foreach f 800e6 400e6
  alterparam freq = $f
  reset
  let per   = 1/$f
  let tstep = per/200
  let tstop = 12e-9 + 128*per
  tran $&tstep $&tstop 0 $&tstep

  let fnow  = $f
  let per   = 1/$f
  let tstep = per/200
  let s     = 12e-9
  let half  = v(vdd)[0]/2
  let low   = 0.1*v(vdd)[0]

* ------------------------------------------------------------------------------
* Duty over 20 periods of the first open window
* ------------------------------------------------------------------------------

  let t0    = s + 8*per
  let t1    = t0 + 20*per
  let k     = 1
  let hsum  = 0
  let count = 0
  while k le 20
    let tup   = -1
    let tdown = -1
    meas tran tup when v(clk_out)=$&half rise=$&k from=$&t0
    if tup gt 0
      meas tran tdown when v(clk_out)=$&half fall=1 from=$&tup
    end
    if (tup gt 0) & (tdown gt tup)
      let hsum  = hsum + tdown - tup
      let count = count + 1
    end
    let k = k + 1
  end
  if count eq 20
    let duty = 100*hsum/(20*per)
  else
    let duty = -1
  end

* ------------------------------------------------------------------------------
* Power while open
* ------------------------------------------------------------------------------

  meas tran igate avg i(vgate) from=$&t0 to=$&t1
  let power = -1e6*igate*v(vdd)[0]

* ------------------------------------------------------------------------------
* Low while in reset
* ------------------------------------------------------------------------------

* A pulse that started before reset may finish, so the check starts 1.5
* periods after rst_n falls.
  let r0 = s + 31.8*per
  let r1 = s + 38.6*per
  meas tran resetmax max v(clk_out) from=$&r0 to=$&r1
  let lowinreset = resetmax lt low

* ------------------------------------------------------------------------------
* Latency from every rising en
* ------------------------------------------------------------------------------

  let latmax = -1
  let latmin = 1e9
  let k = 1
  while k le 9
    let ten  = -1
    let tclk = -1
    meas tran ten when v(en)=$&half rise=$&k
    if ten gt 0
      meas tran tclk when v(clk_out)=$&half rise=1 from=$&ten
    end
    if (ten gt 0) & (tclk gt ten)
      let lat = (tclk - ten)/per
      if lat gt latmax
        let latmax = lat
      end
      if lat lt latmin
        let latmin = lat
      end
    else
      let latmax = 1e9
    end
    let k = k + 1
  end

* the figures above live in the transient plot, which linearize leaves
  set duty = "$&duty"
  set power = "$&power"
  set lowinreset = "$&lowinreset"
  set latmax = "$&latmax"
  set latmin = "$&latmin"

* ------------------------------------------------------------------------------
* Runts
* ------------------------------------------------------------------------------

* A runt is any rise of clk_out through 10% of vdd that does not start a
* pulse staying above half the supply for 40% of a period, so partial
* glitches count as well as short pulses.
  linearize v(clk_out) v(vdd)
  let per    = 1/$f
  let tstep  = per/200
  let s      = 12e-9
  let half   = v(vdd)[0]/2
  let low    = 0.1*v(vdd)[0]
  let n      = length(time)
  let inside = time[1,n-1] gt s/2
  let above  = v(clk_out) gt half
  let lifted = v(clk_out) gt low
  let m      = floor(0.4*per/tstep)
  let last   = n - m
  let wide   = above[0,last]
  let j      = 1
  while j lt m
    let e    = j + last
    let wide = wide & above[j,e]
    let j    = j + 1
  end
  let nw     = length(wide)
  let nwide  = mean(((wide[1,nw-1] - wide[0,nw-2]) gt 0) & inside[0,nw-2])*(nw-1)
  let nlift  = mean(((lifted[1,n-1] - lifted[0,n-2]) gt 0) & inside)*(n-1)
  let runts  = nlift - nwide

  let fnow = $f
  if fnow eq 800e6
    echo "cgate_duty_800_pct = $duty"
    echo "cgate_power_800_uw = $power"
    echo "cgate_runts_800 = $&runts"
    echo "cgate_pulses_800 = $&nwide"
    echo "cgate_low_in_reset_800 = $lowinreset"
    echo "cgate_latency_max_800_cycles = $latmax"
    echo "cgate_latency_min_800_cycles = $latmin"
    set runts800 = "$&runts"
    set low800 = "$lowinreset"
    set lat800 = "$latmax"
  else
    echo "cgate_duty_400_pct = $duty"
    echo "cgate_runts_400 = $&runts"
    echo "cgate_pulses_400 = $&nwide"
    echo "cgate_low_in_reset_400 = $lowinreset"
    echo "cgate_latency_max_400_cycles = $latmax"
    echo "cgate_latency_min_400_cycles = $latmin"
    let runts = runts + $runts800
    let both = $lowinreset & $low800
    let latency = $latmax
    let other = $lat800
    if other gt latency
      let latency = other
    end
    echo "cgate_runts = $&runts"
    echo "cgate_low_in_reset = $&both"
    echo "cgate_latency_cycles = $&latency"
  end
end

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

shell python3 -c "import os; r=lambda p: open('/proc/%d/stat' % p).read().split(); s=r(int(r(os.getppid())[3])); assert s[1] == '(ngspice)'; print('cgate_cpu_s', chr(61), '%.2f' % ((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
