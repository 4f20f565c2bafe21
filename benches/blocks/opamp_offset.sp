opamp_offset
* -----------------------------------------------------------------------------
* opamp_offset.sp    input offset, follower and A3 placement
* -----------------------------------------------------------------------------
* DC levels come from the end of a short transient, because a failed
* operating point would pass silently into a transient one.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
vcm    vcm    0      0.5
vocm   vocm   0      0.8
xbias  ibf    ib3    ibx3   ibx4   vdd    0      vga_bias
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower at the transimpedance common mode
xf     vcm    outf   outf   ibf    vdd    0      vga_opamp
cf     outf   0      3p

* A3 with both inputs at 0.5 V, Rf/Ri = 6 as in the triode pair, 2 pF || 10 kohm
xa3    p3     n3     out3   ib3    vdd    0      vga_opamp
xri3na vcm    n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3nb vcm    n3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3na n3     f3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nb f3a    f3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nc f3b    f3c    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3nd f3c    out3   0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xrf3ne f3c    out3   0      sky130_fd_pr__res_high_po  w=5.73 l=2.31
xri3pa vcm    p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xri3pb vcm    p3     0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pa p3     g3a    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pb g3a    g3b    0      sky130_fd_pr__res_high_po  w=5.73 l=34
xrf3pc g3b    vocm3  0      sky130_fd_pr__res_high_po  w=5.73 l=34
rocm3  vocm3  vocm   100
xrl3   out3   0      0      sky130_fd_pr__res_high_po  w=1.41 l=42.2
cl3    out3   0      2p

.control
tran 10n 4u
meas tran follower_v find v(outf) at=4u
meas tran a3_v find v(out3) at=4u
let offset_mv = (follower_v - 0.5)*1000
let a3_output_mv = (a3_v - 0.8)*1000
let a3_input_mv = a3_output_mv/7
print offset_mv a3_output_mv a3_input_mv
.endc

.end
