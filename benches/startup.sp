embvga startup bench
* -----------------------------------------------------------------------------
* startup.sp    bias start-up on a 10 us supply ramp
* -----------------------------------------------------------------------------
* Supply and references rise together from zero. The register is held in
* reset until the ramp ends, and the clock starts after it.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"
.include "spice/embvga.spice"
.include "build/gain_reg/gain_reg.spice"

.include "benches/fixture/references_ramp.sp"

vsrc   src    0  pwl(0 0 10u 0.50)
rsrc   src    in 50

* logic inputs through 100 ohm with 1 ns edges
vclk   clks   0  pulse(0 {vdd} 12u 1n 1n 99n 200n)
rclk   clks   clk 100
vrst   rsts   0  pwl(0 0 11u 0 11.001u {vdd})
rrst   rsts   rst_n 100
vstb   strobe 0  0
vc0    code0  0  0
vc1    code1  0  0
vc2    code2  0  0
vc3    code3  0  0

xdut  in out vcm vocm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga
xwire in out vcm xdut.xchan.vgc xdut.xchan.vg2 xdut.xchan.ao xdut.xchan.an xdut.xchan.dn xdut.xchan.dp 0 vga_channel_wiring

.control
set num_threads=1
save @m.xdut.xchan.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] v(out)
* The kit's flip-flops missed clock edges under trap, so gear is used, with
* the default truncation tolerance, which needs fewer iterations than
* trtol=1 (design_notes.md, section 11). KLU cut the transient time by about
* a quarter with the same figures.
option method=gear klu
tran 20n 40u uic
let iref = @m.xdut.xchan.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran final avg iref from=38u to=40u
let outside = abs(iref / final - 1) gt 0.02
let last_outside = time * outside
meas tran settled max last_outside
let time_us = settled * 1e6
let iref_ua = final * 1e6
echo "time_us = $&time_us"
echo "iref_ua = $&iref_ua"
.endc
.end
