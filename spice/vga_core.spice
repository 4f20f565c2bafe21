* -----------------------------------------------------------------------------
* vga_core.spice    triode pair with transimpedance amplifiers A1, A2
* -----------------------------------------------------------------------------
* The drawn block. Its parents include vga_triode_pair and vga_opamp.

.subckt vga_core in g1 g2 ao an dn dp out vocm body ib1 ib2 vdd vss

xpair in g1 g2 s1 s2 o1 o2 dn dp out vocm an ao body vdd vss vga_triode_pair

* transimpedance amplifiers
xa1   ao  s1  o1  ib1 vdd vss  vga_opamp
xa2   ao  s2  o2  ib2 vdd vss  vga_opamp

* A4's feedback capacitor
* R8 alone left A4's loop 0.4 deg over its 55 deg row at ss, 85 C with
* resistors low, because A4's inverting input carries the input pair's gate
* capacitance against Ri || Rf. 0.5 pF across R8 puts a zero near 160 MHz.
* The bottom plate sits on ao, which A4 drives, to keep its substrate
* capacitance off the summing node.
xc8   an  ao  sky130_fd_pr__cap_mim_m3_1  w=16 l=16

.ends vga_core
