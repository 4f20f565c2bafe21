* -----------------------------------------------------------------------------
* vga_core.spice    triode pair with transimpedance amplifiers A1, A2
* -----------------------------------------------------------------------------
* The drawn block. Its parents include vga_triode_pair and vga_opamp.

.subckt vga_core in g1 g2 ao an dn dp out vocm body ib1 ib2 vdd vss

xpair in g1 g2 s1 s2 o1 o2 dn dp out vocm an ao body vdd vss vga_triode_pair

* transimpedance amplifiers
xa1   ao  s1  o1  ib1 vdd vss  vga_opamp
xa2   ao  s2  o2  ib2 vdd vss  vga_opamp

.ends vga_core
