embvga input impedance bench
* -----------------------------------------------------------------------------
* zin.sp    input impedance and gain of every code
* -----------------------------------------------------------------------------
* Codes are set by altering the select sources inside one loaded circuit,
* never by reset, as in the gain bench. The pin current is the current that
* leaves the source, so cw1 and the core both count in Zin.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50

.include "benches/fixture/code0.sp"

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  foreach point 100k 1meg
    ac lin 1 $point $point
    let zin = v(in) / (-i(vsrc))
    let zin_ohm = mag(zin)
    let zin_deg = 180 / pi * cph(zin)
    let pin_db = db(v(out) / v(in))
    let source_db = db(v(out) / v(src))
    echo "zin_ohm_c{$&code}_$point = $&zin_ohm"
    echo "zin_deg_c{$&code}_$point = $&zin_deg"
    echo "gain_pin_db_c{$&code}_$point = $&pin_db"
    echo "gain_source_db_c{$&code}_$point = $&source_db"
  end

  destroy
  let code = code + 1
end
.endc
.end
