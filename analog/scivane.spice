* ==============================================================================
* scivane.spice -- analog top: every block of the clock generator
* ==============================================================================

.subckt scivane vdd vss ref rst_n clk_out fb hi lo hold gate_en
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 m0 m1 m2 m3

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   vdd vss ib_cp ib_ring ib_swing ib_comp ib_buf vl vmid vh bias

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------
xpfd    vdd vss ref fb up up_b dn dn_b pfd
xcp     vdd vss up up_b dn dn_b hold ib_cp vmid vctrl vzero cp
xlpf    vctrl vzero vss lpf
xwcomp  vdd vss ref vctrl vl vh ib_comp hi lo wcomp

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
xrbias  vdd vss vctrl vmid ib_ring ib_swing vbf vbn vbp ringbias
xcore   vdd vss vbf vbn vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 hold
+       o1p o1n o2p o2n o3p o3n ringcore

* ------------------------------------------------------------------------------
* Buffer, gate and dividers
* ------------------------------------------------------------------------------
xd2s    vdd vss o3p o3n ib_buf ck d2s
xgate   vdd vss rst_n ck gate_en clk_out cgate
xdiv2   vdd vss ck q div2
xdivn   vdd vss q m0 m1 m2 m3 fb divn

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* Block-to-block routes of 20 to 100 um at about 0.1 fF/um; the ring
* nodes and the clock are kept short beside their blocks.
cw_ibcp    ib_cp    vss 5f
cw_ibring  ib_ring  vss 5f
cw_ibswing ib_swing vss 5f
cw_ibcomp  ib_comp  vss 5f
cw_ibbuf   ib_buf   vss 5f
cw_vl      vl       vss 5f
cw_vmid    vmid     vss 10f
cw_vh      vh       vss 5f
cw_up      up       vss 2f
cw_upb     up_b     vss 2f
cw_dn      dn       vss 2f
cw_dnb     dn_b     vss 2f
cw_vctrl   vctrl    vss 10f
cw_vzero   vzero    vss 5f
cw_vbf     vbf      vss 10f
cw_vbn     vbn      vss 10f
cw_vbp     vbp      vss 10f
cw_o3p     o3p      vss 3f
cw_o3n     o3n      vss 3f
cw_ck      ck       vss 8f
cw_q       q        vss 3f
cw_fb      fb       vss 5f
cw_ref     ref      vss 5f
.ends scivane
