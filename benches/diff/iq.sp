embvga_diff image rejection bench
* -----------------------------------------------------------------------------
* iq.sp    I and Q differential channel match at 1 MHz, codes 0 and 10
* -----------------------------------------------------------------------------
* Two channels on the same supply and references, so each mismatch sample
* draws them apart as a pair of chips would be. Codes are set by altering the
* select sources inside one loaded circuit, never by reset, so both codes
* read the same pair.

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

* supplies and references, with the loads on outp and outn
vdd      vdd    0      {vdd}
.include "benches/fixture/diff_references.sp"

* next stage, on outp_q and outn_q
rloadp_q outp_q 0      10k
cloadp_q outp_q 0      2p
rloadn_q outn_q 0      10k
cloadn_q outn_q 0      2p

* one source in antiphase about vcm, each pin from its own 50 ohm
vsrcp    srcp   0      dc 0.50 ac 0.5
vsrcn    srcn   0      dc 0.50 ac 0.5 180
rsrcp    srcp   inp    50
rsrcn    srcn   inn    50
rsrcp_q  srcp   inp_q  50
rsrcn_q  srcn   inn_q  50

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

* I and Q channels
xdut     inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire    inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring
xdut_q   inp_q inn_q outp_q outn_q vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire_q  inp_q inn_q outp_q outn_q vcm xdut_q.vgc xdut_q.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
* The single-ended gain bench starts every operating point at gmin stepping
* with KLU, which cut its time with the same figures.
option klu noopiter
save v(inp) v(inn) v(outp) v(outn) v(inp_q) v(inn_q) v(outp_q) v(outn_q)
let high = @vdd[dc]

* results of codes 0 and 10, kept in the constant plot
let gain = vector(2)
let gain_match = vector(2)
let phase_match = vector(2)
let rejection = vector(2)
let measured = vector(2) * 0

let index = 0
foreach code 0 10
  if $code = 10
    alter vsel0 dc = 0
    alter vsel10 dc = $&high
  end

  * ratio of the differential pin gains, I over Q
  ac lin 1 1meg 1meg
  let gain_i = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
  let ratio = gain_i / gain_q
  let magnitude = mag(ratio)
  let phase = ph(ratio)

  * The lower term is written as (1 - g)^2 + 4 g sin^2(phi/2) to keep its
  * precision near a match, and floored at 1e-15 because a pair without
  * mismatch makes it zero. The figure then tops out near 156 dB.
  let upper = 1 + 2 * magnitude * cos(phase) + magnitude^2
  let lower = (1 - magnitude)^2 + 4 * magnitude * sin(phase / 2)^2
  if lower < 1e-15
    let lower = 1e-15
  end

  * A failed ac leaves no vectors, so every line that reads them fails and
  * measured stays 0 for that code.
  let gain[index] = db(gain_i)
  let gain_match[index] = db(magnitude)
  let phase_match[index] = 180 / pi * phase
  let rejection[index] = 10 * log10(upper / lower)
  let measured[index] = length(frequency)
  destroy
  let index = index + 1
end

* figures, printed only when both codes were read in this run
if measured[0] = 1 & measured[1] = 1
  let index = 0
  foreach code 0 10
    let gain_db = gain[index]
    let match_db = gain_match[index]
    let match_deg = phase_match[index]
    let irr = rejection[index]
    echo "gain_db_c$code = $&gain_db"
    echo "gain_match_db_c$code = $&match_db"
    echo "phase_match_deg_c$code = $&match_deg"
    echo "irr_db_c$code = $&irr"
    let index = index + 1
  end
  let worst = vecmin(rejection)
  echo "irr_db = $&worst"
else
  echo "iq: a code was not read, no figures printed"
end
.endc
.end
