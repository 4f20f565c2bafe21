* -----------------------------------------------------------------------------
* vga_channel.spice    analog channel of embvga
* -----------------------------------------------------------------------------
* Blocks and kit devices only, so that LVS of the drawn channel reads it as
* is. The estimated wiring between the blocks sits in the benches'
* benches/fixture/wiring.sp.

.subckt vga_channel in out vcm vocm vg_lo vg_hi
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss

* gain cell, pair with A1 and A2
xcore in vgc vg2 ao an dn dp out vocm vcm ib1 ib2 vdd vss vga_core

* difference amplifier A3
xa3   dp  dn  out ib3 vdd vss  vga_opamp

* balanced source drive A4
xa4   vcm an  ao  ib4 vdd vss  vga_opamp

* gain control
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+     vgc vg2 vdd vss vga_tap_string

xbias ib1 ib2 ib3 ib4 vdd vss vga_bias

.ends vga_channel
