opamp_swing
* -----------------------------------------------------------------------------
* opamp_swing.sp    1 MHz swing and THD in the A3 and A1 placements
* -----------------------------------------------------------------------------
* A3 swings 0.8 V +/- 0.6 V into 2 pF || 10 kohm and Rf. A1 swings
* 0.5 V +/- 0.35 V into R and Ri (0.47 kohm to about 0.5 V), driven through
* 1.4 kohm, the triode resistance at code 10.
* Harmonics 1 to 9 are the Fourier sums over the last two periods, on a
* uniform grid with the repeated end point dropped.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
vocm   vocm   0      0.8
vvg3   vg3    0      0.55
vcm    vcm    0      0.5
xbias  ib3    ib1    ibx3   ibx4   vdd    0      vga_bias
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A3, differential drive of 100 mV peak at o2 - o1, Rf/Ri = 6 as in the
* triode pair
vo1    o1     0      sin(0.5 -0.05 1meg)
vo2    o2     0      sin(0.5  0.05 1meg)
xa3    p3     n3     out3   ib3    vdd    0      vga_opamp
xri3na o1     n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3nb o1     n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3na n3     f3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nb f3a    f3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nc f3b    f3c    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nd f3c    out3   0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xrf3ne f3c    out3   0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xri3pa o2     p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3pb o2     p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pa p3     g3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pb g3a    g3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pc g3b    vocm3  0      sky130_fd_pr__res_high_po  w=5.73 l=34
rocm3  vocm3  vocm   100
xrl3   out3   0      0      sky130_fd_pr__res_high_po  w=1.41 l=42.2
cl3    out3   0      2p

* A1, 0.544 V peak through 1.4 kohm for 0.35 V at the output
vdrv   drive  0      sin(0.5 0.5444 1meg)
xa1    vcm    n1     out1   ib1    vdd    0      vga_opamp
xrin1  drive  n1     0      sky130_fd_pr__res_high_po  w=5.73 l=23.4
xrf1   out1   n1     0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xcf1   out1   n1     sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xri1   out1   vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35

.control
tran 2.5n 6u 4u 2.5n
linearize v(out3) v(out1)
let last = length(time) - 2
let t = time[0,last]

* A3
let y = v(out3)[0,last]
meas tran a3_out_max max v(out3)
meas tran a3_out_min min v(out3)
let y = y - mean(y)
let k = 1
let hsum = 0
while k < 10
  let c = 2*mean(y*cos(2*pi*k*1e6*t))
  let s = 2*mean(y*sin(2*pi*k*1e6*t))
  let mag = sqrt(c*c + s*s)
  if k = 1
    let fund = mag
  else
    let hsum = hsum + mag*mag
  end
  if k = 2
    let h2 = mag
  end
  if k = 3
    let h3 = mag
  end
  let k = k + 1
end
let a3_amplitude = fund
let a3_thd_pct = 100*sqrt(hsum)/fund
let a3_hd2_pct = 100*h2/fund
let a3_hd3_pct = 100*h3/fund
print a3_amplitude a3_thd_pct a3_hd2_pct a3_hd3_pct

* A1
let y = v(out1)[0,last]
meas tran a1_out_max max v(out1)
meas tran a1_out_min min v(out1)
let y = y - mean(y)
let k = 1
let hsum = 0
while k < 10
  let c = 2*mean(y*cos(2*pi*k*1e6*t))
  let s = 2*mean(y*sin(2*pi*k*1e6*t))
  let mag = sqrt(c*c + s*s)
  if k = 1
    let fund = mag
  else
    let hsum = hsum + mag*mag
  end
  if k = 2
    let h2 = mag
  end
  if k = 3
    let h3 = mag
  end
  let k = k + 1
end
let a1_amplitude = fund
let a1_thd_pct = 100*sqrt(hsum)/fund
let a1_hd2_pct = 100*h2/fund
let a1_hd3_pct = 100*h3/fund
print a1_amplitude a1_thd_pct a1_hd2_pct a1_hd3_pct
.endc

.end
