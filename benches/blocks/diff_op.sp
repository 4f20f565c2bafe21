embvga_diff operating point
* -----------------------------------------------------------------------------
* diff_op.sp    operating point of the differential core at code 10
* -----------------------------------------------------------------------------

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

vsrcp srcp  0     dc 0.50
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
tran 10n 3u
let cm_mv = (v(outp) + v(outn)) / 2 * 1000 - 500
meas tran cm_error_mv avg cm_mv from=2.5u to=3u
meas tran supply_ma avg i(vdd) from=2.5u to=3u
let power_mw = -supply_ma * v(vdd)[0]
echo "cm_error_mv = $&cm_error_mv"
echo "power_mw = $&power_mw"
show all > devices.txt
.endc
.end
