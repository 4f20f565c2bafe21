* -----------------------------------------------------------------------------
* vga_diff_core.spice    triode quad with the differential TIA
* -----------------------------------------------------------------------------
* The block to be drawn. Its parents include vga_quad and vga_fdopamp.

.subckt vga_diff_core inp inn g1 g2 outp outn vcm body ib vdd vss

xquad inp inn g1 g2 xa xb outp outn body vdd vss vga_quad

* xa on the non-inverting input, so its resistor to outn closes the loop
xamp  xa  xb  outp outn vcm ib vdd vss vga_fdopamp

.ends vga_diff_core
