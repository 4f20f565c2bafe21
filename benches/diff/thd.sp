embvga_diff thd bench
* -----------------------------------------------------------------------------
* thd.sp    distortion at 100 mV peak differential, 1 MHz, code 10
* -----------------------------------------------------------------------------
* The 100 mV peak is v(inp) - v(inn) at the pins. Each pin loads its 50 ohm
* source with a few hundred ohm, so a small-signal run first sets the source
* amplitude that gives 100.5 mV at the pins, and the post script checks the
* pins again. The same run gives the channel's power.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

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
let amplitude_mv = amplitude * 1000
echo "source_pk_mv = $&amplitude_mv"
alter @vsrcp[sin] = [ 0.50 $&side 1meg ]
alter @vsrcn[sin] = [ 0.50 -$&side 1meg ]

* ten cycles, the last eight analysed
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.xcore.xa) v(xdut.xcore.xb)
+    v(vdd) v(vg_lo) v(vg_hi) v(sel10) i(vdd) i(vcm) i(vglo) i(vghi) i(vsel10)
tran 1n 10u 0 1n

* power into every supply, reference and select pin
let total = -(v(vdd)*i(vdd) + v(vcm)*i(vcm) + v(vg_lo)*i(vglo) + v(vg_hi)*i(vghi) + v(sel10)*i(vsel10))
meas tran power avg total from=2u to=10u
let power_mw = power * 1000
echo "power_mw = $&power_mw"

wrdata thd_wave.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.xcore.xa) v(xdut.xcore.xb)
.endc
.end
