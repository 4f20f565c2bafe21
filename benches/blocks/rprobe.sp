rprobe
va a 0 1
xr1 a 0 0 sky130_fd_pr__res_high_po w=5.73 l=62
vb b 0 1
xr2 b 0 0 sky130_fd_pr__res_high_po w=5.73 l=34
.control
op
let r62 = -1/i(va)
let r34 = -1/i(vb)
print r62 r34
.endc
.end
