tapstring_match
* -----------------------------------------------------------------------------
* tapstring_match.sp    step ratios of one mismatch sample
* -----------------------------------------------------------------------------

.include "spice/vga_tap_string.spice"

* supply and references
vdd    vdd    0      {vdd}
vglo   vglos  0      1.25
rglo   vglos  vg_lo  100
vghi   vghis  0      1.50
rghi   vghis  vg_hi  100

* selects, one-hot from the control loop
bsel0  sel0   0  v = v(vdd)*v(ctl0)
bsel1  sel1   0  v = v(vdd)*v(ctl1)
bsel2  sel2   0  v = v(vdd)*v(ctl2)
bsel3  sel3   0  v = v(vdd)*v(ctl3)
bsel4  sel4   0  v = v(vdd)*v(ctl4)
bsel5  sel5   0  v = v(vdd)*v(ctl5)
bsel6  sel6   0  v = v(vdd)*v(ctl6)
bsel7  sel7   0  v = v(vdd)*v(ctl7)
bsel8  sel8   0  v = v(vdd)*v(ctl8)
bsel9  sel9   0  v = v(vdd)*v(ctl9)
bsel10 sel10  0  v = v(vdd)*v(ctl10)
vctl0  ctl0   0  0
vctl1  ctl1   0  0
vctl2  ctl2   0  0
vctl3  ctl3   0  0
vctl4  ctl4   0  0
vctl5  ctl5   0  0
vctl6  ctl6   0  0
vctl7  ctl7   0  0
vctl8  ctl8   0  0
vctl9  ctl9   0  0
vctl10 ctl10  0  0

xdut vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+    vgc vg2 vdd 0 vga_tap_string

* gates of M1 and M2
cm1    vgc    0  1.5p
cm2    vg2    0  1.5p

.control
set num_threads=1
let vcs = vector(11)

* every code alone, one loaded circuit
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alter vctl$code dc=1
  op
  let const.vcs[$code] = v(vgc) - v(vg2)
  alter vctl$code dc=0
end
setplot const

* figures
let vc0_fraction = vcs[0]/vcs[10]
let step_1_db    = 20*log10(vcs[1]/vcs[0])
let step_2_db    = 20*log10(vcs[2]/vcs[1])
let step_3_db    = 20*log10(vcs[3]/vcs[2])
let step_4_db    = 20*log10(vcs[4]/vcs[3])
let step_5_db    = 20*log10(vcs[5]/vcs[4])
let step_6_db    = 20*log10(vcs[6]/vcs[5])
let step_7_db    = 20*log10(vcs[7]/vcs[6])
let step_8_db    = 20*log10(vcs[8]/vcs[7])
let step_9_db    = 20*log10(vcs[9]/vcs[8])
let step_10_db   = 20*log10(vcs[10]/vcs[9])
print vc0_fraction
print step_1_db step_2_db step_3_db step_4_db step_5_db
print step_6_db step_7_db step_8_db step_9_db step_10_db
.endc
.end
