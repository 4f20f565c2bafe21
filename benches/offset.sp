embvga offset bench
* -----------------------------------------------------------------------------
* offset.sp    output offset at code 10
* -----------------------------------------------------------------------------
* The level is read from a short transient, because a failed operating point
* silently becomes a transient one.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     0.50
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
tran 10n 2u
meas tran level avg v(out) from=1.5u to=2u
meas tran drift pp v(out) from=1.5u to=2u
let output_mv = (level - 0.80) * 1000
let drift_mv = drift * 1000
echo "output_mv = $&output_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
