finecap -- fine unit capacitance, off share and slew
* ==============================================================================
* finecap.sp -- fine unit capacitance, off share and slew
* ==============================================================================
.option num_threads=1
.options method=trap

* The unit and its driver are pieces of the drawn ring core, so this bench
* simulates their schematics.
.include analog/capunit.spice
.include analog/finearray.spice

.param fm   = 1e9
.param amp  = 0.02
.param vcm  = 1.5

vdd  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Code edges through kit inverters
* ------------------------------------------------------------------------------
vstep  step   0  pulse(0 {vdd} 0.2u 1n 1n 20u 40u)
xstepb  step   0  0  vdd  vdd  stepb  sky130_fd_sc_hd__inv_1
xfup    stepb  0  0  vdd  vdd  fup    sky130_fd_sc_hd__inv_1
xfdn    fup    0  0  vdd  vdd  fdn    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Fine units under test, wired as in finearray
* ------------------------------------------------------------------------------
* One unit steps from 0 to 1 and the other from 1 to 0, both from the
* operating point, so each edge starts from a settled gate. The first pair
* has the hold bypass off (slow drive), the second has it on.
xfastb   vdd  0    fastb_off  finefast
xfastbh  vdd  vdd  fastb_on   finefast

xdrvup  vdd  0  fup  gup  gbup  0    fastb_off  finedriver
xunitup vdd  0  pup  ncm  gup  gbup  capunit
xdrvdn  vdd  0  fdn  gdn  gbdn  0    fastb_off  finedriver
xunitdn vdd  0  pdn  ncm  gdn  gbdn  capunit

xdrvuph  vdd  0  fup  guph  gbuph  vdd  fastb_on  finedriver
xunituph vdd  0  puph ncm   guph  gbuph capunit
xdrvdnh  vdd  0  fdn  gdnh  gbdnh  vdd  fastb_on  finedriver
xunitdnh vdd  0  pdnh ncm   gdnh  gbdnh capunit

* the array's own bypass enable inverter
.subckt finefast vdd fast fastb
xfna  fastb  fast  0    0    sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.122  as=0.122  pd=1.42  ps=1.42
xfpa  fastb  fast  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.244  as=0.244  pd=2.26  ps=2.26
.ends finefast

* ------------------------------------------------------------------------------
* Ring-like nodes and the measuring sine
* ------------------------------------------------------------------------------
* Each measured node sits at vcm with a small sine through a 0 V sense source.
* The current times cos(wt), low-passed, is C A w / 2.
vcmn  ncm  0  {vcm}

.subckt probe node c fm=1e9 amp=0.02 vcm=1.5
vsin  sx  0     dc {vcm} ac 1 sin({vcm} {amp} {fm})
vsen  sx  node  0
bmix  mx  0  v = i(vsen)*cos(2*pi*fm*time)
rlp1  mx  l1  1k
clp1  l1  0   5p
rlp2  l1  l2  1k
clp2  l2  0   5p
bcap  c   0  v = 2*v(l2)/(amp*2*pi*fm)*1e15
.ends probe

xprobeup  pup  cup  probe  fm={fm}  amp={amp}  vcm={vcm}
xprobedn  pdn  cdn  probe  fm={fm}  amp={amp}  vcm={vcm}
xprobeuph puph cuph probe  fm={fm}  amp={amp}  vcm={vcm}
xprobednh pdnh cdnh probe  fm={fm}  amp={amp}  vcm={vcm}

* known 30 fF load, the probe's own check
cref      pref  0     30f
xproberef pref  cref  probe  fm={fm}  amp={amp}  vcm={vcm}

.control
save cup cdn cuph cdnh cref fup fdn gup gdn guph gdnh v.xprobeup.vsen#branch v.xprobedn.vsen#branch v.xproberef.vsen#branch

* settled unit, off (up unit) and on (down unit), from the admittance at fm
op
ac lin 1 1e9 1e9
let con  = imag(i(v.xprobedn.vsen))/(2*pi*1e9)*1e15
let coff = imag(i(v.xprobeup.vsen))/(2*pi*1e9)*1e15
let q = coff/con
let cu_on = con
let cu_off = coff
let dc_ref = cu_on - cu_off
set dcref = "$&dc_ref"
let ac_ref = imag(i(v.xproberef.vsen))/(2*pi*1e9)*1e15
echo "finecap_probe_ac_ref_ff = $&ac_ref"
if abs(ac_ref - 30) > 0.6
  let probe_failed = probe_check_failed_vector
