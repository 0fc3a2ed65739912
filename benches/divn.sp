divn testbench -- ratios M = 4 to 8 at 400 and 800 MHz, change of M, delay, power
* ==============================================================================
* divn.sp -- divide-by-M ratios, change of M, delay and power
* ==============================================================================

.options method=trap klu
.param tin=2.5n

* ------------------------------------------------------------------------------
* Test rig: pulse edges through two kit inverters into divn, 10 fF on fb
* ------------------------------------------------------------------------------
* The 10 fF on fb stands in for the PFD input and the logic's fb pin.
.subckt rig vdd vddd vss src m0 m1 m2 m3 ck fb
xd1 src vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xd2 mid vss vss vdd vdd ck  sky130_fd_sc_hd__inv_2
xdut vddd vss ck m0 m1 m2 m3 fb divn
cfb fb vss 10f
.ends

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vpow  vddp 0 {vdd}
vss   vss  0 0
vck   src  0 pulse(0 {vdd} 1n 60p 60p {tin/2-60p} {tin})

* static ratio words through 1 kohm
vhi   hi   0 {vdd}
vlo   lo   0 0
rhi   hi   one  1k
rlo   lo   zero 1k

* change of M from 8 to 4 at 101.3 ns, 100 ps edges through 1 kohm
vc3   c3s  0 pwl(0 {vdd} 101.3n {vdd} 101.4n 0)
vc2   c2s  0 pwl(0 0 101.3n 0 101.4n {vdd})
rc3   c3s  c3  1k
rc2   c2s  c2  1k

* ------------------------------------------------------------------------------
* Cases ck<M>, fb<M> for M = 4 to 8, and ck9, fb9 for the change of M
* ------------------------------------------------------------------------------
x4 vdd vdd  vss src zero zero one  zero ck4 fb4 rig
x5 vdd vdd  vss src one  zero one  zero ck5 fb5 rig
x6 vdd vdd  vss src zero one  one  zero ck6 fb6 rig
x7 vdd vdd  vss src one  one  one  zero ck7 fb7 rig
x8 vdd vddp vss src zero zero zero one  ck8 fb8 rig
x9 vdd vdd  vss src zero zero c2   c3   ck9 fb9 rig

.control
set num_threads=1
foreach run 1 2

  * second run at 800 MHz
  if $run eq 2
    alterparam tin=1.25n
    reset
  end
  save v(vdd) v(vddp) i(vpow) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9)
  save v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9)
  if $run eq 1
    tran 50p 220n 0 50p
  else
    tran 25p 120n 0 25p
  end

  let tin = 2.5n / $run
  let vhalf = mean(v(vdd)) / 2
  let tstart = 45n
  let npts = length(time)
  let tt = time[1,npts-1]
  let allok = 1

* ------------------------------------------------------------------------------
* Ratios: input edges counted between the first and last fb edge after tstart
* ------------------------------------------------------------------------------
  foreach m 4 5 6 7 8
    let dig = v(fb$m) gt vhalf
    let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
    let nedges = floor(mean(edges * (tt gt tstart)) * length(edges) + 0.5)

    * the last edge is left out, since it may straddle tstart in the count above
    let k = 1
    let tprev = -1
    let tfirst = -1
    let tlast = -1
    let nfb = 0
    let pmin = 1000
    let pmax = 0
    while k < nedges
      let tk = -1
      meas tran tk when v(fb$m)=$&vhalf rise=$&k from=$&tstart
      if tprev > 0
        let per = floor((tk - tprev) / tin + 0.5)
        if per < pmin
          let pmin = per
        end
        if per > pmax
          let pmax = per
        end
        let nfb = nfb + 1
        let tlast = tk
      else
        let tfirst = tk
      end
      let tprev = tk
      let k = k + 1
    end

    let ratio = -1
    if nfb ge 2
      let dig = v(ck$m) gt vhalf
      let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
      let inside = (tt gt tfirst) * (tt le tlast)
      let nck = floor(mean(edges * inside) * length(edges) + 0.5)
      let ratio = nck / nfb
    end
    let spread = pmax - pmin
    let allok = allok * (ratio eq $m) * (spread eq 0) * (nfb ge 3)
    if $run eq 1
      echo "divn_ratio_m$m = $&ratio"
      echo "divn_spread_m$m = $&spread"
    else
      echo "divn_ratio_0g8_m$m = $&ratio"
      echo "divn_spread_0g8_m$m = $&spread"
    end
    if $m eq 8
      let t8first = tfirst
      let t8last = tlast
    end
  end

  if $run eq 1
    echo "divn_ok_0g4 = $&allok"

* ------------------------------------------------------------------------------
* Change of M: eights, at most one other period, then only fours
* ------------------------------------------------------------------------------
    let dig = v(fb9) gt vhalf
    let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
    let nedges = floor(mean(edges * (tt gt tstart)) * length(edges) + 0.5)
    let k = 1
    let tprev = -1
    let n8 = 0
    let n4 = 0
    let nodd = 0
    let bad = 0
    let phase = 0
    while k < nedges
      let tk = -1
      meas tran tk when v(fb9)=$&vhalf rise=$&k from=$&tstart
      if tprev > 0
        let per = floor((tk - tprev) / tin + 0.5)
        echo "divn change of M: period $&k of $&per input cycles"
        if phase eq 0
          if per eq 8
            let n8 = n8 + 1
          else
            let phase = 1
            if per eq 4
              let n4 = n4 + 1
            else
              let nodd = nodd + 1
            end
          end
        else
          if per eq 4
            let n4 = n4 + 1
          else
            let bad = bad + 1
          end
        end
      end
      let tprev = tk
      let k = k + 1
    end
    let changeok = (n8 ge 2) * (n4 ge 6) * (nodd le 1) * (bad eq 0)
    echo "divn_change_ok = $&changeok"

* ------------------------------------------------------------------------------
* Delay from divn's ck edge to fb, and power, at 400 MHz with M = 8
* ------------------------------------------------------------------------------
    let delay = -1
    let power = -1
    if t8last > t8first
      let tfrom = t8last - 0.9 * tin
      let tck = -1
      meas tran tck when v(ck8)=$&vhalf rise=1 from=$&tfrom
      let delay = (t8last - tck) * 1e12
      let iavg = 0
      meas tran iavg avg i(vpow) from=$&t8first to=$&t8last
      let power = -iavg * mean(v(vddp)) * 1e6
    end
    echo "divn_fb_delay_ps = $&delay"
    echo "divn_power_uw = $&power"
  else
    echo "divn_ok_0g8 = $&allok"
  end
end

shell python3 -c "import os;r=lambda p:open('/proc/%s/stat'%p).read().split();s=r(os.getppid());s=s if 'ngspice' in s[1] else r(s[3]);print(chr(10)+'divn_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2) if 'ngspice' in s[1] else -1)"
.endc

.end
