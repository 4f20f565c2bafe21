* -----------------------------------------------------------------------------
* vga_diff_channel.spice    analog differential channel of embvga
* -----------------------------------------------------------------------------
* Blocks and kit devices only, so that a drawn assembly can be checked
* against it. The estimated wiring sits in the benches'
* benches/fixture/diff_wiring.sp.

.subckt vga_diff_channel inp inn outp outn vcm vg_lo vg_hi
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss

* gain cell, quad with its TIA and CMFB
xcore inp inn vgc vg2 outp outn vcm vcm ib1 vdd vss vga_diff_core

* gain control
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+     vgc vg2 vdd vss vga_tap_string

* The bias block is used unchanged. Its outputs ib2 to ib4 are not needed
* here and are left open, where their PMOS copies sit in triode and draw
* nothing.
xbias ib1 ib2 ib3 ib4 vdd vss vga_bias

.ends vga_diff_channel
