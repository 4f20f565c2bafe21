embvga_diff input impedance bench
* -----------------------------------------------------------------------------
* zin.sp    differential input impedance and gain of every code
* -----------------------------------------------------------------------------
* Codes are set by altering the select sources inside one loaded circuit, as
* in the gain bench. Each pin's current is the current that leaves its own
* source, so the wiring's cw1 and cw2 count in Zin. The differential
* impedance is v(inp) - v(inn) over the differential current (ip - in)/2.
* The common-mode impedance is that of both pins tied together, vic over
* ip + in, read at code 10 with both sources in phase.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50

.include "benches/fixture/code0.sp"

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
option klu noopiter
let high = @vdd[dc]

* differential drive, every code
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  foreach point 100k 1meg
    ac lin 1 $point $point
    let vid = v(inp) - v(inn)
    let zin = vid / ((i(vsrcn) - i(vsrcp)) / 2)
    let zin_ohm = mag(zin)
    let zin_deg = 180 / pi * cph(zin)
    let pin_db = db((v(outp) - v(outn)) / vid)
    let source_db = db((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
    echo "zin_ohm_c{$&code}_$point = $&zin_ohm"
    echo "zin_deg_c{$&code}_$point = $&zin_deg"
    echo "gain_pin_db_c{$&code}_$point = $&pin_db"
    echo "gain_source_db_c{$&code}_$point = $&source_db"
    destroy
  end

  let code = code + 1
end

* common-mode drive at code 10
alter @vsrcn[acphase] = 0
foreach point 100k 1meg
  ac lin 1 $point $point
  let vic = (v(inp) + v(inn)) / 2
  let zcm = vic / (-(i(vsrcp) + i(vsrcn)))
  let zcm_ohm = mag(zcm)
  let zcm_deg = 180 / pi * cph(zcm)
  let cm_db = db((v(outp) + v(outn)) / 2 / vic)
  echo "zcm_ohm_c10_$point = $&zcm_ohm"
  echo "zcm_deg_c10_$point = $&zcm_deg"
  echo "cm_gain_db_c10_$point = $&cm_db"
  destroy
end
.endc
.end
