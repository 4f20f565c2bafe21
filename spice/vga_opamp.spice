* -----------------------------------------------------------------------------
* vga_opamp.spice    folded-cascode op-amp with class-AB output
* -----------------------------------------------------------------------------

.subckt vga_opamp inp inn out ib vdd vss

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------

xnref   ib       ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ takes the 10 uA reference, long L for mirror accuracy
xnpb    pbias    ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA into the PMOS diode
xpref   pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 1/48 of xtail, same L

* sink reference
xpsr    nsink    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 10 uA
xnsr    nsink    nsink    sdeg     vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 1/30 of each sink
* Drawn as six series units of one length, because 252 um does not fit the
* cell's height. Six units of 40.9 um, heads included, stay within 0.1 % of it.
xrsr1   sdeg     sdeg_1   vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9                                        $ 15 kohm, 30 times the sink resistor
xrsr2   sdeg_1   sdeg_2   vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9
xrsr3   sdeg_2   sdeg_3   vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9
xrsr4   sdeg_3   sdeg_4   vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9
xrsr5   sdeg_4   sdeg_5   vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9
xrsr6   sdeg_5   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=40.9

* cascode gate
xpcn    ncas     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 10 uA
xncn    ncas     ncas     nres     vss  sky130_fd_pr__nfet_01v8_lvt  w=4.4  l=0.5  ad=1.276 as=1.276 pd=9.38  ps=9.38   $ same L as the cascodes, so Vgs tracks theirs
* Three series units of 37.18 um for the same reason, within 0.01 % of the
* 114 um bar.
xrcn1   nres     nres_1   vss           sky130_fd_pr__res_high_po    w=1.41 l=37.18                                       $ 27 kohm, folding nodes one sink drop plus about 0.13 V above vss
xrcn2   nres_1   nres_2   vss           sky130_fd_pr__res_high_po    w=1.41 l=37.18
xrcn3   nres_2   vss      vss           sky130_fd_pr__res_high_po    w=1.41 l=37.18

* class-AB references
xpnab   nab      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 5 uA
xnabr   nab      nab      nrep     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1/8 of xnab
xnorep  nrep     nrep     vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 1/20 of xnout, narrow-width Vt trimmed by simulation
xnpabs  pab      ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA
xpabr   pab      pab      prep     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58  ps=5.58   $ 1/8 of xpab
xporep  prep     prep     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 1/17 of xpout, same trim

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

xtail   tail     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=952  l=2    nf=28 ad=138.0 as=144.9 pd=973   ps=1020  $ 510 uA, long L so the common mode moves little tail current

* pair
* Bodies on vdd raise Vsg by about 0.1 V at 0.4 V common mode, which keeps
* the pair out of triode at ff and 85 C. opamp_range reads the drain nodes
* mirror and fold by name.
xinn    mirror   inn      tail     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1200 l=0.5  nf=24 ad=174   as=188.5 pd=1212  ps=1262  $ W*L 600 um2, near weak inversion for gm
xinp    fold     inp      tail     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1200 l=0.5  nf=24 ad=174   as=188.5 pd=1212  ps=1262

* folding sinks
* Each sink carries about 290 uA over 500 ohm, so most of its noise current
* is the resistor's and the folding node stays under the output NMOS gate.
xsnk1   mirror   nsink    sdeg1    vss  sky130_fd_pr__nfet_01v8_lvt  w=240  l=1    nf=12 ad=34.8  as=40.6  pd=245.8 ps=287.0  $ Vdsat near 0.1 V
xsnk2   fold     nsink    sdeg2    vss  sky130_fd_pr__nfet_01v8_lvt  w=240  l=1    nf=12 ad=34.8  as=40.6  pd=245.8 ps=287.0
xrs1    sdeg1    vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=8.4                                         $ 500 ohm
xrs2    sdeg2    vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=8.4

* NMOS cascodes
xcn1    left     ncas     mirror   vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5  nf=4  ad=5.8   as=7.25  pd=41.2  ps=51.5   $ about 33 uA
xcn2    ngate    ncas     fold     vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5  nf=4  ad=5.8   as=7.25  pd=41.2  ps=51.5

* PMOS mirror
* No cascode here, because pgate sits only one Vsg of xpout below vdd and
* the source and its resistor must fit in that at ff_hot.
xmt1    left     left     tdeg1    vdd  sky130_fd_pr__pfet_01v8_lvt  w=144  l=1.5  nf=8  ad=20.88 as=23.49 pd=147.8 ps=166.2  $ L 1.5 trades output resistance against the mirror pole
xmt2    pgate    left     tdeg2    vdd  sky130_fd_pr__pfet_01v8_lvt  w=144  l=1.5  nf=8  ad=20.88 as=23.49 pd=147.8 ps=166.2
xrt1    vdd      tdeg1    vss           sky130_fd_pr__res_high_po    w=5.73 l=16.8                                        $ 1 kohm, small enough for headroom at ff_hot
xrt2    vdd      tdeg2    vss           sky130_fd_pr__res_high_po    w=5.73 l=16.8

* -----------------------------------------------------------------------------
* Class-AB output stage
* -----------------------------------------------------------------------------
* The floating pair holds Vgs(xnout) + Vgs(xnab) and Vsg(xpout) + Vsg(xpab)
* at their replicas, which sets the quiescent current with no slow node.

xnab    pgate    nab      ngate    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ most of the 33 uA branch at idle
xpab    ngate    pab      pgate    vdd  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.5  nf=2  ad=2.9   as=5.8   pd=21.2  ps=42.3   $ about 7 uA at idle

xnout   out      ngate    vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=60   l=0.3  nf=10 ad=8.7   as=10.44 pd=61.74 ps=73.96  $ L 0.3 for output resistance
xpout   out      pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=0.5  nf=10 ad=14.5  as=17.4  pd=102.9 ps=123.5  $ W for drive at ss_hot, small enough that Vsg clears xmt2 at ff_hot

* compensation
* Each capacitor is two parallel halves of 26.1 um, because Magic's generator
* stops at 30 um a side. Together they stay within 0.1 % of one 37 um square.
xccn1   out      compn    sky130_fd_pr__cap_mim_m3_1                 w=26.1 l=26.1                                        $ 2.7 pF in all
xccn2   out      compn    sky130_fd_pr__cap_mim_m3_1                 w=26.1 l=26.1
xrzn    compn    ngate    vss           sky130_fd_pr__res_high_po    w=5.73 l=22.5                                        $ 1.5 kohm, zero below the crossover for phase lead
xccp1   out      compp    sky130_fd_pr__cap_mim_m3_1                 w=26.1 l=26.1                                        $ 2.7 pF in all
xccp2   out      compp    sky130_fd_pr__cap_mim_m3_1                 w=26.1 l=26.1
xrzp    compp    pgate    vss           sky130_fd_pr__res_high_po    w=5.73 l=22.5                                        $ 1.5 kohm

.ends vga_opamp