end
echo "finecap_cu_on_ff = $&cu_on"
echo "finecap_cu_off_ff = $&cu_off"
echo "finecap_q = $&q"

* quality factor at 1.3 GHz
ac lin 1 1.3e9 1.3e9
let yon  = i(v.xprobedn.vsen)
let yoff = i(v.xprobeup.vsen)
let quality_on  = imag(yon)/real(yon)
let quality_off = imag(yoff)/real(yoff)
echo "finecap_quality_on_1g3 = $&quality_on"
echo "finecap_quality_off_1g3 = $&quality_off"

tran 0.1n 6u 0 40p

* the 30 fF reference must read within 2%, or the run stops
meas tran tran_ref  avg cref  from=5u  to=6u
echo "finecap_probe_tran_ref_ff = $&tran_ref"
if abs(tran_ref - 30) > 0.6
  let probe_failed = probe_check_failed_vector
end

* levels before the edge and after settling, against the static values
meas tran up0  avg cup  from=0.1u  to=0.2u
meas tran up1  avg cup  from=5.5u  to=6u
meas tran dn0  avg cdn  from=0.1u  to=0.2u
meas tran dn1  avg cdn  from=5.5u  to=6u
let step_up = up1 - up0
let step_dn = dn0 - dn1
echo "finecap_tran_off_ff = $&up0"
echo "finecap_tran_on_ff = $&dn0"
echo "finecap_step_up_ff = $&step_up"
echo "finecap_step_down_ff = $&step_dn"

* 10 and 90% of the change, from the code edge at half supply
let up10 = up0 + 0.1*$dcref
let up90 = up0 + 0.9*$dcref
let dn10 = dn0 - 0.1*$dcref
let dn90 = dn0 - 0.9*$dcref
meas tran tedge_up  when v(fup)=0.9       rise=1
meas tran tedge_dn  when v(fdn)=0.9       fall=1
meas tran tup10     when v(cup)=$&up10    rise=1
meas tran tup90     when v(cup)=$&up90    rise=1
meas tran tdn10     when v(cdn)=$&dn10    fall=1
meas tran tdn90     when v(cdn)=$&dn90    fall=1
let rise_us     = (tup90 - tup10)*1e6
let fall_us     = (tdn90 - tdn10)*1e6
let delay_up_us = (tup90 - tedge_up)*1e6
let delay_dn_us = (tdn90 - tedge_dn)*1e6
let delay_us    = delay_up_us
if delay_dn_us > delay_up_us
  let delay_us = delay_dn_us
end
meas tran kick_up  find v(gup) at=0.3u
meas tran kick_dn  find v(gdn) at=0.3u
echo "finecap_gate_after_kick_up_v = $&kick_up"
echo "finecap_gate_after_kick_down_v = $&kick_dn"
echo "finecap_rise_10_90_us = $&rise_us"
echo "finecap_fall_10_90_us = $&fall_us"
echo "finecap_delay_up_us = $&delay_up_us"
echo "finecap_delay_down_us = $&delay_dn_us"
echo "finecap_delay_settle_us = $&delay_us"

* the same edges with the hold bypass on
meas tran tuph90    when v(cuph)=$&up90   rise=1
meas tran tdnh90    when v(cdnh)=$&dn90   fall=1
let fast_up_us = (tuph90 - tedge_up)*1e6
let fast_dn_us = (tdnh90 - tedge_dn)*1e6
let fast_us    = fast_up_us
if fast_dn_us > fast_up_us
  let fast_us = fast_dn_us
end
echo "finecap_fast_up_us = $&fast_up_us"
echo "finecap_fast_down_us = $&fast_dn_us"
echo "finecap_fast_settle_us = $&fast_us"

* user and system clock ticks of this ngspice process, 100 a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu = ($ticks[1] + $ticks[2])/100
echo "finecap_cpu_s = $&cpu"
.endc
.end
