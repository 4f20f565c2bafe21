* -----------------------------------------------------------------------------
* vga_quad.spice    cross-coupled triode quad with R and Cf
* -----------------------------------------------------------------------------

.subckt vga_quad inp inn g1 g2 xa xb outp outn body vdd vss

* vdd only biases the deep n-well under the quad, which no device of the
* schematic shows.

* -----------------------------------------------------------------------------
* Quad Ma to Md
* -----------------------------------------------------------------------------
* Ma and Mb take inp, Mc and Md take inn. Ma and Md sit at g1 = VG + Vc, Mb
* and Mc at g2 = VG. xa collects Ma and Mc, xb collects Mb and Md, so
* i(xa) - i(xb) = K' Vc (inp - inn) with the square terms cancelled.
* W/L = 10 per device gives R*G1 near 9 at code 10 and +11.5 dB at typical.
* W*L = 250 um2 per device gives sigma(Vt) = 0.35 mV. Eight fingers of
* 6.25/5 keep each finger under 7 um, out of the kit's wide-finger mismatch
* bin, and every finger is its own instance for a common-centroid array.

* Ma
xma1  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma2  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma3  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma4  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma5  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma6  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma7  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xma8  inp  g1  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08

* Mb
xmb1  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb2  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb3  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb4  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb5  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb6  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb7  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmb8  inp  g2  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08

* Mc
xmc1  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc2  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc3  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc4  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc5  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc6  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc7  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmc8  inn  g2  xa  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08

* Md
xmd1  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd2  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd3  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd4  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd5  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd6  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd7  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08
xmd8  inn  g1  xb  body  sky130_fd_pr__nfet_01v8_lvt  w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08

* -----------------------------------------------------------------------------
* Transimpedance resistors and Cf
* -----------------------------------------------------------------------------
* xa feeds the op-amp's inp, so its resistor closes to outn, and xb's to
* outp. That puts outp - outn in phase with inp - inn.
* R = 5.8 kohm as three series units of 5.73 um, interdigitated with the
* other side in a later drawing. Their mean sets the gain. 5.8 kohm rather
* than the 5.4 kohm of R*K'*Vc makes up the 0.7 dB that the TIA's loop
* gain of about 24 dB at code 10 takes at typical.

xra1  xa    nra1  vss  sky130_fd_pr__res_high_po  w=5.73 l=33
xra2  nra1  nra2  vss  sky130_fd_pr__res_high_po  w=5.73 l=33
xra3  nra2  outn  vss  sky130_fd_pr__res_high_po  w=5.73 l=33
xrb1  xb    nrb1  vss  sky130_fd_pr__res_high_po  w=5.73 l=33
xrb2  nrb1  nrb2  vss  sky130_fd_pr__res_high_po  w=5.73 l=33
xrb3  nrb2  outp  vss  sky130_fd_pr__res_high_po  w=5.73 l=33

* Cf holds the feedback factor near its low-frequency value against the
* virtual grounds' capacitance. The bottom plates sit on the outputs, which
* the op-amp drives, to keep their substrate capacitance off xa and xb.
xcfa  xa    outn  sky130_fd_pr__cap_mim_m3_1  w=12 l=12
xcfb  xb    outp  sky130_fd_pr__cap_mim_m3_1  w=12 l=12

.ends vga_quad
