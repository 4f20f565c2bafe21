embvga_diff supply rejection bench
* -----------------------------------------------------------------------------
* psrr.sp    supply rejection at 1 MHz, codes 10 and 0
* -----------------------------------------------------------------------------
* The ac source on vdd reaches every block through its supply pin. The
* asserted select is driven from the register's supply, so it carries the
* same ripple. The references and vss stay quiet. A symmetric channel turns
* none of the ripple differential, so the differential figure is read over
* the mismatch samples, and the common-mode one at every corner.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
let high = @vdd[dc]
foreach code 10 0
  if $code = 0
    alter vsel10 dc = 0
    alter @vsel10[acmag] = 0
    alter vsel0 dc = $&high
  end

  * signal gain from the input pins
  alter @vsrcp[acmag] = 0.5
  alter @vsrcn[acmag] = 0.5
  alter @vdd[acmag] = 0
  alter @vsel{$code}[acmag] = 0
  ac lin 1 1meg 1meg
  let signal_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set signal = $&signal_db

  * supply gain, in a new plot, so the signal gain is kept in a variable
  alter @vsrcp[acmag] = 0
  alter @vsrcn[acmag] = 0
  alter @vdd[acmag] = 1
  alter @vsel{$code}[acmag] = 1
  ac lin 1 1meg 1meg
  let supply_db = db((v(outp) - v(outn)) / v(vdd))
  let psrr_db = $signal - supply_db
  let supply_cm_db = db((v(outp) + v(outn)) / 2 / v(vdd))
  let supply_cm_deg = 180 / pi * cph((v(outp) + v(outn)) / 2 / v(vdd))

  echo "gain_pin_db_c$code = $signal"
  echo "supply_gain_db_c$code = $&supply_db"
  echo "psrr_db_c$code = $&psrr_db"
  echo "psrr_db = $&psrr_db"
  echo "supply_cm_deg_c$code = $&supply_cm_deg"
  echo "supply_cm_db_c$code = $&supply_cm_db"
  echo "supply_cm_db = $&supply_cm_db"
end
.endc
.end
