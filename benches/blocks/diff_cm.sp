embvga_diff common-mode loop
* -----------------------------------------------------------------------------
* diff_cm.sp    CM recovery from both rails and CM step response
* -----------------------------------------------------------------------------
* 1 mA into each output drives both to vdd for 1 us, then 1 mA out of each
* drives both to vss. Each recovery is timed from release to the last time
* the output common mode is 20 mV or more from vcm. A 20 mV step on the
* vcm reference gives the overshoot of the loop.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/code10.sp"
vcm   vcms  0     pwl(0 0.50 20u 0.50 20.01u 0.52)
rcm   vcms  vcm   100
vglo  vglos 0     1.25
rglo  vglos vg_lo 100
vghi  vghis 0     1.50
rghi  vghis vg_hi 100
rloadp outp 0     10k
cloadp outp 0     2p
rloadn outn 0     10k
cloadn outn 0     2p

vsrcp srcp  0     dc 0.50
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50
rsrcn srcn  inn   50

* kicks to the rails
iupp  0     outp  pulse(0 1m 2u 10n 10n 1u 100u)
iupn  0     outn  pulse(0 1m 2u 10n 10n 1u 100u)
idnp  outp  0     pulse(0 1m 10u 10n 10n 1u 100u)
idnn  outn  0     pulse(0 1m 10u 10n 10n 1u 100u)

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 5n 30u
let common = (v(outp) + v(outn)) / 2
let error = common - v(vcm)
meas tran high_v max common from=2u to=3u
meas tran low_v min common from=10u to=11u
let outside = abs(error) gt 0.02

* recoveries, from release
let up_last = time * outside * (time gt 3.02u) * (time lt 10u)
let down_last = time * outside * (time gt 11.02u) * (time lt 20u)
meas tran up_end max up_last
meas tran down_end max down_last
let up_recovery_us = (up_end - 3.02u) * 1e6
let down_recovery_us = (down_end - 11.02u) * 1e6

* 20 mV step on vcm
meas tran before avg common from=18u to=20u
meas tran after avg common from=28u to=30u
meas tran peak max common from=20u to=30u
let overshoot_pct = (peak - after) / (after - before) * 100
let cm_error_mv = (after - 0.52) * 1000

echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "up_recovery_us = $&up_recovery_us"
echo "down_recovery_us = $&down_recovery_us"
echo "overshoot_pct = $&overshoot_pct"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
