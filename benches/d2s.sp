d2s testbench -- duty, toggle limit, power and input capacitance
* ==============================================================================
* d2s.sp -- clock buffer driven like the ring's last stage
* ==============================================================================

.option num_threads=1
.options method=trap

.param freq   = 400e6
.param period = {1/freq}
.param ramp   = {period/4}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* separate rails so the buffer's own supply current is measured alone
vdd      vdd      0 {vdd}
vbuffer  vdd_buf  0 {vdd}
vgate    vdd_gate 0 {vdd}

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

* 100 uA into ib_buf from a PMOS mirror output, as the bias block delivers it
ibias    pbias 0 dc 100u
xmirror  pbias    pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource  ib_buf   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobeib ib_probe pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ring emulation
* ------------------------------------------------------------------------------

* anti-phase trapezoids between vdd - 0.55 V and vdd behind the ring node's
* source resistance and capacitance
vringp   ringp 0 pulse(1.25 1.8 0 {ramp} {ramp} {period/2-ramp} {period})
vringn   ringn 0 pulse(1.8 1.25 0 {ramp} {ramp} {period/2-ramp} {period})
rringp   ringp inp 1.5k
rringn   ringn inn 1.5k
cnodep   inp   0   100f
cnoden   inn   0   100f

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xbuffer  vdd_buf 0 inp inn ib_buf ck d2s

* div2 clock input stand-in (div2 not yet designed) and the output gate, open
cdiv2    ck      0 10f
xgate    vdd_gate 0 vdd ck vdd clk_out cgate
ctile    clk_out 0 200f

* ------------------------------------------------------------------------------
* Input capacitance probe
* ------------------------------------------------------------------------------

* a second copy held at the crossing point, where the pair's Miller load peaks
vprobep  probep 0 dc 1.525 ac 1
vproben  proben 0 dc 1.525
xprobe   vdd 0 probep proben ib_probe ck_probe d2s
cprobe   ck_probe 0 10f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Input capacitance at 800 MHz
* ------------------------------------------------------------------------------

ac lin 1 800e6 800e6
let cin_ff = 1e15*abs(imag(i(vprobep)))/(2*pi*800e6)
echo "d2s_cin_ff = $&cin_ff"

* ------------------------------------------------------------------------------
* Frequency sweep
* ------------------------------------------------------------------------------

* A frequency toggles when ck rises through 90% and falls through 10% of vdd
* once for every input period, over 20 periods after the coupling has settled.
* The toggle limit is the highest frequency up to which every one toggles,
* from 200 MHz, below the lowest band, upwards.
set toggle = 0
set sweeping = 1
foreach f 200 400 800 1600 2000 2400 3000
  let fnow = $f*1e6
  alterparam freq = $&fnow
  reset
  let per   = 1e-6/$f
  let tstep = per/200
  let tstop = 12e-9 + 24*per
  tran $&tstep $&tstop 0 $&tstep

  let fnow = $f*1e6
  let per  = 1e-6/$f
  let t0   = 12e-9
  let t1   = t0 + 20*per
  let half = v(vdd)[0]/2
  let high = 0.9*v(vdd)[0]
  let low  = 0.1*v(vdd)[0]

  let n       = length(time)
  let inside  = (time[1,n-1] ge t0) & (time[1,n-1] lt t1)
  let above   = v(ck) gt high
  let below   = v(ck) lt low
  let ahead   = v(inp) gt v(inn)
  let rises   = ((above[1,n-1] - above[0,n-2]) gt 0) & inside
  let falls   = ((below[1,n-1] - below[0,n-2]) gt 0) & inside
  let cycles  = ((ahead[1,n-1] - ahead[0,n-2]) gt 0) & inside
  let nrise   = mean(rises)*(n-1)
  let nfall   = mean(falls)*(n-1)
  let ncycle  = mean(cycles)*(n-1)
  let toggles = (ncycle ge 19) & (abs(nrise - ncycle) lt 0.5) & (abs(nfall - ncycle) lt 0.5)
  echo "d2s_toggles_mhz_$f = $&toggles"
  let sweeping = $sweeping
  if (toggles & sweeping)
    let ghz = fnow/1e9
    set toggle = "$&ghz"
  else
    set sweeping = 0
  end

  if fnow lt 1e9
    let k     = 1
    let hsum  = 0
    let count = 0
    while k le 20
      let tup   = -1
      let tdown = -1
      meas tran tup when v(ck)=$&half rise=$&k from=$&t0
      if tup gt 0
        meas tran tdown when v(ck)=$&half fall=1 from=$&tup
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
    if fnow eq 200e6
      echo "d2s_duty_200_pct = $&duty"
    end
    if fnow eq 400e6
      echo "d2s_duty_400_pct = $&duty"
    end
    if fnow eq 800e6
      echo "d2s_duty_800_pct = $&duty"
      meas tran ibuffer avg i(vbuffer) from=$&t0 to=$&t1
      let power = -1e6*ibuffer*v(vdd)[0]
      let biaspower = 1e6*100e-6*v(vdd)[0]
      echo "d2s_power_800_uw = $&power"
      echo "d2s_bias_power_uw = $&biaspower"
    end
  end
end
echo "d2s_toggle_ghz = $toggle"

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------

* read from the ngspice process itself, two levels above the shell
shell python3 -c "import os; r=lambda p: open('/proc/%d/stat' % p).read().split(); s=r(int(r(os.getppid())[3])); assert s[1] == '(ngspice)'; print('d2s_cpu_s', chr(61), '%.2f' % ((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc

.end
