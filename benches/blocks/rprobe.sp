embvga resistor probe
* -----------------------------------------------------------------------------
* rprobe.sp    resistance of the res_high_po units
* -----------------------------------------------------------------------------

va a 0 1
xr1 a 0 0 sky130_fd_pr__res_high_po w=5.73 l=62
vb b 0 1
xr2 b 0 0 sky130_fd_pr__res_high_po w=5.73 l=34
vc c 0 1
xr3 c 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

.control
set num_threads=1
op
let r62 = -1/i(va)
let r34 = -1/i(vb)
let r05 = -1/i(vc)
print r62 r34 r05
.endc
.end
