embvga_diff gain bench
* -----------------------------------------------------------------------------
* gain.sp    differential gain of every code at 100 kHz
* -----------------------------------------------------------------------------
* Codes are set by altering the select sources inside one loaded circuit,
* never by reset, so a mismatch sample stays one chip for all eleven codes.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

* supplies and references
vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
* The single-ended gain bench starts every operating point at gmin stepping
* with KLU, which cut its time with the same figures.
option klu noopiter
let high = @vdd[dc]
let gains = vector(12)
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end
  ac lin 1 100k 100k
  let gains[code] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy
  let code = code + 1
end

* code 0 again, to show the sample did not change
alter vsel10 dc = 0
alter vsel0 dc = $&high
ac lin 1 100k 100k
let gains[11] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))

let code = 1
dowhile code < 11
  let step = gains[code] - gains[code - 1]
  echo "step_db = $&step"
  let code = code + 1
end
let full = gains[10]
let first = gains[0]
let again = gains[11]
echo "full_scale_db = $&full"
echo "code0_db = $&first"
echo "code0_again_db = $&again"
.endc
.end
