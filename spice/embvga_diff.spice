* -----------------------------------------------------------------------------
* embvga_diff.spice    differential channel with its gain register
* -----------------------------------------------------------------------------
* gain_reg is the synthesised register, written to build/gain_reg by make.

.subckt embvga_diff inp inn outp outn vcm vg_lo vg_hi clk rst_n strobe
+ code0 code1 code2 code3 vdd vss

xreg  clk rst_n strobe code0 code1 code2 code3
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss gain_reg

xchan inp inn outp outn vcm vg_lo vg_hi
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss vga_diff_channel

* estimated wiring of the select bus
cw0   sel0  vss 15f
cw1   sel1  vss 15f
cw2   sel2  vss 15f
cw3   sel3  vss 15f
cw4   sel4  vss 15f
cw5   sel5  vss 15f
cw6   sel6  vss 15f
cw7   sel7  vss 15f
cw8   sel8  vss 15f
cw9   sel9  vss 15f
cw10  sel10 vss 15f

.ends embvga_diff
