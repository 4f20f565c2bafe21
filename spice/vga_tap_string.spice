* -----------------------------------------------------------------------------
* vga_tap_string.spice    gain-control tap string and switches
* -----------------------------------------------------------------------------

.subckt vga_tap_string vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 vgc vg2 vdd vss

* -----------------------------------------------------------------------------
* Resistor string
* -----------------------------------------------------------------------------
* Every segment is drawn from one res_high_po unit (w=5.73 l=1.10, 135 ohm),
* in series and as small parallel networks, so heads track bodies and the
* tap ratios hold over process and temperature. The string is 116 units
* (15.7 kohm, about 16 uA). Segments in units, vg_lo upwards:
*   11+3/5  3  3+3/4  4+3/4  6  7+1/2  9+2/5  12  15  19  24
* Tap n sits at fraction 10^((n-10)/10) of the span within 0.4 %, which
* gives every step 2.00 dB within 0.015 dB and tap 0 exactly 1/10.
* The unit is 5.73 um wide because a 1.41 um unit has 221 ohm of head alone,
* more than the whole 135 ohm unit.

* segment 0, vg_lo to tap0
XR0_01  vg_lo  n0_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit, 59 ohm head leaves 1.1 um body
XR0_02  n0_01  n0_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_03  n0_02  n0_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_04  n0_03  n0_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_05  n0_04  n0_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_06  n0_05  n0_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_07  n0_06  n0_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_08  n0_07  n0_08  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_09  n0_08  n0_09  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_10  n0_09  n0_10  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_11  n0_10  n0_11  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR0_12  n0_11  tap0   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/5 = 1 || (1 + 1/2)
XR0_13  n0_11  n0_12  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/5 network
XR0_14  n0_12  tap0   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/5 network
XR0_15  n0_12  tap0   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/5 network

* segment 1
XR1_01  tap0   n1_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR1_02  n1_01  n1_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR1_03  n1_02  tap1   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* segment 2
XR2_01  tap1   n2_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR2_02  n2_01  n2_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR2_03  n2_02  n2_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR2_04  n2_03  tap2   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 = 1 || 3
XR2_05  n2_03  n2_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network
XR2_06  n2_04  n2_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network
XR2_07  n2_05  tap2   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network

* segment 3
XR3_01  tap2   n3_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR3_02  n3_01  n3_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR3_03  n3_02  n3_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR3_04  n3_03  n3_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR3_05  n3_04  tap3   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 = 1 || 3
XR3_06  n3_04  n3_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network
XR3_07  n3_05  n3_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network
XR3_08  n3_06  tap3   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 3/4 network

* segment 4
XR4_01  tap3   n4_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR4_02  n4_01  n4_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR4_03  n4_02  n4_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR4_04  n4_03  n4_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR4_05  n4_04  n4_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR4_06  n4_05  tap4   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* segment 5
XR5_01  tap4   n5_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_02  n5_01  n5_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_03  n5_02  n5_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_04  n5_03  n5_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_05  n5_04  n5_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_06  n5_05  n5_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_07  n5_06  n5_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR5_08  n5_07  tap5   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 1/2 = 1 || 1
XR5_09  n5_07  tap5   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 1/2 network

* segment 6
XR6_01  tap5   n6_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_02  n6_01  n6_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_03  n6_02  n6_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_04  n6_03  n6_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_05  n6_04  n6_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_06  n6_05  n6_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_07  n6_06  n6_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_08  n6_07  n6_08  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_09  n6_08  n6_09  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR6_10  n6_09  tap6   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 2/5 = 1 || 1 || 2
XR6_11  n6_09  tap6   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 2/5 network
XR6_12  n6_09  n6_10  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 2/5 network
XR6_13  n6_10  tap6   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ 2/5 network

