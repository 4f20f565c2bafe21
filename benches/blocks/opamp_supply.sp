opamp_supply
* -----------------------------------------------------------------------------
* opamp_supply.sp    idle supply current and ib pin voltage
* -----------------------------------------------------------------------------
* Follower at 0.5 V with no resistive load, so the current is the op-amp's
* own. The 10 uA into ib comes from the bias block and is not counted.

.include "spice/vga_opamp.spice"
.include "spice/vga_bias.spice"
.option num_threads=1

vdd    vdd    0      {vdd}
vsup   vdd    vdut   0
vcm    vcm    0      0.5
xbias  ib     ibx2   ibx3   ibx4   vdd    0      vga_bias
xlibx2 ibx2   ibx2   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx3 ibx3   ibx3   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlibx4 ibx4   ibx4   0      0      sky130_fd_pr__nfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut   vcm    out    out    ib     vdut   0      vga_opamp
cl     out    0      3p

.control
tran 10n 4u
meas tran supply_a find i(vsup) at=4u
meas tran ib_v find v(ib) at=4u
meas tran vdd_v find v(vdd) at=4u
let supply_ua = supply_a*1e6
let ib_headroom_v = vdd_v - ib_v
print supply_ua ib_headroom_v
.endc

.end
