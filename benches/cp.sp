cp bench: pump currents, match, charge per cycle, leakage, hold, filter values
* ==============================================================================
* cp.sp -- charge pump and loop filter figures
* ==============================================================================

.param vlow  = {vdd*0.65/1.8}
.param vcen  = {vdd*0.90/1.8}
.param vhigh = {vdd*1.15/1.8}

* ------------------------------------------------------------------------------
* Supply, window voltages and static logic levels
* ------------------------------------------------------------------------------
* vmid comes through 10 kohm, the source impedance of the bias block.
vvdd    vdd    0      {vdd}
vvmid   vmsrc  0      {vcen}
vvl     vlsrc  0      {vlow}
vvh     vhsrc  0      {vhigh}

xhi     0    0 0 vdd vdd hi  sky130_fd_sc_hd__inv_1
xlo     vdd  0 0 vdd vdd lo  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Static pumps on a swept vctrl: up on, down on, both off
* ------------------------------------------------------------------------------
vsw     sw     0      {vcen}

xcpu    vdd 0 hi lo lo hi lo ibu vmu cu vzu  cp
xlpfu   cu vzu 0  lpf
vmu     cu     sw     0
iibu    vdd    ibu    10u
rvmu    vmsrc  vmu    10k

xcpd    vdd 0 lo hi hi lo lo ibd vmd cd vzd  cp
xlpfd   cd vzd 0  lpf
vmd     sw     cd     0
iibd    vdd    ibd    10u
rvmd    vmsrc  vmd    10k

xcpo    vdd 0 lo hi lo hi lo ibo vmo co vzo  cp
xlpfo   co vzo 0  lpf
vmo     co     sw     0
iibo    vdd    ibo    10u
rvmo    vmsrc  vmo    10k

* ------------------------------------------------------------------------------
* Detector-driven pumps at zero offset, vctrl held at vl, vmid and vh
* ------------------------------------------------------------------------------
* Six clock cycles only, so the long hold run is not stepped through edges.
vclk    cs     0      pulse(0 {vdd} 2n 100p 100p 9.9n 20n 6)

xir1    cs   0 0 vdd vdd ri1  sky130_fd_sc_hd__inv_1
xir2    ri1  0 0 vdd vdd ref  sky130_fd_sc_hd__inv_1
xif1    cs   0 0 vdd vdd fi1  sky130_fd_sc_hd__inv_1
xif2    fi1  0 0 vdd vdd fb   sky130_fd_sc_hd__inv_1

xpfdl   vdd 0 ref fb upl upbl dnl dnbl  pfd
xcpl    vdd 0 upl upbl dnl dnbl lo ibl vml cl vzl  cp
xlpfl   cl vzl 0  lpf
vml     cl     vlsrc  0
iibl    vdd    ibl    10u
rvml    vmsrc  vml    10k

xpfdm   vdd 0 ref fb upm upbm dnm dnbm  pfd
xcpm    vddm 0 upm upbm dnm dnbm lo ibm vmm cm vzm  cp
xlpfm   cm vzm 0  lpf
vmm     cm     vmsrc  0
vpm     vdd    vddm   0
iibm    vdd    ibm    10u
rvmm    vmsrc  vmm    10k

xpfdh   vdd 0 ref fb uph upbh dnh dnbh  pfd
xcph    vdd 0 uph upbh dnh dnbh lo ibh vmh ch vzh  cp
xlpfh   ch vzh 0  lpf
vmh     ch     vhsrc  0
iibh    vdd    ibh    10u
rvmh    vmsrc  vmh    10k

* ------------------------------------------------------------------------------
* Hold: both pumps off, filters starting at vl and at vh, hold rising at 100 ns
* ------------------------------------------------------------------------------
vhold   hs     0      pulse({vdd} 0 100n 100p 100p 10u 20u)
xih     hs   0 0 vdd vdd hold  sky130_fd_sc_hd__inv_1

xcpk    vdd 0 lo hi lo hi hold ibk vmk ck vzk  cp
xlpfk   ck vzk 0  lpf
iibk    vdd    ibk    10u
rvmk    vmsrc  vmk    10k

xcpj    vdd 0 lo hi lo hi hold ibj vmj cj vzj  cp
xlpfj   cj vzj 0  lpf
iibj    vdd    ibj    10u
rvmj    vmsrc  vmj    10k
.ic v(ck)={vlow} v(vzk)={vlow} v(cj)={vhigh} v(vzj)={vhigh}

* ------------------------------------------------------------------------------
* Filter impedance
* ------------------------------------------------------------------------------
* 1 Gohm gives the capacitors a DC path and is below 1e-5 of the admittance at
* the fit frequencies.
xlpfz   zn vzz 0  lpf
iz      0      zn     dc 0 ac 1
rz      zn     0      1g

.options method=trap

.control
set num_threads=1
let vd = 1.8
let nvl = 0
let nvm = 0
let nvh = 0

