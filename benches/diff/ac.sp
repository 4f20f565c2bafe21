embvga_diff ac bench
* -----------------------------------------------------------------------------
* ac.sp    bandwidth of the differential channel at code 10
* -----------------------------------------------------------------------------

.include "spice/vga_diff_channel.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"
.include "benches/fixture/code10.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_diff_channel
xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
ac dec 50 10k 200meg
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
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
