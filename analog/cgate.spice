* ==============================================================================
* cgate.spice -- synchronised glitch-free output clock gate
* ==============================================================================

.subckt cgate vdd vss rst_n ck en clk_out

* ------------------------------------------------------------------------------
* Local inverted clock
* ------------------------------------------------------------------------------

xckbn  ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xckbp  ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ------------------------------------------------------------------------------
* Synchroniser, first TSPC flip-flop
* ------------------------------------------------------------------------------

* Both flip-flops capture on the falling edge of ck (rising ckb), so the
* synchronised enable settles while the latch below is transparent and never
* races its closing edge.
xsa1p  sa1   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa2p  sxa   ckb   sa1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa1n  sxa   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsa3p  sya   ckb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa2n  sya   sxa   sa2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa3n  sa2   ckb   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset holds the inverted output high and opens its pull-down stack
xsa4p  sqba  sya   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsarp  sqba  rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa4n  sqba  ckb   sa3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa5n  sa3   sya   sa4  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsarn  sa4   rst_n vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xsaqn  sqa   sqba  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsaqp  sqa   sqba  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Synchroniser, second TSPC flip-flop
* ------------------------------------------------------------------------------

xsb1p  sb1   sqa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb2p  sxb   ckb   sb1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb1n  sxb   sqa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsb3p  syb   ckb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb2n  syb   sxb   sb2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb3n  sb2   ckb   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xsb4p  sqbb  syb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbrp  sqbb  rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb4n  sqbb  ckb   sb3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb5n  sb3   syb   sb4  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbrn  sb4   rst_n vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xsbqn  sqb   sqbb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbqp  sqb   sqbb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Latch, transparent while ck is low
* ------------------------------------------------------------------------------

xlitn  hold  ckb   sqb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlitp  hold  ck    sqb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlinvn holdb hold  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlinvp holdb hold  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* weak keeper, closed while ck is high
xlkn   keep  holdb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlkp   keep  holdb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlktn  hold  ck    keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlktp  hold  ckb   keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xlon   gated holdb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlop   gated holdb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Gate and output driver
* ------------------------------------------------------------------------------

* ck on the upper NMOS, next to the output, for the faster edge
xnandn1 nand  ck    nmid vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnandn2 nmid  gated vss  vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnandp1 nand  ck    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnandp2 nand  gated vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* taper into the 200 fF tile load, output PMOS widened to centre the duty
xdrv1n  drive1 nand   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv1p  drive1 nand   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdrv2n  drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58 ps=7.16
xdrv2p  drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58 ps=13.16
xdrv3n  clk_out drive2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=12.9 ps=19.35
xdrv3p  clk_out drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.61 as=3.19 pd=25.2 ps=30.8

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

cwckb    ckb     vss 3f
cwsxa    sxa     vss 0.5f
cwsya    sya     vss 0.5f
cwsqba   sqba    vss 0.5f
cwsqa    sqa     vss 1f
cwsxb    sxb     vss 0.5f
cwsyb    syb     vss 0.5f
cwsqbb   sqbb    vss 0.5f
cwsqb    sqb     vss 1f
cwhold   hold    vss 0.5f
cwholdb  holdb   vss 0.5f
cwkeep   keep    vss 0.5f
cwgated  gated   vss 1f
cwnand   nand    vss 1f
cwdrive1 drive1  vss 2f
cwdrive2 drive2  vss 3f
cwout    clk_out vss 5f

.ends
