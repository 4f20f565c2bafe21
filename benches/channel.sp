embvga channel bench
* -----------------------------------------------------------------------------
* channel.sp    1 MHz tone at codes 10 and 0 through the register
* -----------------------------------------------------------------------------
* Code 10 is loaded at the edge of 500 ns and code 0 at 6.5 us. Each gain is
* read over four cycles once the change has settled.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"
.include "spice/embvga.spice"
.include "build/gain_reg/gain_reg.spice"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/logic_idle.sp"

vsrc  src   0     sin(0.50 0.02 1meg)
rsrc  src   in    50

* strobe around the edges of 500 ns and 6.5 us, code 10 then 0
vstb  stbs  0     pwl(0 0 350n 0 351n {vdd} 550n {vdd} 551n 0 6350n 0 6351n {vdd} 6550n {vdd} 6551n 0)
rstb  stbs  strobe 100
vc0   c0s   0     0
rc0   c0s   code0 100
vc1   c1s   0     pwl(0 0 350n 0 351n {vdd} 6350n {vdd} 6351n 0)
rc1   c1s   code1 100
vc2   c2s   0     0
rc2   c2s   code2 100
vc3   c3s   0     pwl(0 0 350n 0 351n {vdd} 6350n {vdd} 6351n 0)
rc3   c3s   code3 100

xdut  in out vcm vocm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga
xwire in out vcm xdut.xchan.vgc xdut.xchan.vg2 xdut.xchan.ao xdut.xchan.an xdut.xchan.dn xdut.xchan.dp 0 vga_channel_wiring

.control
set num_threads=1
save v(in) v(out) v(vdd) v(vcm) v(vocm) v(vg_lo) v(vg_hi) v(clk) v(rst_n) v(strobe) v(code1) v(code3)
+ i(vdd) i(vcm) i(vocm) i(vglo) i(vghi) i(vclk) i(vrst) i(vstb) i(vc1) i(vc3)
* The kit's flip-flops missed clock edges under trap, so gear is used, with
* the default truncation tolerance, which needs fewer iterations than
* trtol=1 (design_notes.md, section 11). KLU cut the transient time by about
* a quarter with the same figures.
option method=gear klu
tran 2n 12u 0 2n

* power into every supply, reference and logic pin
let pins = -(v(vdd)*i(vdd) + v(vcm)*i(vcm) + v(vocm)*i(vocm) + v(vg_lo)*i(vglo) + v(vg_hi)*i(vghi))
let logic = -(v(clk)*i(vclk) + v(rst_n)*i(vrst) + v(strobe)*i(vstb) + v(code1)*i(vc1) + v(code3)*i(vc3))
let total = pins + logic
meas tran power avg total from=1u to=12u
let power_mw = power * 1000
echo "power_mw = $&power_mw"

wrdata channel_wave.txt v(in) v(out)
.endc
.end
