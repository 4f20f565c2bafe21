embvga drawn bias start-up bench
* -----------------------------------------------------------------------------
* bias_start.sp    extracted bias alone on a 10 us supply ramp
* -----------------------------------------------------------------------------
* Each output feeds a copy of the op-amp's own bias diode, so the block starts
* into its real load. The currents are read in those loads, because the
* block's own devices are renumbered by extraction.

vdd   vdd   0     pwl(0 0 10u {vdd})
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias

* op-amp bias inputs, as xnref of vga_opamp
xl1   ib1  ib1  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2   ib2  ib2  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3   ib3  ib3  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4   ib4  ib4  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.xl3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl4.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 40u uic

* output currents and their final values
let i1 = @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
let i2 = @m.xl2.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = @m.xl3.msky130_fd_pr__nfet_01v8_lvt[id]
let i4 = @m.xl4.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran final1 avg i1 from=38u to=40u
meas tran final2 avg i2 from=38u to=40u
meas tran final3 avg i3 from=38u to=40u
meas tran final4 avg i4 from=38u to=40u

* last time any output is outside 2% of its final value
let outside = (abs(i1 / final1 - 1) gt 0.02) + (abs(i2 / final2 - 1) gt 0.02)
+           + (abs(i3 / final3 - 1) gt 0.02) + (abs(i4 / final4 - 1) gt 0.02)
let last_outside = time * (outside gt 0)
meas tran settled max last_outside

compose finals values $&final1 $&final2 $&final3 $&final4
let time_us = settled * 1e6
let iout_ua = vecmin(finals) * 1e6
echo "time_us = $&time_us"
echo "iout_ua = $&iout_ua"
.endc
.end
