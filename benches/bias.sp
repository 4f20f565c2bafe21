embvga bias bench
* -----------------------------------------------------------------------------
* bias.sp    bias block alone on a 10 us supply ramp
* -----------------------------------------------------------------------------
* Each output feeds the op-amp's own bias diode, so the block starts into its
* real load. This is the short start-up bench that faults aim at; the
* channel's startup bench shows the same start-up with every block in place.

vdd   vdd   0     pwl(0 0 10u {vdd})
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias

* op-amp bias inputs, as xnref of vga_opamp
xl1   ib1  ib1  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2   ib2  ib2  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3   ib3  ib3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4   ib4  ib4  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 40u uic
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran final avg iref from=38u to=40u
meas tran output avg iout from=38u to=40u
let outside = abs(iref / final - 1) gt 0.02
let last_outside = time * outside
meas tran settled max last_outside
let time_us = settled * 1e6
let iref_ua = final * 1e6
let iout_ua = output * 1e6
echo "time_us = $&time_us"
echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout_ua"
.endc
.end
