embvga_diff intercept bench
* -----------------------------------------------------------------------------
* iip3.sp    two-tone intermodulation at codes 10 and 0
* -----------------------------------------------------------------------------
* Tones of 0.9 and 1.1 MHz share a period of 10 us, which the post script
* takes as its window after 2 us of settling. Each tone has the same peak in
* v(inp) - v(inn), set from a small-signal run, at two levels 6 dB apart.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

* two tones in series behind each pin's own 50 ohm, in antiphase about vcm
vsrcp  srcp1 0     dc 0.50 ac 0.5     sin(0.50 0.025 0.9meg)
vtonep srcp  srcp1 dc 0               sin(0 0.025 1.1meg)
rsrcp  srcp  inp   50
vsrcn  srcn1 0     dc 0.50 ac 0.5 180 sin(0.50 -0.025 0.9meg)
vtonen srcn  srcn1 dc 0               sin(0 -0.025 1.1meg)
rsrcn  srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
let high = @vdd[dc]
foreach code 10 0
  if $code = 0
    alter vsel10 dc = 0
    alter vsel0 dc = $&high
  end

  * pins over sources at the middle of the two tones
  ac lin 1 1meg 1meg
  let ratio = mag((v(inp) - v(inn)) / (v(srcp) - v(srcn)))
  set divider = $&ratio

  foreach pin_mv 50 25
    let side = $pin_mv / 2000 / $divider
    alter @vsrcp[sin] = [ 0.50 $&side 0.9meg ]
    alter @vtonep[sin] = [ 0 $&side 1.1meg ]
    alter @vsrcn[sin] = [ 0.50 -$&side 0.9meg ]
    alter @vtonen[sin] = [ 0 -$&side 1.1meg ]
    tran 1n 12u 0 1n
    wrdata iip3_c{$code}_{$pin_mv}mv.txt v(inp) v(inn) v(outp) v(outn)
    destroy
  end
end
.endc
.end
