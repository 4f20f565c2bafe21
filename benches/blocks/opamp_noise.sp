opamp_noise
* -----------------------------------------------------------------------------
* opamp_noise.sp    input-referred noise at 1 MHz
* -----------------------------------------------------------------------------
* Unity follower into 3 pF. At 1 MHz the loop gain is near 80, so the
* noise at the output, divided by the closed-loop gain, is the op-amp's own.
* KLU breaks .noise, so this deck keeps the default sparse solver.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
xbias  ib     ibx2   ibx3   ibx4   vdd    0      vga_bias
xlibx2 ibx2   ibx2   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
