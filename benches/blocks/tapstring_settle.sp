tapstring_settle
* -----------------------------------------------------------------------------
* tapstring_settle.sp    tap changes 10 to 0 and 0 to 10
* -----------------------------------------------------------------------------

.include "spice/vga_tap_string.spice"
.options reltol=1e-5 vntol=1e-9

* supply and references
vdd    vdd    0      {vdd}
vglo   vglos  0      1.25
rglo   vglos  vg_lo  100
vghi   vghis  0      1.50
rghi   vghis  vg_hi  100

* Both selects stay high for one 200 ns clk period before the old one falls,
* as the gain register drives them.
vs0    s0src  0      pwl(0 0     1u   0     1.001u {vdd} 3.2u {vdd} 3.201u 0)
vs10   s10src 0      pwl(0 {vdd} 1.2u {vdd} 1.201u 0     3u   0     3.001u {vdd})
rs0    s0src  sel0   100
rs10   s10src sel10  100
vidle  idle   0      0

xdut vg_lo vg_hi sel0 idle idle idle idle idle idle idle idle idle sel10
+    vgc vg2 vdd 0 vga_tap_string

* gates of M1 and M2
cm1    vgc    0  1.5p
cm2    vg2    0  1.5p

.control
set num_threads=1
save v(vgc) v(vg2) v(vdd) v(sel0) v(sel10) v(vg_lo) v(vg_hi)
tran 0.1n 5u 0 1n

* old select edges, at half supply
let s10 = v(sel10) - v(vdd)/2
let s0  = v(sel0) - v(vdd)/2
meas tran fall10 when s10=0 fall=1
meas tran fall0  when s0=0  fall=1

* 10 to 0, final values at 2.9 us
meas tran vgc_end0 find v(vgc) at=2.9u
meas tran vg2_end0 find v(vg2) at=2.9u
let vc_end0  = vgc_end0 - vg2_end0
let band0    = 1e-3*vc_end0
let err_gc0  = abs(v(vgc) - vgc_end0) - band0
let err_vc0  = abs(v(vgc) - v(vg2) - vc_end0) - band0
meas tran last_gc0 when err_gc0=0 cross=last from=1.2u to=2.9u
meas tran last_vc0 when err_vc0=0 cross=last from=1.2u to=2.9u
meas tran overlap_gc0 find v(vgc) at=1.19u
meas tran vg2_peak max v(vg2) from=1u to=1.2u

* 0 to 10, final values at 4.9 us
meas tran vgc_end10 find v(vgc) at=4.9u
meas tran vg2_end10 find v(vg2) at=4.9u
let vc_end10 = vgc_end10 - vg2_end10
let band10   = 1e-3*vc_end10
let err_gc10 = abs(v(vgc) - vgc_end10) - band10
let err_vc10 = abs(v(vgc) - v(vg2) - vc_end10) - band10
meas tran last_gc10 when err_gc10=0 cross=last from=3.2u to=4.9u
meas tran last_vc10 when err_vc10=0 cross=last from=3.2u to=4.9u

* figures
let settle_10to0_ns    = (last_gc0 - fall10)*1e9
let settle_vc_10to0_ns = (last_vc0 - fall10)*1e9
let settle_0to10_ns    = (last_gc10 - fall0)*1e9
let settle_vc_0to10_ns = (last_vc10 - fall0)*1e9
let overlap_vc_mv      = (overlap_gc0 - vg2_end0)*1e3
let vg2_shift_mv       = (vg2_peak - vg2_end0)*1e3
print settle_10to0_ns settle_vc_10to0_ns settle_0to10_ns settle_vc_0to10_ns
print overlap_vc_mv vg2_shift_mv
.endc
.end
