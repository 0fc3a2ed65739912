Scivane behavioural loop, linear phase-domain transfer
* ==============================================================================
* behave_ac.sp -- closed-loop phase transfer of the linear loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Loop values
* ------------------------------------------------------------------------------

.param icp    = 10u
.param r      = 24k
.param c1     = 40p
.param c2     = 1.5p
.param kvco   = 480Meg
.param n      = 16
.param fref   = 50Meg
.param fpole  = 8Meg
.param fpole2 = 20Meg
.param spread = 0.15
.param pi     = 3.141592653589793

* ------------------------------------------------------------------------------
* Phase-domain loop (node voltages are phases in radians)
* ------------------------------------------------------------------------------

* With fbin grounded, fbout over ref is the open-loop gain G.
.subckt phaseloop ref fbin fbout params: gain=480Meg pole=8Meg

* phase detector with half-period sampling delay
Eerror   error   0 ref fbin 1
Tsample  error   0 sampled 0 z0=50 td={0.5/fref}
Rsample  sampled 0 50

* charge pump
Gpump    0 vctrl sampled 0 {icp/(2*pi)}

* loop filter
R1       vctrl vzero {r}
C1       vzero 0     {c1}
C2       vctrl 0     {c2}

* The leaks give the operating point a DC path, with poles far below the sweep.
Rleak    vctrl 0     1e15

* replica pole of Kvco(s)
Ebuffer  buffered 0 vctrl 0 1
Rpole    buffered vp 1k
Cpole    vp 0 {1/(2*pi*pole*1k)}

* oscillator as an integrator
Gvco     0 phase vp 0 {2*pi*gain}
Cvco     phase 0 1
Rvco     phase 0 1e15

* divider
Ediv     fbout 0 phase 0 {1/n}
.ends

* ------------------------------------------------------------------------------
* Cases: Kvco nominal, -15%, +15% with each replica pole
* ------------------------------------------------------------------------------

Vref ref 0 dc 0 ac 1

Xclosed1 ref fb1 fb1 phaseloop gain={kvco}            pole={fpole}
Xclosed2 ref fb2 fb2 phaseloop gain={kvco*(1-spread)} pole={fpole}
Xclosed3 ref fb3 fb3 phaseloop gain={kvco*(1+spread)} pole={fpole}
Xclosed4 ref fb4 fb4 phaseloop gain={kvco}            pole={fpole2}
Xclosed5 ref fb5 fb5 phaseloop gain={kvco*(1-spread)} pole={fpole2}
Xclosed6 ref fb6 fb6 phaseloop gain={kvco*(1+spread)} pole={fpole2}

Xopen1   ref 0 ol1 phaseloop gain={kvco}            pole={fpole}
Xopen2   ref 0 ol2 phaseloop gain={kvco*(1-spread)} pole={fpole}
Xopen3   ref 0 ol3 phaseloop gain={kvco*(1+spread)} pole={fpole}
Xopen4   ref 0 ol4 phaseloop gain={kvco}            pole={fpole2}
Xopen5   ref 0 ol5 phaseloop gain={kvco*(1-spread)} pole={fpole2}
Xopen6   ref 0 ol6 phaseloop gain={kvco*(1+spread)} pole={fpole2}

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
set units=degrees
ac dec 500 10k 200Meg

* fb over ref is H / N, so its level is relative to the DC gain N.
let failed = 0
let bw_min = 1e30
let bw_max = 0
let peak_max = -1e30
let pm_min = 1e30
let index = 1
repeat 6
  let bw = -1
  let peak = -1e30
  let fc = -1
  let phase = 1e30
  meas ac bw when vdb(fb$&index)=-3 fall=1
  meas ac peak max vdb(fb$&index)
  meas ac fc when vdb(ol$&index)=0 fall=1
  meas ac phase find vp(ol$&index) at=$&fc
  if bw < 0
    let failed = 1
  end
  if fc < 0
    let failed = 1
  end
  if phase > 360
    let failed = 1
  end
  let pm = 180 + phase
  echo case $&index: bw $&bw Hz, peaking $&peak dB, crossover $&fc Hz, margin $&pm deg
  if index = 1
    let bw_nominal = bw
    let peak_nominal = peak
    let pm_nominal = pm
  end
  if bw < bw_min
    let bw_min = bw
  end
  if bw > bw_max
    let bw_max = bw
  end
  if peak > peak_max
    let peak_max = peak
  end
  if pm < pm_min
    let pm_min = pm
  end
  let index = index + 1
end

if failed > 0
  echo behave_ac: a measurement failed
  quit 1
end

let bw_mhz = bw_nominal / 1e6
let bw_min_mhz = bw_min / 1e6
let bw_max_mhz = bw_max / 1e6
echo behave_bw_mhz = $&bw_mhz
echo behave_bw_min_mhz = $&bw_min_mhz
echo behave_bw_max_mhz = $&bw_max_mhz
echo behave_peaking_db = $&peak_nominal
echo behave_peaking_max_db = $&peak_max
echo behave_pm_deg = $&pm_nominal
echo behave_pm_min_deg = $&pm_min
quit 0
.endc

.end
