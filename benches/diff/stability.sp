embvga_diff stability bench
* -----------------------------------------------------------------------------
* stability.sp    differential and common-mode loops of the TIA
* -----------------------------------------------------------------------------
* Written by scripts/diff_stability_deck.py. Edit the script, not this file.
*
* The TIA's loops close inside vga_diff_core, so the channel runs on a
* probe copy of spice/vga_diff_core.spice, with the quad's schematic
* beside the drawn op-amp and CMFB cells. The differential loop is broken
* where the op-amp's outputs leave it, with the quad, R and Cf beyond the
* break, and the CMFB loop at cmc, between the CMFB cell and the op-amp.
* Loop gain follows Tian: a voltage and a current injection at the
* break, each in its own ac run.
* The differential loop takes equal injections of
* opposite sign on the two sides and reads the half differences, which
* leaves the common mode still.
* Phase margin is 180 deg plus the loop-gain phase at the unity crossing.

.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code0.sp"

* each pin from its own 50 ohm
vsrcp srcp  0     dc 0.50
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50
rsrcn srcn  inn   50

* probe copies
.subckt vga_diff_core_probe inp inn g1 g2 outp outn vcm body ib vdd vss outp_drive outn_drive cmc_drive cmc
xquad inp inn g1 g2 xa xb outp outn body vdd vss vga_quad
xamp xa xb outp_drive outn_drive cmc pbias ib vdd vss vga_fdopamp
xcmfb outp outn vcm cmc_drive pbias vdd vss vga_cmfb
.ends vga_diff_core_probe

.subckt vga_diff_channel_probe inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss outp_drive outn_drive cmc_drive cmc
xcore inp inn vgc vg2 outp outn vcm vcm ib1 vdd vss outp_drive outn_drive cmc_drive cmc vga_diff_core_probe
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd vss vga_tap_string
xbias ib1 ib2 ib3 ib4 vdd vss vga_bias
.ends vga_diff_channel_probe

* channel and loop probes
xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 pxp pxn pxc cmc vga_diff_channel_probe
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring
xcorewire xdut.xcore.xa xdut.xcore.xb 0 vga_diff_core_probe_wiring
vip   pxp outp  dc 0 ac 0
iip   0   pxp  dc 0 ac 0
vin   pxn outn  dc 0 ac 0
iin   0   pxn  dc 0 ac 0
vic   pxc cmc  dc 0 ac 0
iic   0   pxc  dc 0 ac 0

.control
set num_threads=1
option klu noopiter
save v(pxp) v(pxn) v(pxc) vip#branch vin#branch vic#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  * differential loop, opposite injections on the two sides
  destroy all
  alter vip ac = 1
  alter vin ac = -1
  ac dec 20 1k 2g
  set voltage_run = $curplot
  alter vip ac = 0
  alter vin ac = 0
  alter iip ac = 1
  alter iin ac = -1
  ac dec 20 1k 2g
  alter iip ac = 0
  alter iin ac = 0
  let vv = ({$voltage_run}.v(pxp) - {$voltage_run}.v(pxn)) / 2
  let vi = ({$voltage_run}.i(vip) - {$voltage_run}.i(vin)) / 2
  let iv = (v(pxp) - v(pxn)) / 2
  let ii = (i(vip) - i(vin)) / 2
  let loop_gain = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
  let magnitude = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  meas ac crossing when magnitude=0 fall=1
  meas ac crossing_phase find phase when magnitude=0 fall=1
  meas ac dc_gain find magnitude at=1k
  let pm = 180 + crossing_phase
  let pm = pm - 360*floor((pm + 180)/360)
  let crossing_mhz = crossing / 1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&crossing_mhz"
  echo "differential loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, loop gain at 1 kHz $&dc_gain dB"

  * CMFB loop at the ends of the range
  if code = 0 | code = 10
    destroy all
    alter vic ac = 1
    ac dec 20 1k 2g
    set voltage_run = $curplot
    alter vic ac = 0
    alter iic ac = 1
    ac dec 20 1k 2g
    alter iic ac = 0
    let vv = {$voltage_run}.v(pxc)
    let vi = {$voltage_run}.i(vic)
    let iv = v(pxc)
    let ii = i(vic)
    let loop_gain = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
    let magnitude = db(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    meas ac crossing when magnitude=0 fall=1
    meas ac crossing_phase find phase when magnitude=0 fall=1
    meas ac dc_gain find magnitude at=1k
    let pm = 180 + crossing_phase
    let pm = pm - 360*floor((pm + 180)/360)
    let crossing_mhz = crossing / 1e6
    echo "cm_pm_deg = $&pm"
    echo "cm_ugf_mhz = $&crossing_mhz"
    echo "CMFB loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, loop gain at 1 kHz $&dc_gain dB"

    * The loop's phase passes -135 deg at or below its lowest non-dominant
    * pole, which must stay above three times its crossover.
    meas ac pole when phase=-135 fall=1
    let pole_mhz = pole / 1e6
    let pole_ratio = pole / crossing
    echo "cm_pole_mhz = $&pole_mhz"
    echo "cm_pole_ratio = $&pole_ratio"
  end
  let code = code + 1
end
.endc
.end
