tapstring_dc
* -----------------------------------------------------------------------------
* tapstring_dc.sp    tap string DC steps, leakage and Thevenin resistance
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

* Thevenin probes
itest  0      vgc  0
itest2 0      vg2  0

.control
set num_threads=1
let vcs = vector(11)
let errs = vector(11)
let rths = vector(11)
let vgc_open = 0
let vg2_open = 0
let vg2_err = 0
let istring = 0
let rth_vg2 = 0

* every code alone
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alter vctl$code dc=1
  op
  if $code = 10
    let const.errs[$code] = v(vgc) - v(vg_hi)
  else
    let const.errs[$code] = v(vgc) - v(xdut.tap$code)
  end
  let const.vcs[$code] = v(vgc) - v(vg2)
  let const.vgc_open = v(vgc)

  * 1 uA into vgc
  alter itest dc=1u
  op
  let const.rths[$code] = (v(vgc) - const.vgc_open)/1u
  alter itest dc=0
  alter vctl$code dc=0
end

* vg2 against vg_lo, with code 0
alter vctl0 dc=1
op
let const.vg2_err = v(vg2) - v(vg_lo)
let const.vg2_open = v(vg2)
let const.istring = (v(vg_lo) - v(vglos))/100
alter itest2 dc=1u
op
let const.rth_vg2 = (v(vg2) - const.vg2_open)/1u
setplot const

* figures
let vc0_mv       = vcs[0]*1e3
let vc10_mv      = vcs[10]*1e3
let vc0_fraction = vcs[0]/vcs[10]
let istring_ua   = istring*1e6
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
let tap_err_mv   = vecmax(abs(errs))*1e3
let vg2_err_mv   = abs(vg2_err)*1e3
let rth_max_kohm = vecmax(rths)/1e3
let rth_vg2_kohm = rth_vg2/1e3
print vc0_mv vc10_mv vc0_fraction istring_ua
print step_1_db step_2_db step_3_db step_4_db step_5_db
print step_6_db step_7_db step_8_db step_9_db step_10_db
print tap_err_mv vg2_err_mv
print rth_max_kohm rth_vg2_kohm

* Thevenin resistance of every tap
foreach code 0 1 2 3 4 5 6 7 8 9 10
  let rth_kohm_$code = rths[$code]/1e3
  print rth_kohm_$code
end
.endc
.end
