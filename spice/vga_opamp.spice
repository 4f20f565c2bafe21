* -----------------------------------------------------------------------------
* vga_opamp.spice    two-stage Miller op-amp with class-AB output
* -----------------------------------------------------------------------------

.subckt vga_opamp inp inn out ib vdd vss

* -----------------------------------------------------------------------------
* Bias from ib
* -----------------------------------------------------------------------------
* ib sits one Vgs above vss, near 0.65 V, far below vdd - 0.3 V.

xnref   ib       ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ takes the 10 uA reference, long L for mirror accuracy
xnpb    pbias    ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA into the tail diode, half of xnref to save current
xnpo    pout     ib       vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA into the output replica
xpref   pbias    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=9.5  l=1    ad=2.755 as=2.755 pd=19.58 ps=19.58  $ 1/110 of xtail, same L

* tail gate filter
* The tail multiplies the noise of the bias chain by 110, and the pair rejects
* only part of it because the degenerated mirror lets its node move. The RC puts
* the chain 24 dB down at 1 MHz.
xrfilt  pbias    ptail    vss           sky130_fd_pr__res_high_po    w=0.35 l=322                                         $ 300 kohm
xcfilt  vdd      ptail    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=60   l=10   nf=6  ad=8.7  as=11.6  pd=61.74 ps=82.32 $ 5 pF gate cap, with the tail gate a 60 kHz corner

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

xtail   tail     ptail    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1040 l=1    nf=26 ad=150.8 as=162.4 pd=1048  ps=1128  $ 550 uA, Vdsat 0.11 V for 0.8 V common mode at ss_cold

* pair
* Bodies on vdd raise Vsg by about 0.1 V at 0.4 V common mode, which keeps
* the pair out of triode at ff and 85 C.
xinn    mirror   inn      tail     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2000 l=0.6  nf=40 ad=290   as=304.5 pd=2012  ps=2112  $ gm 4.5 mS in weak inversion, W*L 1200 um2 for 0.31 mV sigma and low 1/f
xinp    ngate    inp      tail     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2000 l=0.6  nf=40 ad=290   as=304.5 pd=2012  ps=2112  $ L 0.6 for gm/gds near 25 and enough Vsg

* degenerated mirror
* The NMOS thermal noise of the kit is near 2*4kT*gm, so the mirror runs
* wide and in weak inversion with 400 ohm under each side. Resistors set
* most of its noise and matching.
xmir1   mirror   mirror   degen1   vss  sky130_fd_pr__nfet_01v8_lvt  w=160  l=0.6  nf=8  ad=23.2  as=29    pd=162.3 ps=202.9  $ Vgs 0.58 V, mirror node 0.65 V at ff and 85 C
xmir2   ngate    mirror   degen2   vss  sky130_fd_pr__nfet_01v8_lvt  w=160  l=0.6  nf=8  ad=23.2  as=29    pd=162.3 ps=202.9  $ W*L 96 um2, with the resistors a 0.24 mV share of offset
xdeg1a  degen1   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9                                        $ 1.6 kohm unit, four per side
xdeg1b  degen1   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg1c  degen1   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg1d  degen1   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg2a  degen2   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg2b  degen2   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg2c  degen2   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9
xdeg2d  degen2   vss      vss           sky130_fd_pr__res_high_po    w=5.73 l=26.9

* -----------------------------------------------------------------------------
* Class-AB output stage
* -----------------------------------------------------------------------------
* pgate follows ngate through xcouple above 25 to 160 kHz, so both devices
* push and pull. At DC pgate sits at the replica voltage, which sets the
* quiescent current, and the loop sets ngate.

xporef  pout     pout     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.5  l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ 1/29 of xpout, 290 uA at 0.5 V out with the higher Vsd of xpout
xpobias pgate    vss      pout     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ triode, 0.5 to 3 Mohm, so pgate settles in under 6 us
xcouple ngate    pgate    sky130_fd_pr__cap_mim_m3_1                 w=32   l=32                                          $ 2 pF, about six times the gate of xpout

xnout   out      ngate    vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=34   l=0.18 nf=6  ad=4.93  as=6.573 pd=35.74 ps=47.65  $ Vgs at 290 uA near the mirror voltage (offset within 2 mV), sinks 0.75 mA at 0.16 V
xpout   out      pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=160  l=0.35 nf=16 ad=23.2  as=26.1  pd=164.6 ps=185.2  $ 0.3 mA at 0.17 V Vsd, W ratio to xnout trims HD2

* compensation
xcc     out      comp     sky130_fd_pr__cap_mim_m3_1                 w=60   l=60                                          $ 7.2 pF, GBW 80 MHz with the pair gm
xrz     comp     ngate    vss           sky130_fd_pr__res_high_po    w=5.73 l=7                                           $ 470 ohm, zero near 47 MHz for the output pole

* estimated wiring
cw1     out      vss      30f
cw2     ngate    vss      40f
cw3     mirror   vss      40f
cw4     tail     vss      40f
cw5     inn      vss      30f
cw6     inp      vss      30f

.ends vga_opamp
