cosim check: scivane_ctrl under d_cosim, preset lock held, then lost when fb stops
* ==============================================================================
* check.sp -- d_cosim wrapper of the logic in a small deck
* ==============================================================================

* `python3 -m scivane.cosim check` compiles scivane_cosim.vvp into the run
* folder with the preset N = 16, band 8, fine code 6, then runs this deck.
* d_cosim starts every output at 0 and sends the co-simulator's first values
* after its delay parameter (1 ns by default), so the codes read 0 until then.

.model ctrl  d_cosim simulation="ivlng" sim_args=["scivane_cosim.vvp"]
.model toDig adc_bridge in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p
.model toAna dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Reference, and fb in lock for 2 us
* ------------------------------------------------------------------------------

vref ref  0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst rstn 0 1.8
vfb  fb   0 pulse(0 1.8 10.2n 100p 100p 1n 20n 100)
vhi  hi   0 0
vlo  lo   0 0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

abridge [ref rstn fb hi lo] [dref drstn dfb dhi dlo] toDig
actrl   [dref drstn dfb dhi dlo]
+       [b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m3 m2 m1 m0 dhold dgate dlock] ctrl
aout    [b4 b3 b2 b1 b0 f5 f6 m3 m0 dhold dgate dlock]
+       [ab4 ab3 ab2 ab1 ab0 af5 af6 am3 am0 ahold agate alock] toAna

.control
set num_threads=1
tran 1n 3u
meas tran gate_zero   find v(agate) at=0.5n
meas tran gate_start  find v(agate) at=1.5n
meas tran band_start  find v(ab3) at=1.5n
meas tran hold_start  find v(ahold) at=1.5n
meas tran band_b4 find v(ab4) at=100n
meas tran band_b3 find v(ab3) at=100n
meas tran band_b0 find v(ab0) at=100n
meas tran fine_f5 find v(af5) at=100n
meas tran fine_f6 find v(af6) at=100n
meas tran m_m3    find v(am3) at=100n
meas tran m_m0    find v(am0) at=100n
meas tran hold_locked find v(ahold) at=1.9u
meas tran gate_locked find v(agate) at=1.9u
meas tran lock_locked find v(alock) at=1.9u
meas tran gate_lost   find v(agate) at=2.9u
meas tran lock_lost   find v(alock) at=2.9u
.endc
.end
