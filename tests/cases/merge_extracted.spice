* cell, three fingers of xpair drawn in alternate directions, a dummy of each kind
.subckt cell in out g vdd vss
X0 in g mid vss sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=6.0 as=0.5 ps=3.0 w=4 l=1
X1 mid g in vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=0.5 ps=3.0 w=4 l=1
X2 in g mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=1.0
+ ps=6.0 w=4 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=4 l=1
X4 mid vdd out vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=2 l=0.5
X5 mid out vss sky130_fd_pr__res_high_po_5p73 l=10
X6 vss vss vss sky130_fd_pr__res_high_po_5p73 l=10
C0 mid vss 1.5f
C1 in g 0.2f
.ends
