* -----------------------------------------------------------------------------
* merge_schematic.spice    schematic of the finger merge tests
* -----------------------------------------------------------------------------

.subckt cell in out g vdd vss
xpair in g mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=1 as=1 pd=1 ps=1
xload mid vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=1 as=1 pd=1 ps=1
xr mid out vss sky130_fd_pr__res_high_po w=5.73 l=10
.ends cell
