embvga noise bench
* -----------------------------------------------------------------------------
* noise.sp    input-referred noise at 1 MHz, code 10
* -----------------------------------------------------------------------------
* The noise is referred to the input pin, through the pin-to-output gain,
* and the 50 ohm source is noiseless so that only the channel counts.
* KLU breaks .noise, so the default sparse solver is kept.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50 noisy=0

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
set sqrnoise
ac lin 1 1meg 1meg
let gain = mag(v(out)/v(in))
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise1
let input_nv = sqrt(onoise_spectrum) / ac1.gain * 1e9
echo "input_nv = $&input_nv"

* per-device densities for the block shares
set filetype=ascii
write noise_devices.raw
.endc
.end
