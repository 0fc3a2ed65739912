div2 testbench -- toggle range from 0.8 to 3.6 GHz and power at 800 MHz
* ==============================================================================
* div2.sp -- divide-by-two toggle range and power
* ==============================================================================

.options method=trap klu
.param fck=0.8
.param invert=0

* ------------------------------------------------------------------------------
* Clock: 60 ps edges through two kit inverters, first edge at 1 ns
* ------------------------------------------------------------------------------
vsup vdd  0 {vdd}
vpow vddp 0 {vdd}
vss  vss  0 0
vck  src  0 pulse({invert*vdd} {(1-invert)*vdd} 1n 60p 60p {0.5n/fck-60p} {1n/fck})
xd1  src vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xd2  mid vss vss vdd vdd ck  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* div2 on its own supply, loaded by divn at M = 8 with 10 fF on fb
* ------------------------------------------------------------------------------
xdut vddp vss ck q div2
xload vdd vss q vss vss vss vdd fb divn
cfb fb vss 10f

.control
set num_threads=1
set toggle = 0
set chain = 1
set ok16 = 0
set okinv = 0
set okslow = 0
set power = -1

* ------------------------------------------------------------------------------
* One run a case: 0.8, 1.6, 2.0, 2.4, 2.8, 3.2, 3.6 GHz, 1.6 GHz starting
* high, and 250 MHz, below the lowest band, for the dynamic nodes
* ------------------------------------------------------------------------------
foreach n 1 2 3 4 5 6 7 8 9
  set fghz = 0.8
  set inv = 0
  if $n eq 2
    set fghz = 1.6
  end
  if $n eq 3
    set fghz = 2.0
  end
  if $n eq 4
    set fghz = 2.4
  end
  if $n eq 5
    set fghz = 2.8
  end
  if $n eq 6
    set fghz = 3.2
  end
  if $n eq 7
    set fghz = 3.6
  end
  if $n eq 8
    set fghz = 1.6
    set inv = 1
  end
  if $n eq 9
    set fghz = 0.25
  end
  alterparam fck=$fghz
  alterparam invert=$inv
  reset

  * 24 cycles after tstart, 50 steps a cycle
  let tin = 1n / $fghz
  let tstart = 3n
  let tstop = tstart + 24 * tin
  let tmax = tin / 50
  save v(vdd) v(vddp) i(vpow) v(ck) v(q)
  tran $&tmax $&tstop 0 $&tmax

  let vhalf = mean(v(vdd)) / 2
  let npts = length(time)
  let tt = time[1,npts-1]
  let dig = v(q) gt vhalf
  let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
  let nedges = floor(mean(edges * (tt gt tstart)) * length(edges) + 0.5)

  * every q period is two ck periods; the last edge is left out, since it may
  * straddle tstart in the count above
  let k = 1
  let tprev = -1
  let tfirst = -1
  let tlast = -1
  let nq = 0
  let bad = 0
  while k < nedges
    let tk = -1
    meas tran tk when v(q)=$&vhalf rise=$&k from=$&tstart
    if tprev > 0
      let per = floor((tk - tprev) / tin + 0.5)
      if per ne 2
        let bad = bad + 1
      end
      let nq = nq + 1
      let tlast = tk
    else
      let tfirst = tk
    end
    let tprev = tk
    let k = k + 1
  end

  * ck edges counted between the first and last q edge, and q's swing there
  let nck = 0
  let qlow = 1e3
  let qhigh = -1e3
  if nq > 0
    let dig = v(ck) gt vhalf
    let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
    let inside = (tt gt tfirst) * (tt le tlast)
    let nck = floor(mean(edges * inside) * length(edges) + 0.5)
    meas tran qlow min v(q) from=$&tfirst to=$&tlast
    meas tran qhigh max v(q) from=$&tfirst to=$&tlast
  end
  let swing = (qlow lt 0.2 * vhalf) * (qhigh gt 1.8 * vhalf)
  let pass = (nq ge 8) * (bad eq 0) * (nck eq 2 * nq) * swing
  let ckstart = v(ck)[0]
  echo "div2 case $n at $fghz GHz, ck at start $&ckstart V: q periods $&nq, wrong $&bad, ck edges $&nck, q low $&qlow high $&qhigh, pass $&pass"

  if $n le 7
    let chained = $chain * pass
    set chain = "$&chained"
    if chained
      set toggle = $fghz
    end
  end
  if $n eq 2
    set ok16 = "$&pass"
  end
  if $n eq 8
    set okinv = "$&pass"
  end
  if $n eq 9
    set okslow = "$&pass"
  end

  * power over whole q periods at 800 MHz
  if $n eq 1
    if tlast > tfirst
      let iavg = 0
      meas tran iavg avg i(vpow) from=$&tfirst to=$&tlast
      let pw = -iavg * mean(v(vddp)) * 1e6
      set power = "$&pw"
    end
  end
end

echo "div2_toggle_ghz = $toggle"
echo "div2_ok_1g6 = $ok16"
echo "div2_ok_start_high = $okinv"
echo "div2_ok_0g25 = $okslow"
echo "div2_power_800_uw = $power"

shell python3 -c "import os;r=lambda p:open('/proc/%s/stat'%p).read().split();s=r(os.getppid());s=s if 'ngspice' in s[1] else r(s[3]);print(chr(10)+'div2_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2) if 'ngspice' in s[1] else -1)"
.endc

.end
