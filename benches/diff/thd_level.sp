embvga_diff thd against input level
* -----------------------------------------------------------------------------
* thd_level.sp    distortion against input level, codes 0, 5 and 10
* -----------------------------------------------------------------------------
* Each level is a peak of v(inp) - v(inn) at the pins. The pins load their
* 50 ohm sources with an impedance that changes with the code, so a
* small-signal run at every code sets the source amplitude for each level,
* and the post script checks the pins again. The levels must match
* LEVELS_MV["diff"] in embvga/thd_level.py.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5     sin(0.50 0.05 1meg)
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180 sin(0.50 -0.05 1meg)
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
let high = @vdd[dc]
set previous = 0
foreach code 0 5 10
  alter vsel{$previous} dc = 0
  alter vsel{$code} dc = $&high
  set previous = $code

  * pins over sources at the tone
  ac lin 1 1meg 1meg
  let ratio = mag((v(inp) - v(inn)) / (v(srcp) - v(srcn)))
  set divider = $&ratio
  destroy

  * two cycles to settle, the last four analysed
  foreach level_mv 70 100 140 200 280 400 560 800
    let side = $level_mv / 2000 / $divider
    alter @vsrcp[sin] = [ 0.50 $&side 1meg ]
    alter @vsrcn[sin] = [ 0.50 -$&side 1meg ]
    tran 2n 6u 0 2n
    wrdata thd_level_c{$code}_{$level_mv}mv.txt v(inp) v(inn) v(outp) v(outn)
    destroy
  end
end
.endc
.end
