opamp_loop
* -----------------------------------------------------------------------------
* opamp_loop.sp    loop gain of the op-amp in its four places
* -----------------------------------------------------------------------------
* Each loop is broken at the op-amp output by Middlebrook's double injection,
* so the loading of the network on the output and of the output on the
* network both stay in. T = (Tv*Ti - 1)/(Tv + Ti + 2).

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

* supply, references and bias currents
vdd    vdd    0      {vdd}
vcm    vcm    0      0.5
vvg3   vg3    0      0.55
vocm   vocm   0      0.8
vinput input0 0      0.5
rsrc   input0 input  50
vcode0 gcode0 0      1.275
vcode9 gcode9 0      1.5
xbias1 ibf    ib3    ib1a   ib1b   vdd    0      vga_bias
xbias2 ib4    ibda   ibdb   ibx    vdd    0      vga_bias
xlibx  ibx    ibx    0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Unity follower into 3 pF
* -----------------------------------------------------------------------------
xf     vocm   yf     xf     ibf    vdd    0      vga_opamp
vsf    yf     xf     dc 0 ac 0
iif    0      yf     dc 0 ac 0
cf     yf     0      3p

* -----------------------------------------------------------------------------
* A3, difference amplifier, Rf/Ri = 6, 2 pF || 10 kohm
* -----------------------------------------------------------------------------
* Ri is two 2 kohm units in parallel and Rf three in series, with R4's
* 100 ohm pair on the inverting side and vocm's 100 ohm on the other, as in
* the triode pair.
xa3    p3     n3     x3     ib3    vdd    0      vga_opamp
vs3    y3     x3     dc 0 ac 0
ii3    0      y3     dc 0 ac 0
xri3na vcm    n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3nb vcm    n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3na n3     f3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nb f3a    f3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nc f3b    f3c    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nd f3c    y3     0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xrf3ne f3c    y3     0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xri3pa vcm    p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3pb vcm    p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pa p3     g3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pb g3a    g3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pc g3b    vocm3  0      sky130_fd_pr__res_high_po  w=5.73 l=34
rocm3  vocm3  vocm   100
xrl3   y3     0      0      sky130_fd_pr__res_high_po  w=1.41 l=42.2
cl3    y3     0      2p

* -----------------------------------------------------------------------------
* A1 at codes 0 and 10, triode device, R 0.9 kohm with Cf 0.5 pF, Ri 1 kohm
* -----------------------------------------------------------------------------
* The triode device copies the triode pair (four 6/5 fingers, body at vcm).
* Code 0 gives about 2.4 kohm at inn, code 10 about 1.4 kohm.
xa1a   vcm    n1a    x1a    ib1a   vdd    0      vga_opamp
vs1a   y1a    x1a    dc 0 ac 0
ii1a   0      y1a    dc 0 ac 0
xm1a   input  gcode0 n1a    vcm    sky130_fd_pr__nfet_01v8_lvt  w=24 l=5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xr1a   y1a    n1a    0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xc1a   y1a    n1a    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xri1a  y1a    vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35

xa1b   vcm    n1b    x1b    ib1b   vdd    0      vga_opamp
vs1b   y1b    x1b    dc 0 ac 0
ii1b   0      y1b    dc 0 ac 0
xm1b   input  gcode9 n1b    vcm    sky130_fd_pr__nfet_01v8_lvt  w=24 l=5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xr1b   y1b    n1b    0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xc1b   y1b    n1b    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xri1b  y1b    vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35

* -----------------------------------------------------------------------------
* A4, unity inverting, 2 kohm and 2 kohm, driving the inp pins of A1 and A2
* -----------------------------------------------------------------------------
xa4    vcm    n4     x4     ib4    vdd    0      vga_opamp
vs4    y4     x4     dc 0 ac 0
ii4    0      y4     dc 0 ac 0
xr4i   input  n4     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xr4f   y4     n4     0      sky130_fd_pr__res_high_po  w=5.73 l=34

* loads, two transimpedance stages at code 10
xda    y4     nda    oda    ibda   vdd    0      vga_opamp
xmda   input  gcode9 nda    vcm    sky130_fd_pr__nfet_01v8_lvt  w=24 l=5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrda   oda    nda    0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xcda   oda    nda    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xrida  oda    vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35
xdb    y4     ndb    odb    ibdb   vdd    0      vga_opamp
xmdb   input  gcode9 ndb    vcm    sky130_fd_pr__nfet_01v8_lvt  w=24 l=5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrdb   odb    ndb    0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xcdb   odb    ndb    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xridb  odb    vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35

.control
save all

* follower
alter vsf ac=1
ac dec 40 10 2g
let tv = -v(xf)/v(yf)
alter vsf ac=0
alter iif ac=1
ac dec 40 10 2g
let ti = i(vsf)/(1 - i(vsf))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac follower_gain_db find tdb at=100
meas ac follower_t5 find tdb at=5e6
meas ac follower_fc when tdb=0 fall=1
meas ac follower_phase find tph when tdb=0 fall=1
let follower_gbw_mhz = 5*10^(follower_t5/20)
let follower_pm_deg = 180 + follower_phase
print follower_gbw_mhz follower_pm_deg
alter iif ac=0

* A3
alter vs3 ac=1
ac dec 40 10 2g
let tv = -v(x3)/v(y3)
alter vs3 ac=0
alter ii3 ac=1
ac dec 40 10 2g
let ti = i(vs3)/(1 - i(vs3))
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a3_loop_db find tdb at=100
meas ac a3_fc when tdb=0 fall=1
meas ac a3_phase find tph when tdb=0 fall=1
let a3_gain_db = a3_loop_db + 20*log10(7)
let a3_pm_deg = 180 + a3_phase
print a3_gain_db a3_pm_deg
alter ii3 ac=0

* A1 at code 0
alter vs1a ac=1
ac dec 40 10 2g
let tv = -v(x1a)/v(y1a)
alter vs1a ac=0
alter ii1a ac=1
ac dec 40 10 2g
let ti = i(vs1a)/(1 - i(vs1a))
let tl = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a1_code0_fc when tdb=0 fall=1
meas ac a1_code0_phase find tph when tdb=0 fall=1
let a1_code0_pm_deg = 180 + a1_code0_phase
print a1_code0_pm_deg
alter ii1a ac=0

* A1 at code 10
alter vs1b ac=1
ac dec 40 10 2g
let tv = -v(x1b)/v(y1b)
alter vs1b ac=0
alter ii1b ac=1
ac dec 40 10 2g
let ti = i(vs1b)/(1 - i(vs1b))
let tl = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a1_code10_fc when tdb=0 fall=1
meas ac a1_code10_phase find tph when tdb=0 fall=1
let a1_code10_pm_deg = 180 + a1_code10_phase
print a1_code10_pm_deg
alter ii1b ac=0

* A4
alter vs4 ac=1
ac dec 40 10 2g
let tv = -v(x4)/v(y4)
alter vs4 ac=0
alter ii4 ac=1
ac dec 40 10 2g
let ti = i(vs4)/(1 - i(vs4))
let tl = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a4_fc when tdb=0 fall=1
meas ac a4_phase find tph when tdb=0 fall=1
let a4_pm_deg = 180 + a4_phase
print a4_pm_deg
.endc

.end
