embvga_diff core bench
* -----------------------------------------------------------------------------
* diff_core.sp    closed-loop response of the differential core at code 0
* -----------------------------------------------------------------------------
* The core alone, driven as the channel drives it, with the gates at code 0
* through the tap switch's resistance. Code 0 has the lowest noise gain, so
* its loop crosses highest. Peaking is the highest differential gain above
* the 100 kHz gain, from a sweep up to 1 GHz.

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"

* each pin from its own 50 ohm, in antiphase about vcm
vsrcp srcp  0     dc 0.50 ac 0.5
rsrcp srcp  inp   50
vsrcn srcn  0     dc 0.50 ac 0.5 180
rsrcn srcn  inn   50

* gates at code 0, Vc = 25 mV
vg1   vg1s  0     1.275
rg1   vg1s  g1    2k
vg2   vg2s  0     1.25
rg2   vg2s  g2    2k

* Bias from one poly resistor off vdd. Its current falls at ss_cold and
* rises at ff_hot much as the constant-gm bias block's does.
xrb   vdd   ibm   0   sky130_fd_pr__res_high_po  w=1.41 l=500
vib   ibm   ib    0

xcore inp inn g1 g2 outp outn vcm vcm ib vdd 0 vga_diff_core

.control
set num_threads=1
op
let ib_ua = i(vib) * 1e6
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
echo "ib_ua = $&ib_ua"
echo "cm_mv = $&cm_mv"
ac dec 40 100k 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac low find gain at=100k
meas ac high max gain
let peak = high - low
let corner = low - 3
meas ac bw when gain=corner fall=last
let bw_mhz = bw / 1e6
echo "peaking_db = $&peak"
echo "gain_db = $&low"
echo "bw_mhz = $&bw_mhz"
.endc
.end
