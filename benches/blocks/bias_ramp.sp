* bias_ramp.sp    bias start-up on a supply ramp
.include "spice/vga_bias.spice"
.param vsup = {vdd}
vsup vdd 0 pwl(0 0 10u {vsup})
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias
* op-amp bias inputs
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
save v(ib1) v(xbias.kick) v(xbias.pg) v(xbias.ng) v(xbias.ns) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 40u uic
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran iref_end find iref at=39u
meas tran iout_end find iout at=39u
meas tran vib find v(ib1) at=39u
meas tran vkick find v(xbias.kick) at=39u
meas tran vpg find v(xbias.pg) at=39u
meas tran vng find v(xbias.ng) at=39u
meas tran vns find v(xbias.ns) at=39u
.endc
.end
