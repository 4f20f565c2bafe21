embvga_diff first-stage stability bench
* -----------------------------------------------------------------------------
* stage1.sp    first-stage common-mode loop of the op-amp
* -----------------------------------------------------------------------------
* Written by scripts/diff_stability_deck.py --stage1. Edit the script, not
* this file.
*
* The first stage holds its own common mode through its loads' gates,
* a loop inside the drawn op-amp that its extracted netlist cannot
* break. The channel runs on a probe copy of spice/vga_fdopamp.spice with
* the loop broken at ncm, inside a probe copy of spice/vga_diff_core.spice
* beside the drawn CMFB cell, and cmc is held still by chold. The drawn
* op-amp's loops are judged on the extracted core by its peaking.
* Loop gain follows Tian: a voltage and a current injection at the
* break, each in its own ac run.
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
.subckt vga_fdopamp_probe inp inn outp outn cmc pbias ib vdd vss ncm_drive ncm
xnref ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpb pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=20 ad=72.5 as=79.75 pd=522 ps=574
xinp n1n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=12 ad=87 as=101.5 pd=612 ps=714
xinn n1p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=12 ad=87 as=101.5 pd=612 ps=714
xld1 n1n ncm vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xld2 n1p ncm vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xrm1 n1n nm1 vss sky130_fd_pr__res_high_po w=1.41 l=102.5
xrm2 nm1 ncm_drive vss sky130_fd_pr__res_high_po w=1.41 l=102.5
xrm3 n1p nm3 vss sky130_fd_pr__res_high_po w=1.41 l=102.5
xrm4 nm3 ncm_drive vss sky130_fd_pr__res_high_po w=1.41 l=102.5
xlc1 n1n cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlc2 n1p cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnop outp n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=6 ad=8.265 as=11.02 pd=58.74 ps=78.32
xnon outn n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=57 l=1 nf=6 ad=8.265 as=11.02 pd=58.74 ps=78.32
xpop outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=12 ad=43.5 as=50.75 pd=306 ps=357
xpon outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=12 ad=43.5 as=50.75 pd=306 ps=357
xccp outp czp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrzp czp n1n vss sky130_fd_pr__res_high_po w=5.73 l=15
xccn outn czn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrzn czn n1p vss sky130_fd_pr__res_high_po w=5.73 l=15
.ends vga_fdopamp_probe

.subckt vga_diff_core_probe inp inn g1 g2 outp outn vcm body ib vdd vss ncm_drive ncm
xquad inp inn g1 g2 xa xb outp outn body vdd vss vga_quad
xamp xa xb outp outn cmc pbias ib vdd vss ncm_drive ncm vga_fdopamp_probe
xcmfb outp outn vcm cmc pbias vdd vss vga_cmfb
.ends vga_diff_core_probe

.subckt vga_diff_channel_probe inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss ncm_drive ncm
xcore inp inn vgc vg2 outp outn vcm vcm ib1 vdd vss ncm_drive ncm vga_diff_core_probe
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd vss vga_tap_string
xbias ib1 ib2 ib3 ib4 vdd vss vga_bias
.ends vga_diff_channel_probe

* channel and loop probes
xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 pxm ncm vga_diff_channel_probe
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring
xcorewire xdut.xcore.xa xdut.xcore.xb 0 vga_diff_core_probe_wiring
vim   pxm ncm  dc 0 ac 0
iim   0   pxm  dc 0 ac 0

* cmc held still, which opens the CMFB loop
chold xdut.xcore.cmc 0 1

.control
set num_threads=1
option klu noopiter
save v(pxm) vim#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code = 10
    alter vsel10 dc = $&high
    alter vsel0 dc = 0
  end
  destroy all
  alter vim ac = 1
  ac dec 20 1k 2g
  set voltage_run = $curplot
  alter vim ac = 0
  alter iim ac = 1
  ac dec 20 1k 2g
  alter iim ac = 0
  let vv = {$voltage_run}.v(pxm)
  let vi = {$voltage_run}.i(vim)
  let iv = v(pxm)
  let ii = i(vim)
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
  echo "first-stage common-mode loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, loop gain at 1 kHz $&dc_gain dB"
  let code = code + 10
end
.endc
.end
