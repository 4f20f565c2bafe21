embvga op-amp common-mode rejection in the A3 configuration
* -----------------------------------------------------------------------------
* opamp_cmrr.sp    common-mode gain of the A3 configuration
* -----------------------------------------------------------------------------
* Both resistor arms take the same input, so with matched units any output is
* the op-amp's own common-mode error, times the noise gain of 7. R4's 100 ohm
* pair of units sits in both feedback arms, where on the vocm side it stands
* for the reference's source resistance, to keep the arms matched.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
vdd vdd 0 {vdd}
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias
vcm c 0 dc 0.5 ac 1
xri1 c dn 0 sky130_fd_pr__res_high_po w=5.73 l=34
xri2 c dn 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf1 dn n1 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf2 n1 n2 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf3 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf7 n3 out 0 sky130_fd_pr__res_high_po w=5.73 l=2.31
xrf8 n3 out 0 sky130_fd_pr__res_high_po w=5.73 l=2.31
xri3 c dp 0 sky130_fd_pr__res_high_po w=5.73 l=34
xri4 c dp 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf4 dp m1 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf5 m1 m2 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf6 m2 m3 0 sky130_fd_pr__res_high_po w=5.73 l=34
xrf9 m3 vocm 0 sky130_fd_pr__res_high_po w=5.73 l=2.31
xrf10 m3 vocm 0 sky130_fd_pr__res_high_po w=5.73 l=2.31
vocm vocm 0 0.8
xa3 dp dn out ib3 vdd 0 vga_opamp
rl out 0 10k
cl out 0 2p
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
ac dec 5 10k 10meg
let acm = db(v(out))
meas ac cm100k find acm at=100k
meas ac cm1m find acm at=1meg
print v(dp) v(out)
.endc
.end
