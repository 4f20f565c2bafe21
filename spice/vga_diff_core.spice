* -----------------------------------------------------------------------------
* vga_diff_core.spice    triode quad with its differential TIA and CMFB
* -----------------------------------------------------------------------------
* Its parents include vga_quad, vga_fdopamp and vga_cmfb.

.subckt vga_diff_core inp inn g1 g2 outp outn vcm body ib vdd vss

xquad inp inn g1 g2 xa xb outp outn body vdd vss vga_quad

* xa on the non-inverting input, so its resistor to outn closes the loop
xamp  xa  xb  outp outn cmc pbias ib vdd vss vga_fdopamp

xcmfb outp outn vcm cmc pbias vdd vss vga_cmfb

.ends vga_diff_core
