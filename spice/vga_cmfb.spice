* -----------------------------------------------------------------------------
* vga_cmfb.spice    common-mode sense and error amplifier
* -----------------------------------------------------------------------------

.subckt vga_cmfb outp outn cm cmc pbias vdd vss

* -----------------------------------------------------------------------------
* Sense
* -----------------------------------------------------------------------------

xrs1    outp     ns1      vss           sky130_fd_pr__res_high_po    w=1.41 l=41                                         $ 5 x 9.7 kohm a side
xrs2    ns1      ns2      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs3    ns2      ns3      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs4    ns3      ns4      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs5    ns4      sense    vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs6    outn     ns6      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs7    ns6      ns7      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs8    ns7      ns8      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs9    ns8      ns9      vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xrs10   ns9      sense    vss           sky130_fd_pr__res_high_po    w=1.41 l=41
xcs1    sense    outp     sky130_fd_pr__cap_mim_m3_1                 w=16   l=16                                         $ 0.5 pF, keeps the sense gain near 1 past xes's gate capacitance
xcs2    sense    outn     sky130_fd_pr__cap_mim_m3_1                 w=16   l=16

* -----------------------------------------------------------------------------
* Error amplifier
* -----------------------------------------------------------------------------
* A five-transistor OTA into the CMFB loads' gates. cmc is the CM loop's
* dominant node, and the OTA's gain behind it holds the output common mode
* within a few mV of cm at every corner.

xetail  etail    pbias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA from the op-amp's pbias
xes     cmc      sense    etail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=50   l=5    nf=4  ad=7.25  as=10.88 pd=51.16 ps=76.74  $ W*L 250 um2 for offset, body on vdd to lift etail at ff_hot
xer     cmr      cm       etail    vdd  sky130_fd_pr__pfet_01v8_lvt  w=50   l=5    nf=4  ad=7.25  as=10.88 pd=51.16 ps=76.74
xmr     cmr      cmr      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ Vov near 0.27 V, so its Vt mismatch reaches cm as about 0.5 of itself
xmc     cmc      cmr      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58
xccm1   cmc      vss      sky130_fd_pr__cap_mim_m3_1                 w=25   l=25                                         $ 2.5 pF in all, CM crossover near 1.1 MHz
xccm2   cmc      vss      sky130_fd_pr__cap_mim_m3_1                 w=25   l=25

.ends vga_cmfb
