embvga supply rejection bench
* -----------------------------------------------------------------------------
* psrr.sp    supply rejection at 1 MHz, codes 10 and 0
* -----------------------------------------------------------------------------
* The ac source on vdd reaches every block through its supply pin. The
* asserted select is driven from the register's supply, so it carries the
* same ripple. The references and vss stay quiet.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
let high = @vdd[dc]
foreach code 10 0
  if $code = 0
    alter vsel10 dc = 0
    alter @vsel10[acmag] = 0
    alter vsel0 dc = $&high
  end

  * signal gain from the input pin
  alter @vsrc[acmag] = 1
  alter @vdd[acmag] = 0
  alter @vsel{$code}[acmag] = 0
  ac lin 1 1meg 1meg
  let signal_db = db(v(out) / v(in))
  set signal = $&signal_db

  * supply gain, in a new plot, so the signal gain is kept in a variable
  alter @vsrc[acmag] = 0
  alter @vdd[acmag] = 1
  alter @vsel{$code}[acmag] = 1
  ac lin 1 1meg 1meg
  let supply_db = db(v(out) / v(vdd))
  let supply_deg = 180 / pi * cph(v(out) / v(vdd))
  let psrr_db = $signal - supply_db

  echo "gain_pin_db_c$code = $signal"
  echo "supply_gain_db_c$code = $&supply_db"
  echo "supply_gain_deg_c$code = $&supply_deg"
  echo "psrr_db_c$code = $&psrr_db"
end
.endc
.end
