embvga_diff offset bench
* -----------------------------------------------------------------------------
* offset.sp    differential output offset at code 10
* -----------------------------------------------------------------------------
* The levels are read from a short transient, because a failed operating
* point silently becomes a transient one. Both pins sit at vcm.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

vsrcp srcp  0     0.50
rsrcp srcp  inp   50
vsrcn srcn  0     0.50
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 10n 2u
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran level avg differential from=1.5u to=2u
meas tran drift pp differential from=1.5u to=2u
meas tran cm avg common from=1.5u to=2u
let output_mv = level * 1000
let drift_mv = drift * 1000
let cm_mv = cm * 1000
echo "output_mv = $&output_mv"
echo "drift_mv = $&drift_mv"
echo "cm_mv = $&cm_mv"
.endc
.end
