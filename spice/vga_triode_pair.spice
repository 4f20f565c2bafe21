* -----------------------------------------------------------------------------
* vga_triode_pair.spice    triode multiplier pair and its resistors
* -----------------------------------------------------------------------------

.subckt vga_triode_pair in g1 g2 s1 s2 o1 o2 dn dp out vocm an ao body vdd vss

* vdd only biases the deep n-well under M1 and M2, which no device of the
* schematic shows.

* -----------------------------------------------------------------------------
* Triode pair M1, M2
* -----------------------------------------------------------------------------
* Four fingers each, for a common-centroid ABBA/BAAB array. Every finger is
* its own instance so that each draws its own mismatch.
* W/L = 5 in all gives K' = 1.43 mA/V2 and R*G1 = 0.67 at code 10, for
* +11.5 dB at typical with the op-amps in place.
* W*L = 125 um2 per device gives sigma(Vt) = 0.49 mV.

xm1a  in   g1   s1   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm1b  in   g1   s1   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm1c  in   g1   s1   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm1d  in   g1   s1   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm2a  in   g2   s2   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm2b  in   g2   s2   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm2c  in   g2   s2   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xm2d  in   g2   s2   body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08

* -----------------------------------------------------------------------------
* Transimpedance resistors R1, R2 with Cf
* -----------------------------------------------------------------------------
* R = 0.9 kohm as four 3.6 kohm units in parallel, interdigitated with the
* other side. Units 5.73 um wide hold sigma(R1/R2) near 0.1 %, which is
* 0.3 mV on Vc.

xr1a  s1   o1   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr1b  s1   o1   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr1c  s1   o1   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr1d  s1   o1   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr2a  s2   o2   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr2b  s2   o2   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr2c  s2   o2   vss  sky130_fd_pr__res_high_po  w=5.73 l=62
xr2d  s2   o2   vss  sky130_fd_pr__res_high_po  w=5.73 l=62

xcf1  o1   s1   sky130_fd_pr__cap_mim_m3_1  w=16 l=16                  $ 0.5 pF, pole of R*Cf above 300 MHz, cancels input-pair capacitance
xcf2  o2   s2   sky130_fd_pr__cap_mim_m3_1  w=16 l=16

* -----------------------------------------------------------------------------
* Difference amplifier resistors R3 to R6
* -----------------------------------------------------------------------------
* One 2 kohm unit throughout: Ri is two in parallel, Rf three in series,
* so Rf/Ri = 6 with heads and bodies tracking.
* R4 carries xr4d to balance the 100 ohm that vocm arrives through. Without it
* the common-mode signal at A3's inputs leaks through the unequal ratios and
* moved the first gain step by 0.14 dB.

xr3a  o1   dn   vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr3b  o1   dn   vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr4a  dn   n4a  vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr4b  n4a  n4b  vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr4c  n4b  n4c  vss  sky130_fd_pr__res_high_po  w=5.73 l=34
* xr4d is two 200 ohm units in parallel (100.15 ohm at tt, 27 C, against
* 100.17 ohm for one unit of l=0.5), because Magic's generator draws a 5.73 um
* unit of l=0.5 with a P+poly.1a error, and l=0.52 is already 1.1 % high.
xr4da n4c  out  vss  sky130_fd_pr__res_high_po  w=5.73 l=2.31          $ 100 ohm together, the source resistance of vocm
xr4db n4c  out  vss  sky130_fd_pr__res_high_po  w=5.73 l=2.31
xr5a  o2   dp   vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr5b  o2   dp   vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr6a  dp   n6a  vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr6b  n6a  n6b  vss  sky130_fd_pr__res_high_po  w=5.73 l=34
xr6c  n6b  vocm vss  sky130_fd_pr__res_high_po  w=5.73 l=34

* -----------------------------------------------------------------------------
* A4 input and feedback resistors
* -----------------------------------------------------------------------------
xr7   in   an   vss  sky130_fd_pr__res_high_po  w=5.73 l=34            $ 2 kohm, same unit as R3 to R6
xr8   an   ao   vss  sky130_fd_pr__res_high_po  w=5.73 l=34

.ends vga_triode_pair
