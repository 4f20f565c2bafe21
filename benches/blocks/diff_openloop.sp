embvga_diff open-loop gain
* -----------------------------------------------------------------------------
* diff_openloop.sp    open-loop differential gain of the TIA, loaded
* -----------------------------------------------------------------------------
* The op-amp drives the quad's R and Cf into ideal virtual grounds at
* 0.50 V, the 10 kohm || 2 pF loads and its own CMFB sense, from the bias
* block as in the channel. The symmetric circuit needs no DC loop.

.include "spice/vga_fdopamp.spice"
.include "spice/vga_cmfb.spice"
.include "spice/vga_quad.spice"
.include "spice/vga_bias.spice"

vdd   vdd   0     {vdd}
vcm   vcm   0     0.50
vgnd  vgnd  0     0.50
vg1   g1    0     1.50
vg2   g2    0     1.25
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias

* inputs about 0.50 V in antiphase
vinp  inp   0     dc 0.50 ac 0.5
vinn  inn   0     dc 0.50 ac 0.5 180

xamp  inp inn outp outn cmc pbias ib1 vdd 0 vga_fdopamp
xcmfb outp outn vcm cmc pbias vdd 0 vga_cmfb
xquad vgnd vgnd g1 g2 vgnd vgnd outp outn vcm vdd 0 vga_quad
rloadp outp 0     10k
cloadp outp 0     2p
rloadn outn 0     10k
cloadn outn 0     2p
cwp   outp  0     40f
cwn   outn  0     40f

.control
set num_threads=1
ac dec 40 100 2g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0_db find gain_db at=1k
meas ac pole when gain_db=a0_db-3 fall=1
meas ac a10_db find gain_db at=10meg
meas ac unity when gain_db=0 fall=1
meas ac unity_phase find phase when gain_db=0 fall=1
let gbw_mhz = 10 * 10^(a10_db/20)
let pole_khz = pole / 1e3
let unity_mhz = unity / 1e6
let follower_pm_deg = 180 + unity_phase
echo "a0_db = $&a0_db"
echo "pole_khz = $&pole_khz"
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
echo "follower_pm_deg = $&follower_pm_deg"
.endc
.end
