triode probe
.option num_threads=1
vd d 0 0.55
vs s 0 0.5
vb b 0 0.5
vg g 0 1.25
xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2 d g s b sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
set num_threads=1
dc vg 1.25 1.5 0.025
let g = -i(vd)/0.05
print g
.endc
.end
