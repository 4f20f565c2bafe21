opamp_range
* -----------------------------------------------------------------------------
* opamp_range.sp    input common-mode range, 0.40 V and 0.80 V
* -----------------------------------------------------------------------------
* Unity followers at both ends of the range. The pair needs about 0.1 V of
* Vsd in weak inversion and the tail about 0.15 V, so the deck prints both
* headrooms with the offset, which grows once either device leaves
* saturation.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
vlow   low    0      0.40
vhigh  high   0      0.80
xbias  iblo   ibhi   ibx3   ibx4   vdd    0      vga_bias
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xlo    low    outlo  outlo  iblo   vdd    0      vga_opamp
clo    outlo  0      3p
xhi    high   outhi  outhi  ibhi   vdd    0      vga_opamp
chi    outhi  0      3p

.control
tran 10n 4u
meas tran lo_tail find v(xlo.tail) at=4u
meas tran lo_mirror find v(xlo.mirror) at=4u
meas tran lo_fold find v(xlo.fold) at=4u
meas tran lo_out find v(outlo) at=4u
meas tran hi_tail find v(xhi.tail) at=4u
meas tran hi_out find v(outhi) at=4u
meas tran hi_vdd find v(vdd) at=4u
let low_pair_vsd = min(lo_tail - lo_mirror, lo_tail - lo_fold)
let low_offset_mv = (lo_out - 0.40)*1000
let high_tail_vsd = hi_vdd - hi_tail
let high_offset_mv = (hi_out - 0.80)*1000
print low_pair_vsd low_offset_mv high_tail_vsd high_offset_mv
.endc

.end
