opamp_noise
* -----------------------------------------------------------------------------
* opamp_noise.sp    input-referred noise at 1 MHz
* -----------------------------------------------------------------------------
* Unity follower into 3 pF. At 1 MHz the loop gain is near 80, so the
* noise at the output, divided by the closed-loop gain, is the op-amp's own.
* KLU breaks .noise, so this deck keeps the default sparse solver.

.include "spice/vga_opamp.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
ib     vdd    ib     10u
vin    inp    0      0.5 ac 1
xdut   inp    out    out    ib     vdd    0      vga_opamp
cl     out    0      3p

.control
noise v(out) vin lin 2 1e6 1.001e6
setplot noise1
let noise_nv = inoise_spectrum[0]*1e9
print noise_nv
.endc

.end