* segment 7
XR7_01  tap6   n7_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_02  n7_01  n7_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_03  n7_02  n7_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_04  n7_03  n7_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_05  n7_04  n7_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_06  n7_05  n7_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_07  n7_06  n7_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_08  n7_07  n7_08  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_09  n7_08  n7_09  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_10  n7_09  n7_10  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_11  n7_10  n7_11  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR7_12  n7_11  tap7   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* segment 8
XR8_01  tap7   n8_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_02  n8_01  n8_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_03  n8_02  n8_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_04  n8_03  n8_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_05  n8_04  n8_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_06  n8_05  n8_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_07  n8_06  n8_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_08  n8_07  n8_08  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_09  n8_08  n8_09  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_10  n8_09  n8_10  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_11  n8_10  n8_11  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_12  n8_11  n8_12  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_13  n8_12  n8_13  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_14  n8_13  n8_14  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR8_15  n8_14  tap8   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* segment 9
XR9_01  tap8   n9_01  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_02  n9_01  n9_02  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_03  n9_02  n9_03  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_04  n9_03  n9_04  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_05  n9_04  n9_05  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_06  n9_05  n9_06  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_07  n9_06  n9_07  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_08  n9_07  n9_08  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_09  n9_08  n9_09  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_10  n9_09  n9_10  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_11  n9_10  n9_11  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_12  n9_11  n9_12  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_13  n9_12  n9_13  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_14  n9_13  n9_14  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_15  n9_14  n9_15  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_16  n9_15  n9_16  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_17  n9_16  n9_17  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_18  n9_17  n9_18  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR9_19  n9_18  tap9   vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* segment 10, tap9 to vg_hi
XR10_01 tap9   n10_01 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_02 n10_01 n10_02 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_03 n10_02 n10_03 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_04 n10_03 n10_04 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_05 n10_04 n10_05 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_06 n10_05 n10_06 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_07 n10_06 n10_07 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_08 n10_07 n10_08 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_09 n10_08 n10_09 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_10 n10_09 n10_10 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_11 n10_10 n10_11 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_12 n10_11 n10_12 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_13 n10_12 n10_13 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_14 n10_13 n10_14 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_15 n10_14 n10_15 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_16 n10_15 n10_16 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_17 n10_16 n10_17 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_18 n10_17 n10_18 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_19 n10_18 n10_19 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_20 n10_19 n10_20 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_21 n10_20 n10_21 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_22 n10_21 n10_22 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_23 n10_22 n10_23 vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit
XR10_24 n10_23 vg_hi  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.10  $ unit

* -----------------------------------------------------------------------------
* Tap switches
* -----------------------------------------------------------------------------
* The taps lie 0.1 V to 0.4 V below a 1.62 V supply, where the nfet is off,
* so the pfet carries the tap and sets the on-resistance. Regular-Vt devices
* hold the leakage of the ten idle switches to a few uV of tap error at 85 C.

* tap 0
XN0   tap0   sel0   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small, the pfet carries every tap
XP0   tap0   selb0  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ 0.8 kohm at tap 0, small against string
XIN0  selb0  sel0   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, drives one switch gate
XIP0  selb0  sel0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ twice the nfet for even edges

* tap 1
XN1   tap1   sel1   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP1   tap1   selb1  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN1  selb1  sel1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP1  selb1  sel1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 2
XN2   tap2   sel2   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP2   tap2   selb2  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN2  selb2  sel2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP2  selb2  sel2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 3
XN3   tap3   sel3   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP3   tap3   selb3  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN3  selb3  sel3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP3  selb3  sel3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 4
XN4   tap4   sel4   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP4   tap4   selb4  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN4  selb4  sel4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP4  selb4  sel4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 5
XN5   tap5   sel5   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP5   tap5   selb5  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN5  selb5  sel5   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP5  selb5  sel5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 6
XN6   tap6   sel6   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP6   tap6   selb6  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN6  selb6  sel6   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP6  selb6  sel6   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 7
XN7   tap7   sel7   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP7   tap7   selb7  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN7  selb7  sel7   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP7  selb7  sel7   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 8
XN8   tap8   sel8   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP8   tap8   selb8  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN8  selb8  sel8   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP8  selb8  sel8   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 9
XN9   tap9   sel9   vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP9   tap9   selb9  vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN9  selb9  sel9   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP9  selb9  sel9   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* tap 10
XN10  vg_hi  sel10  vgc  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as tap 0
XP10  vg_hi  selb10 vgc  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ as tap 0
XIN10 selb10 sel10  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tap 0
XIP10 selb10 sel10  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as tap 0

* M2 gate switch, always on
XNG2  vg_lo  vdd    vg2  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ copy of tap switch
XPG2  vg_lo  vss    vg2  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ copy of tap switch

.ends vga_tap_string