* ------------------------------------------------------------------------------
* Static currents against vctrl
* ------------------------------------------------------------------------------
dc vsw 0.40 1.50 0.01
let vd = v(vdd)[0]
let nvl = vd*0.65/1.8
let nvm = vd*0.90/1.8
let nvh = vd*1.15/1.8
let iup = i(vmu)*1e6
let idn = i(vmd)*1e6
let ilk = i(vmo)*1e9
let dmyu = (v(xcpu.dmy) - v(sw))*1e3
let dmyd = (v(xcpd.dmy) - v(sw))*1e3
let dmyo = (v(xcpo.dmy) - v(sw))*1e3
let mis = 100*abs(iup - idn)/(0.5*(iup + idn))
meas dc iupm find iup at=$&nvm
meas dc idnm find idn at=$&nvm
meas dc iupl find iup at=$&nvl
meas dc idnl find idn at=$&nvl
meas dc iuph find iup at=$&nvh
meas dc idnh find idn at=$&nvh
meas dc iup45 find iup at=0.45
meas dc idn45 find idn at=0.45
meas dc iup135 find iup at=1.35
meas dc idn135 find idn at=1.35
* The source sees vdd - vctrl, so 1.8 V less 0.36 V stands in for 1.35 V at
* 1.71 V on the up side (the sink does not see vdd).
let vhr = vd - 0.36
meas dc iuphr find iup at=$&vhr
meas dc mmax max mis from=$&nvl to=$&nvh
meas dc dul find dmyu at=$&nvl
meas dc duh find dmyu at=$&nvh
meas dc ddl find dmyd at=$&nvl
meas dc ddh find dmyd at=$&nvh
meas dc dol find dmyo at=$&nvl
meas dc doh find dmyo at=$&nvh
meas dc leakm find ilk at=$&nvm
meas dc leakl find ilk at=$&nvl
meas dc leakh find ilk at=$&nvh
let leak = abs(leakm)
echo "cp_iup_ua_vmid = $&iupm"
echo "cp_idn_ua_vmid = $&idnm"
echo "cp_iup_ua_vl = $&iupl"
echo "cp_idn_ua_vl = $&idnl"
echo "cp_iup_ua_vh = $&iuph"
echo "cp_idn_ua_vh = $&idnh"
echo "cp_match_pct_max = $&mmax"
echo "cp_iup_ua_045 = $&iup45"
echo "cp_idn_ua_045 = $&idn45"
echo "cp_iup_ua_135 = $&iup135"
echo "cp_iup_ua_headroom_171 = $&iuphr"
echo "cp_idn_ua_135 = $&idn135"
echo "cp_dummy_mv_up_vl = $&dul"
echo "cp_dummy_mv_up_vh = $&duh"
echo "cp_dummy_mv_dn_vl = $&ddl"
echo "cp_dummy_mv_dn_vh = $&ddh"
echo "cp_dummy_mv_off_vl = $&dol"
echo "cp_dummy_mv_off_vh = $&doh"
echo "cp_leak_na = $&leak"
echo "cp_leak_na_signed_vl = $&leakl"
echo "cp_leak_na_signed_vmid = $&leakm"
echo "cp_leak_na_signed_vh = $&leakh"

* ------------------------------------------------------------------------------
* Filter values from the impedance
* ------------------------------------------------------------------------------
* C2 from the admittance at 1 GHz, where the R-C1 branch is 24 kohm. R and C1
* from what is left at 100 kHz once C2 is taken out.
ac lin 1 1e9 1e9
let c2fit = imag(1/v(zn))/(2*pi*1e9)
let c2pf = c2fit*1e12
set c2val = "$&c2fit"
echo "lpf_c2_pf = $&c2pf"
ac lin 1 1e5 1e5
let zb = 1/(1/v(zn) - j(2*pi*1e5*$c2val))
let rk = real(zb)/1e3
let c1pf = -1e12/(2*pi*1e5*imag(zb))
echo "lpf_r_kohm = $&rk"
echo "lpf_c1_pf = $&c1pf"

* ------------------------------------------------------------------------------
* Charge per cycle and pump power, fourth cycle
* ------------------------------------------------------------------------------
tran 5p 84n 0 5p
meas tran qm integ i(vmm) from=62n to=82n
meas tran ql integ i(vml) from=62n to=82n
meas tran qh integ i(vmh) from=62n to=82n
meas tran ipm avg i(vpm) from=62n to=82n
let qmfc = qm*1e15
let qlfc = ql*1e15
let qhfc = qh*1e15
let pwr = ipm*vd*1e6
echo "cp_qnet_fc = $&qmfc"
echo "cp_qnet_fc_vl = $&qlfc"
echo "cp_qnet_fc_vh = $&qhfc"
echo "cp_power_uw = $&pwr"

* ------------------------------------------------------------------------------
* Hold settling
* ------------------------------------------------------------------------------
* The later of the two filters' last exit from 10 mV about vmid, on either node.
tran 2n 2u 0 2n
let hmid = 0.5*vd
meas tran thold when v(hold)=$&hmid rise=1
let dk1 = abs(v(ck) - nvm)
let dk2 = abs(v(vzk) - nvm)
let dj1 = abs(v(cj) - nvm)
let dj2 = abs(v(vzj) - nvm)
let dk = 0.5*(dk1 + dk2 + abs(dk1 - dk2))
let dj = 0.5*(dj1 + dj2 + abs(dj1 - dj2))
let dall = 0.5*(dk + dj + abs(dk - dj))
meas tran tset when dall=0.01 fall=last
meas tran hend find dall at=1.9u
let settle = (tset - thold)*1e6
let offset = hend*1e3
echo "cp_hold_settle_us = $&settle"
echo "cp_hold_offset_mv = $&offset"

* ------------------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------------------
* ngspice 45 prints this figure as its total elapsed time of the one-thread run.
rusage totalcputime > cp_cpu.txt
shell echo
shell grep -o [0-9][0-9.]* cp_cpu.txt | xargs printf cp_cpu_s%1.0s=%1.0s%s x x
shell echo
.endc

.end
