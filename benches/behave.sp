Scivane behavioural loop, 1 ns reference phase step at N = 16
* ==============================================================================
* behave.sp -- behavioural closed loop after a reference phase step
* ==============================================================================

* ------------------------------------------------------------------------------
* Block parameters (to be fitted to the block benches at each corner)
* ------------------------------------------------------------------------------

.param f0     = 800Meg
.param kvco   = 480Meg
.param fpole  = 8Meg
.param icp    = 10u
.param r      = 24k
.param c1     = 40p
.param c2     = 1.5p
.param n      = 16
.param treset = 250p
.param tstep  = 1n

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param vmid   = 0.9
.param fref   = 50Meg
.param tlock  = 15n
.param tstop  = 4u
.param tmax   = 25p
.param pi     = 3.141592653589793
.param sharp  = 700
.param tedge  = 10p
.param tset   = 100p
.param tlatch = 5p
.param vlock  = {vmid + (n*fref - f0)/kvco}

.csparam tstop = {tstop}
.csparam tmax  = {tmax}

.func logic(x) {0.5*(1 + tanh((x - vdd/2)/(0.02*vdd)))}
.func unit(x)  {0.5*(1 + tanh((x - 0.5)/0.02))}

* ------------------------------------------------------------------------------
* Reference and divider
* ------------------------------------------------------------------------------

* The RC on each clock puts a capacitor on the edge itself for the step control
* to watch. Without it the settling read moved by 4 ns.

* Rising edges at tlock - tstep + k / fref, so fb lags by tstep from the first one.
Bref     refsrc 0 V = {vdd/2}*(1 + tanh({sharp}*sin(2*{pi}*{fref}*(time - {tlock} + {tstep}))))
Rref     refsrc ref 1k
Cref     ref 0 {tedge/1k}

* Oscillator phase in cycles is n fref (time - tlock) + v(deviation); the divider
* takes it over n. Only the departure from n fref is integrated, so the node stays
* near zero instead of reaching thousands of cycles, beyond its relative tolerance.
Bdiv     fbsrc 0 V = {vdd/2}*(1 + tanh({sharp}*sin(2*{pi}*({fref}*(time - {tlock}) + v(deviation)/{n}))))
Rfb      fbsrc fb 1k
Cfb      fb 0 {tedge/1k}

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* replica pole of Kvco(s)
Ebuffer  buffered 0 vctrl 0 1
Rpole    buffered vp 1k
Cpole    vp 0 {1/(2*pi*fpole*1k)}

* frequency less n fref, integrated with 1 nA a hertz into 1 nF
Bvco     0 deviation I = 1e-9*({f0} + {kvco}*(v(vp) - {vmid}) - {n}*{fref})
Cvco     deviation 0 1n

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

* Each latch is set by a tset pulse on its clock's rising edge and cleared by
* the AND of both outputs delayed by treset. States are 0 to 1 V. The buffers
* keep the 50 ohm lines off the clock nodes.
Erefcopy refcopy 0 ref 0 1
Tref     refcopy 0 refdelayed 0 z0=50 td={tset}
Rrefd    refdelayed 0 50
Efbcopy  fbcopy 0 fb 0 1
Tfb      fbcopy 0 fbdelayed 0 z0=50 td={tset}
Rfbd     fbdelayed 0 50

Band     anded 0 V = v(up)*v(dn)
Treset   anded 0 reset 0 z0=50 td={treset}
Rreset   reset 0 50

Bup      0 up I = {1p/tlatch}*(logic(v(ref))*(1 - logic(v(refdelayed)))*(1 - v(up)) - unit(v(reset))*v(up))
Cup      up 0 1p
Bdn      0 dn I = {1p/tlatch}*(logic(v(fb))*(1 - logic(v(fbdelayed)))*(1 - v(dn)) - unit(v(reset))*v(dn))
Cdn      dn 0 1p

* ------------------------------------------------------------------------------
* Charge pump and loop filter
* ------------------------------------------------------------------------------

Bpump    0 vctrl I = {icp}*(v(up) - v(dn))
R1       vctrl vzero {r}
C1       vzero 0 {c1}
C2       vctrl 0 {c2}

* ------------------------------------------------------------------------------
* Start in lock
* ------------------------------------------------------------------------------

.ic v(vctrl)={vlock} v(vzero)={vlock} v(vp)={vlock} v(deviation)=0 v(up)=0 v(dn)=0

* At the default reltol of 1e-3 the first edge error read 8 ps short.
.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax
wrdata behave.txt ref fb vctrl
quit 0
.endc

.end
