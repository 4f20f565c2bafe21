embvga_diff noise bench
* -----------------------------------------------------------------------------
* noise.sp    differential input-referred noise at 1 MHz, code 10
* -----------------------------------------------------------------------------
* The noise is referred to the input pins, through the gain from
* v(inp) - v(inn) to v(outp) - v(outn), and the two 50 ohm sources are
* noiseless so that only the channel counts. KLU breaks .noise, so the
* default sparse solver is kept.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50 noisy=0
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50 noisy=0

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
set sqrnoise
ac lin 1 1meg 1meg
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
noise v(outp, outn) vsrcp lin 1 1meg 1meg 1
setplot noise1
let input_nv = sqrt(onoise_spectrum) / ac1.gain * 1e9
let output_nv = sqrt(onoise_spectrum) * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"

* per-device densities for the block shares
set filetype=ascii
write noise_devices.raw
.endc
.end
