divn testbench -- ratios M = 4 to 8, start states, change of M, toggle limit, delay, power
* ==============================================================================
* divn.sp -- exact division by M from any start state, up to the toggle limit
* ==============================================================================

.options method=trap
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

* change of M from 8 to 4 after 36 input cycles, 100 ps edges through 1 kohm
vc3   c3s  0 pwl(0 {vdd} {1n+36.3*tin} {vdd} {1n+36.3*tin+0.1n} 0)
vc2   c2s  0 pwl(0 0 {1n+36.3*tin} 0 {1n+36.3*tin+0.1n} {vdd})
rc3   c3s  c3  1k
rc2   c2s  c2  1k

* ------------------------------------------------------------------------------
* Cases: ck<M>, fb<M> for M = 4 to 8 from the operating point; ck9, fb9 for
* the change of M; ck10 to ck12 from the unused states 0, 15 and 9
* ------------------------------------------------------------------------------
x4  vdd vdd  vss src zero zero one  zero ck4  fb4  rig
x5  vdd vdd  vss src one  zero one  zero ck5  fb5  rig
x6  vdd vdd  vss src zero one  one  zero ck6  fb6  rig
x7  vdd vdd  vss src one  one  one  zero ck7  fb7  rig
x8  vdd vddp vss src zero zero zero one  ck8  fb8  rig
x9  vdd vdd  vss src zero zero c2   c3   ck9  fb9  rig
x10 vdd vdd  vss src zero zero zero one  ck10 fb10 rig
x11 vdd vdd  vss src zero zero one  zero ck11 fb11 rig
x12 vdd vdd  vss src zero one  one  zero ck12 fb12 rig

* The input is low at the start, so each state flip-flop's output node holds
* its initial value until the first rising edge.
.ic v(x10.xdut.s3)=0     v(x10.xdut.s2)=0     v(x10.xdut.s1)=0     v(x10.xdut.s0)=0
+   v(x10.xdut.tc)=0     v(x10.xdut.fbq)=0
.ic v(x11.xdut.s3)={vdd} v(x11.xdut.s2)={vdd} v(x11.xdut.s1)={vdd} v(x11.xdut.s0)={vdd}
+   v(x11.xdut.tc)=0     v(x11.xdut.fbq)=0
.ic v(x12.xdut.s3)={vdd} v(x12.xdut.s2)=0     v(x12.xdut.s1)=0     v(x12.xdut.s0)={vdd}
+   v(x12.xdut.tc)={vdd} v(x12.xdut.fbq)={vdd}

.control
set num_threads=1
set toggle = 0
set chain = 1

* ------------------------------------------------------------------------------
* One run a divn input frequency, up to the first that does not divide
* exactly: 62 input cycles at 400 MHz for the change of M, 58 above
* ------------------------------------------------------------------------------
foreach fghz 0.4 0.8 1.2 1.6 2.0 2.4 2.8
 if $chain
  let tin = 1e-9 / $fghz
  set tinv = "$&tin"
  alterparam tin = $tinv
  reset
  save v(vdd) v(vddp) i(vpow)
  save v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12)
  save v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10) v(fb11) v(fb12)
  let tstop = 1e-9 + 58 * tin
  if $fghz eq 0.4
    let tstop = 1e-9 + 62 * tin
  end
  let tmax = tin / 20
  tran $&tmax $&tstop 0 $&tmax

  let vhalf = mean(v(vdd)) / 2
  let npts = length(time)
  let tt = time[1,npts-1]
  let allok = 1

* ------------------------------------------------------------------------------
* Ratios after 18 input cycles (a start in state 0 needs 16): input edges
* counted between the first and last fb edge, every period equal
* ------------------------------------------------------------------------------
  let tstart = 1e-9 + 18 * tin
  foreach case 4 5 6 7 8 10 11 12
    let expect = $case
    if $case eq 10
      let expect = 8
    end
    if $case eq 11
      let expect = 4
    end
    if $case eq 12
      let expect = 6
    end
    let dig = v(fb$case) gt vhalf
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
      meas tran tk when v(fb$case)=$&vhalf rise=$&k from=$&tstart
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
      let dig = v(ck$case) gt vhalf
      let edges = (dig[1,npts-1] - dig[0,npts-2]) gt 0.5
      let inside = (tt gt tfirst) * (tt le tlast)
      let nck = floor(mean(edges * inside) * length(edges) + 0.5)
      let ratio = nck / nfb
    end
    let spread = pmax - pmin
    let ok = (ratio eq expect) * (spread eq 0) * (nfb ge 2)
    let allok = allok * ok
    echo "divn case $case at $fghz GHz: ratio $&ratio, period spread $&spread, fb periods $&nfb"
    if $fghz eq 0.4
      if $case le 8
        echo "divn_ratio_m$case = $&ratio"
      end
      if $case eq 8
        let t8first = tfirst
        let t8last = tlast
      end
    end
  end

  let chained = $chain * allok
  set chain = "$&chained"
  if chained
    set toggle = $fghz
  end
  echo "divn_exact_$fghz = $&allok"

  if $fghz eq 0.4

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
    let changeok = (n8 ge 1) * (n4 ge 3) * (nodd le 1) * (bad eq 0)
    echo "divn change of M: $&n8 periods of 8, $&nodd other, $&n4 of 4, $&bad wrong"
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
  end
 end
end

echo "divn_toggle_ghz = $toggle"

shell python3 -c "import os;r=lambda p:open('/proc/%s/stat'%p).read().split();s=r(os.getppid());s=s if 'ngspice' in s[1] else r(s[3]);print(chr(10)+'divn_cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),2) if 'ngspice' in s[1] else -1)"
.endc

.end
