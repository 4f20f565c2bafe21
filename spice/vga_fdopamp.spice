* -----------------------------------------------------------------------------
* vga_fdopamp.spice    fully differential two-stage Miller op-amp
* -----------------------------------------------------------------------------

.subckt vga_fdopamp inp inn outp outn cmc pbias ib vdd vss

* cmc, the CMFB loads' gate, comes from vga_cmfb, and pbias feeds its
* error amplifier's tail. The CM loop leaves the cell there, so that a
* probe copy can break it between the two drawn cells.

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------

xnref   ib       ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ takes the 10 uA reference
xnpb    pbias    ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA into the PMOS diode
xpref   pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ unit of every PMOS source

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

xtail   tail     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=500  l=2    nf=20 ad=72.5  as=79.75 pd=522   ps=574    $ 500 uA, 50 units, the pair's gm for noise

* pair
* Bodies on the tail take the body effect out of Vsg. With them on vdd the
* tail fell into triode at ss_cold and the fixed loads outran the pair.
xinp    n1n      inp      tail     tail sky130_fd_pr__pfet_01v8_lvt  w=600  l=1    nf=12 ad=87    as=101.5 pd=612   ps=714    $ W*L 600 um2 for offset, L 1 for the first stage's gain
xinn    n1p      inn      tail     tail sky130_fd_pr__pfet_01v8_lvt  w=600  l=1    nf=12 ad=87    as=101.5 pd=612   ps=714

* first-stage loads
* The loads take their gates from the mean of n1n and n1p, so the first
* stage holds its own common mode one Vgs above vss with 1/gm behind it.
* The CMFB then reaches the outputs through a flat gain rather than through
* the Miller integrator, which left the first cut's CM loop with two
* integrators. The loads share L with the output devices, so n1 sets the
* output current by ratio at every corner.
xld1    n1n      ncm      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=48   l=1    nf=4  ad=6.96  as=10.44 pd=49.16 ps=73.74  $ about 90 % of the pair's current
xld2    n1p      ncm      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=48   l=1    nf=4  ad=6.96  as=10.44 pd=49.16 ps=73.74
xrm1    n1n      nm1      vss           sky130_fd_pr__res_high_po    w=1.41 l=102.5                                      $ 2 x 24 kohm a side, 15 times the stage's own load
xrm2    nm1      ncm      vss           sky130_fd_pr__res_high_po    w=1.41 l=102.5
xrm3    n1p      nm3      vss           sky130_fd_pr__res_high_po    w=1.41 l=102.5
xrm4    nm3      ncm      vss           sky130_fd_pr__res_high_po    w=1.41 l=102.5

* CMFB part of the loads
xlc1    n1n      cmc      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=1    nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16  $ about 28 uA, strong inversion so its gm moves little over the corners
xlc2    n1p      cmc      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=1    nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* -----------------------------------------------------------------------------
* Output stages
* -----------------------------------------------------------------------------

xnop    outp     n1n      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=57   l=1    nf=6  ad=8.265 as=11.02 pd=58.74 ps=78.32  $ 1.19 times xld, xpop's current less the 50 uA load
xnon    outn     n1p      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=57   l=1    nf=6  ad=8.265 as=11.02 pd=58.74 ps=78.32
xpop    outp     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=300  l=2    nf=12 ad=43.5  as=50.75 pd=306   ps=357    $ 300 uA, 0.32 V peak into R, the load and the sense
xpon    outn     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=300  l=2    nf=12 ad=43.5  as=50.75 pd=306   ps=357

* Miller compensation
xccp    outp     czp      sky130_fd_pr__cap_mim_m3_1                 w=30   l=30                                         $ 1.8 pF, GBW near 160 MHz at ss_cold
xrzp    czp      n1n      vss           sky130_fd_pr__res_high_po    w=5.73 l=15                                         $ 1 kohm, zero past the output pole
xccn    outn     czn      sky130_fd_pr__cap_mim_m3_1                 w=30   l=30
xrzn    czn      n1p      vss           sky130_fd_pr__res_high_po    w=5.73 l=15

.ends vga_fdopamp
