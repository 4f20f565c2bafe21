embvga ac bench
* -----------------------------------------------------------------------------
* ac.sp    bandwidth at code 10
* -----------------------------------------------------------------------------

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel
xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring

.control
set num_threads=1
ac dec 50 10k 200meg
let gain = db(v(out)/v(in))
meas ac passband find gain at=100k
let corner = passband - 3
meas ac bw find frequency when gain=corner fall=1
meas ac peak max gain
let bw_mhz = bw / 1e6
let peaking_db = peak - passband
echo "bw_mhz = $&bw_mhz"
echo "passband_db = $&passband"
echo "peaking_db = $&peaking_db"
.endc
.end
