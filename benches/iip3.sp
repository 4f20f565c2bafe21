embvga intercept bench
* -----------------------------------------------------------------------------
* iip3.sp    two-tone intermodulation at codes 10 and 0
* -----------------------------------------------------------------------------
* Tones of 0.9 and 1.1 MHz share a period of 10 us, which the post script
* takes as its window after 2 us of settling. Each tone has the same peak at
* pin in, set from a small-signal run, at two levels 6 dB apart.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

* two tones in series behind 50 ohm
vsrc  src1  0     dc 0.50 ac 1 sin(0.50 0.05 0.9meg)
vtone src   src1  dc 0 sin(0 0.05 1.1meg)
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
save v(src) v(in) v(out)
let high = @vdd[dc]
foreach code 10 0
  if $code = 0
    alter vsel10 dc = 0
    alter vsel0 dc = $&high
  end

  * pin over source at the middle of the two tones
  ac lin 1 1meg 1meg
  let ratio = mag(v(in) / v(src))
  set divider = $&ratio

  foreach pin_mv 50 25
    let amplitude = $pin_mv / 1000 / $divider
    alter @vsrc[sin] = [ 0.50 $&amplitude 0.9meg ]
    alter @vtone[sin] = [ 0 $&amplitude 1.1meg ]
    tran 1n 12u 0 1n
    wrdata iip3_c{$code}_{$pin_mv}mv.txt v(in) v(out)
    destroy
  end
end
.endc
.end
