embvga thd bench
* -----------------------------------------------------------------------------
* thd.sp    distortion at 100 mV peak, 1 MHz, code 10
* -----------------------------------------------------------------------------
* The 100 mV peak is at pin in. The channel loads the 50 ohm source with
* about 350 ohm, so a small-signal run first sets the source amplitude that
* gives 100.5 mV at the pin, and the post script checks the pin again.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     dc 0.50 ac 1 sin(0.50 0.1 1meg)
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1

* source amplitude for 100.5 mV at the pin
ac lin 1 1meg 1meg
let amplitude = 0.1005 / mag(v(in)/v(src))
let amplitude_mv = amplitude * 1000
echo "source_pk_mv = $&amplitude_mv"
alter @vsrc[sin] = [ 0.50 $&amplitude 1meg ]

* ten cycles, the last eight analysed
tran 1n 10u 0 1n
let a3_tail_vsd = v(vdd) - v(xdut.xa3.tail)
wrdata thd_wave.txt v(in) v(out) v(xdut.xcore.o1) v(xdut.xcore.o2) a3_tail_vsd
.endc
.end
