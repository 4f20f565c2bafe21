embvga thd against input level
* -----------------------------------------------------------------------------
* thd_level.sp    distortion against input level, codes 0, 5 and 10
* -----------------------------------------------------------------------------
* Each level is a peak at pin in. The channel loads the 50 ohm source with an
* impedance that changes with the code, so a small-signal run at every code
* sets the source amplitude for each level, and the post script checks the
* pin again. The levels must match LEVELS_MV["single"] in embvga/thd_level.py.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

vsrc  src   0     dc 0.50 ac 1 sin(0.50 0.1 1meg)
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
save v(src) v(in) v(out)
let high = @vdd[dc]
set previous = 0
foreach code 0 5 10
  alter vsel{$previous} dc = 0
  alter vsel{$code} dc = $&high
  set previous = $code

  * pin over source at the tone
  ac lin 1 1meg 1meg
  let ratio = mag(v(in) / v(src))
  set divider = $&ratio
  destroy

  * two cycles to settle, the last four analysed
  foreach level_mv 60 85 110 135 160 185 210 240 280 330
    let amplitude = $level_mv / 1000 / $divider
    alter @vsrc[sin] = [ 0.50 $&amplitude 1meg ]
    tran 2n 6u 0 2n
    wrdata thd_level_c{$code}_{$level_mv}mv.txt v(in) v(out)
    destroy
  end
end
.endc
.end
