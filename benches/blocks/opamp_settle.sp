opamp_settle
* -----------------------------------------------------------------------------
* opamp_settle.sp    step settling in the A3 and A1 placements
* -----------------------------------------------------------------------------
* A slow bias node in the output stage shows as a tail after a step in the
* load current, so each output is compared with its own value 20 us after
* the step. The limit is 0.05 % of the step, tens of microvolts, so the
* deck tightens reltol and vntol well below their defaults.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1
.option reltol=1e-6 abstol=1e-13 vntol=1e-8

vdd    vdd    0      {vdd}
vocm   vocm   0      0.8
vvg3   vg3    0      0.55
vcm    vcm    0      0.5
xbias  ib3    ib1    ibx3   ibx4   vdd    0      vga_bias
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* A3, one arm stepped by 20 mV, Rf/Ri = 6 as in the triode pair, 2 pF || 10 kohm
* -----------------------------------------------------------------------------
vo1    o1     0      0.5
vo2    o2     0      pwl(0 0.5 1u 0.5 1.001u 0.52)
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

* -----------------------------------------------------------------------------
* A1, drive stepped by 0.2 V through 1.4 kohm, R and Cf, Ri to 0.55 V
* -----------------------------------------------------------------------------
* The drive step is ten times the A3 arm step so that both outputs move by
* a similar 0.12 to 0.13 V.
vdrv   drive  0      pwl(0 0.5 1u 0.5 1.001u 0.7)
xa1    vcm    n1     out1   ib1    vdd    0      vga_opamp
xrin1  drive  n1     0      sky130_fd_pr__res_high_po  w=5.73 l=23.4
xrf1   out1   n1     0      sky130_fd_pr__res_high_po  w=5.73 l=14.6
xcf1   out1   n1     sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xri1   out1   vg3    0      sky130_fd_pr__res_high_po  w=5.73 l=16.35

.control
save v(out3) v(out1)
tran 1n 21u 0 2n

* A3
meas tran a3_start find v(out3) at=0.99u
meas tran a3_final find v(out3) at=21u
let a3_error = 100*abs(v(out3) - a3_final)/abs(a3_final - a3_start)
meas tran a3_settle_pct max a3_error from=2u to=21u
let a3_step_mv = 1000*(a3_final - a3_start)
print a3_step_mv a3_settle_pct

* A1
meas tran a1_start find v(out1) at=0.99u
meas tran a1_final find v(out1) at=21u
let a1_error = 100*abs(v(out1) - a1_final)/abs(a1_final - a1_start)
meas tran a1_settle_pct max a1_error from=2u to=21u
let a1_step_mv = 1000*(a1_final - a1_start)
print a1_step_mv a1_settle_pct
.endc

.end
