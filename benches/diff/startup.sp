embvga_diff startup bench
* -----------------------------------------------------------------------------
* startup.sp    start-up on a 10 us supply ramp
* -----------------------------------------------------------------------------
* Supply, references and input pins rise together from zero. The selects
* come from sources, with code 0 asserted and its select rising with the
* supply, as the register's reset value does.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

.include "benches/fixture/diff_references_ramp.sp"

vsrcp srcp  0     pwl(0 0 10u 0.50)
rsrcp srcp  inp   50
vsrcn srcn  0     pwl(0 0 10u 0.50)
rsrcn srcn  inn   50

* code 0
vsel0  sel0  0 pwl(0 0 10u {vdd})
vsel1  sel1  0 0
vsel2  sel2  0 0
vsel3  sel3  0 0
vsel4  sel4  0 0
vsel5  sel5  0 0
vsel6  sel6  0 0
vsel7  sel7  0 0
vsel8  sel8  0 0
vsel9  sel9  0 0
vsel10 sel10 0 0

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] v(outp) v(outn) v(vcm)
* No flip-flop sits in this deck, so the default trapezoidal method is kept.
* Gear read the same figures to within the 20 ns step at tt.
option klu
tran 20n 40u uic
let iref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran final avg iref from=38u to=40u
let outside = abs(iref / final - 1) gt 0.02
let last_outside = time * outside
meas tran settled max last_outside
let time_us = settled * 1e6
let iref_ua = final * 1e6
echo "time_us = $&time_us"
echo "iref_ua = $&iref_ua"

* output common mode against vcm, and the outputs, at the end
let common = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm avg common from=38u to=40u
let cm_error_mv = cm * 1000
echo "cm_error_mv = $&cm_error_mv"
let cm_outside = abs(common) gt 0.02
let cm_last = time * cm_outside
meas tran cm_settled max cm_last
let cm_time_us = cm_settled * 1e6
echo "cm_time_us = $&cm_time_us"
meas tran outp_v avg v(outp) from=38u to=40u
meas tran outn_v avg v(outn) from=38u to=40u
.endc
.end
