embvga core bench
* -----------------------------------------------------------------------------
* core.sp    transimpedance response of A1 and A2 at code 10
* -----------------------------------------------------------------------------
* The core is driven as the channel drives it, except that ao and an are held
* at vcm, standing in for A4's output and virtual ground, so that o1 and o2
* show A1's and A2's own closed loops. A3 is the drawn op-amp cell. Peaking is
* the highest gain above the 100 kHz gain, from a sweep up to 1 GHz.

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50

* gates at code 10 through the tap switch's resistance
vg1   vg1s  0     1.50
rg1   vg1s  g1    2k
vg2   vg2s  0     1.25
rg2   vg2s  g2    2k

* A4 held still
vao   ao    0     0.50
van   an    0     0.50

* Bias of each op-amp from one poly resistor off vdd. Its current falls at
* ss_cold and rises at ff_hot much as the constant-gm bias block's does.
xrb1  vdd   ib1m  0   sky130_fd_pr__res_high_po  w=1.41 l=500
vib1  ib1m  ib1   0
xrb2  vdd   ib2   0   sky130_fd_pr__res_high_po  w=1.41 l=500
xrb3  vdd   ib3   0   sky130_fd_pr__res_high_po  w=1.41 l=500

xcore in g1 g2 ao an dn dp out vocm vcm ib1 ib2 vdd 0 vga_core
xa3   dp  dn  out ib3 vdd 0 vga_opamp

.control
set num_threads=1
op
let ib_ua = i(vib1) * 1e6
echo "ib_ua = $&ib_ua"
ac dec 40 100k 1g
let t1 = db(v(xcore.o1)/v(in))
let t2 = db(v(xcore.o2)/v(in))
meas ac low1 find t1 at=100k
meas ac high1 max t1
meas ac low2 find t2 at=100k
meas ac high2 max t2
let peak1 = high1 - low1
let peak2 = high2 - low2
let corner1 = low1 - 3
meas ac bw1 find frequency when t1=corner1 fall=last
let bw1_mhz = bw1 / 1e6
echo "peaking_db = $&peak1"
echo "peaking_db = $&peak2"
echo "a1_bw_mhz = $&bw1_mhz"
echo "a1_gain_db = $&low1"
.endc
.end
