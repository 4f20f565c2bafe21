embvga_diff power bench
* -----------------------------------------------------------------------------
* power.sp    power at code 0 with the thd bench's tone
* -----------------------------------------------------------------------------
* The thd bench gives the power at code 10. This run repeats its drive at
* code 0, 100.5 mV peak differential at the pins and 1 MHz, and averages the
* power over four cycles after 2 us.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code0.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5     sin(0.50 0.05 1meg)
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180 sin(0.50 -0.05 1meg)
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1

* source amplitude for 100.5 mV peak differential at the pins
ac lin 1 1meg 1meg
let amplitude = 0.1005 / mag((v(inp) - v(inn)) / (v(srcp) - v(srcn)))
let side = amplitude / 2
alter @vsrcp[sin] = [ 0.50 $&side 1meg ]
alter @vsrcn[sin] = [ 0.50 -$&side 1meg ]

save v(inp) v(inn) v(vdd) v(vcm) v(vg_lo) v(vg_hi) v(sel0) i(vdd) i(vcm) i(vglo) i(vghi) i(vsel0)
tran 1n 6u 0 1n

* power into every supply, reference and select pin
let total = -(v(vdd)*i(vdd) + v(vcm)*i(vcm) + v(vg_lo)*i(vglo) + v(vg_hi)*i(vghi) + v(sel0)*i(vsel0))
meas tran power avg total from=2u to=6u
let pin = v(inp) - v(inn)
meas tran pin_pk max pin from=2u to=6u
let power_mw = power * 1000
let pin_pk_mv = pin_pk * 1000
echo "power_mw_c0 = $&power_mw"
echo "pin_pk_mv_c0 = $&pin_pk_mv"
.endc
.end
