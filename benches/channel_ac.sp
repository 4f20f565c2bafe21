embvga drawn channel ac bench
* -----------------------------------------------------------------------------
* channel_ac.sp    bandwidth of the extracted channel at code 10
* -----------------------------------------------------------------------------
* No wiring estimates are added, because the channel's routing between its
* blocks is extracted with it.

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
.include "benches/fixture/code10.sp"

vsrc  src   0     dc 0.50 ac 1
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel

.control
set num_threads=1
ac dec 25 10k 100meg
let gain = db(v(out)/v(in))
meas ac passband find gain at=100k
let corner = passband - 3
meas ac bw find frequency when gain=corner fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
echo "passband_db = $&passband"
.endc
.end
