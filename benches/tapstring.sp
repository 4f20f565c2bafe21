embvga tap string bench
* -----------------------------------------------------------------------------
* tapstring.sp    steps of the drawn tap string at every code
* -----------------------------------------------------------------------------
* Vc is vgc less vg2, as M1's and M2's gates see it. Every code is selected
* alone and solved at DC, so the idle switches' leakage is in each figure.

vdd    vdd    0      {vdd}

* references through the receiver's 100 ohm
vglo   vglos  0      1.25
rglo   vglos  vg_lo  100
vghi   vghis  0      1.50
rghi   vghis  vg_hi  100

* selects, one-hot at the supply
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
let errs = vector(11)
let currents = vector(11)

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
  let const.currents[$code] = (v(vghis) - v(vg_hi))/100
  alter vctl$code dc=0
end
setplot const

* one step_db line per step, so that each step is judged
let code = 1
while code < 11
  let step = 20*log10(vcs[code]/vcs[code - 1])
  echo "step_db = $&step"
  let code = code + 1
end

let vc0_mv      = vcs[0]*1e3
let vc10_mv     = vcs[10]*1e3
let vc0_ratio   = vcs[0]/vcs[10]
let istring_ua  = mean(currents)*1e6
let tap_err_uv  = vecmax(abs(errs))*1e6
echo "vc0_mv = $&vc0_mv"
echo "vc10_mv = $&vc10_mv"
echo "vc0_ratio = $&vc0_ratio"
echo "istring_ua = $&istring_ua"
echo "tap_err_uv = $&tap_err_uv"
.endc
.end
