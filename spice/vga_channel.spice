* -----------------------------------------------------------------------------
* vga_channel.spice    analog channel of embvga
* -----------------------------------------------------------------------------

.subckt vga_channel in out vcm vocm vg_lo vg_hi
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss

* gain cell, the drawn block
xcore in vgc vg2 ao an dn dp out vocm vcm ib1 ib2 vdd vss vga_core

* difference amplifier A3
xa3   dp  dn  out ib3 vdd vss  vga_opamp_wired

* balanced source drive A4
xa4   vcm an  ao  ib4 vdd vss  vga_opamp_wired

* gain control
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+     vgc vg2 vdd vss vga_tap_string

xbias ib1 ib2 ib3 ib4 vdd vss vga_bias

* estimated wiring between the blocks
cw1   in   vss  40f
cw2   vgc  vss  20f
cw3   vg2  vss  20f
cw4   ao   vss  30f
cw5   an   vss  20f
cw6   dn   vss  20f
cw7   dp   vss  20f

.ends vga_channel

* -----------------------------------------------------------------------------
* Schematic op-amp with its estimated wiring
* -----------------------------------------------------------------------------
* A3 and A4 are not drawn, so their port nets carry estimates here. The
* drawn A1 and A2 get theirs from extraction.

.subckt vga_opamp_wired inp inn out ib vdd vss

xamp  inp inn out ib vdd vss vga_opamp

cw1   out  vss  30f
cw2   inn  vss  30f
cw3   inp  vss  30f

.ends vga_opamp_wired
