* -----------------------------------------------------------------------------
* vga_bias.spice    constant-gm bias with start-up
* -----------------------------------------------------------------------------

.subckt vga_bias ib1 ib2 ib3 ib4 vdd vss

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------
* I = 2 / (beta1 * Rs^2) * (1 - 1/sqrt(4))^2, about 10 uA at tt

* nmos pair, 4:1
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ beta about 0.5 mA/V2, Vov near 0.2 V
xmn2a pg   ng   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four copies give K = 4
xmn2b pg   ng   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c pg   ng   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d pg   ng   ns   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58

* source resistor
xrs   ns   vss  vss  sky130_fd_pr__res_high_po  w=1.41 l=41                                    $ 10 kohm sets 10 uA with beta1

* pmos mirror, long channel for output resistance
xmp1  ng   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vsg about 0.75 V at 10 uA
xmp2  pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* A copy of the core current fights a weak pull-up on kick. Below about
* 1 uA the pull-up wins and xmsu pulls pg down into ng. A voltage sense on ng
* held a 30 nA state at ss_cold, so the sense is a current.

xmsp  kick vss  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xmsn  kick ng   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn1, sinks the core current
xmsu  pg   kick ng   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects into the off core

* -----------------------------------------------------------------------------
* Outputs, 10 uA each into the op-amps
* -----------------------------------------------------------------------------
xmo1  ib1  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies of xmp2
xmo2  ib2  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3  ib3  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo4  ib4  pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends vga_bias
