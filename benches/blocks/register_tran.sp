gain_reg transient on sky130_fd_sc_hd cells
* ---------------------------------------------------------------------------
* register_tran.sp    gain register loads and reset on cells
* ---------------------------------------------------------------------------

.include "build/gain_reg/gain_reg.spice"
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* clk rises at 100 ns + k*200 ns. The inputs move at 250 ns + k*200 ns,
* halfway through the low phase, so none is near an edge.

vsupply  vdd     0  {vdd}
vclk     clk     0  pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
vrst     rst_n   0  pwl(0 0  150n 0  151n {vdd}  1550n {vdd}  1551n 0  1750n 0  1751n {vdd})
vstrobe  strobe  0  pwl(0 0  250n 0  251n {vdd}  450n {vdd}  451n 0  650n 0  651n {vdd}
+                       850n {vdd}  851n 0  1050n 0  1051n {vdd}  1250n {vdd}  1251n 0)
vcode0   code0   0  pwl(0 0  1050n 0  1051n {vdd})
vcode1   code1   0  pwl(0 0  250n 0  251n {vdd}  650n {vdd}  651n 0  1450n 0  1451n {vdd})
vcode2   code2   0  pwl(0 0  1050n 0  1051n {vdd})
vcode3   code3   0  pwl(0 0  250n 0  251n {vdd}  650n {vdd}  651n 0  1050n 0  1051n {vdd}
+                       1450n {vdd}  1451n 0)

* ---------------------------------------------------------------------------
* Register and select loads
* ---------------------------------------------------------------------------

xreg  clk rst_n strobe code0 code1 code2 code3
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0  gain_reg

* Tap-switch gates and wiring, about 20 fF a select
cload0   sel0   0  20f
cload1   sel1   0  20f
cload2   sel2   0  20f
cload3   sel3   0  20f
cload4   sel4   0  20f
cload5   sel5   0  20f
cload6   sel6   0  20f
cload7   sel7   0  20f
cload8   sel8   0  20f
cload9   sel9   0  20f
cload10  sel10  0  20f

* ---------------------------------------------------------------------------
* Checks
* ---------------------------------------------------------------------------
* The select word is read 30 ns after an edge and 10 ns before the next, so
* an overlap must last exactly one period. A bit counts as high above 90% and
* as low below 10% of the supply, and anything between is an error.

.control
set num_threads=1
save clk rst_n vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
* Keep the step limit at 0.2 ns. With a limit of 0.5 ns to 2 ns the kit's
* flip-flops miss clock edges in ngspice, under trap and gear alike, which
* reads as a register fault. Gear at 0.2 ns matches trap at 0.1 ns.
option method=gear
tran 0.2n 1950n 0 0.2n
linearize

* Select word and bits between the rails
let step       = time[1] - time[0]
let supply     = v(vdd)[0]
let level_low  = 0.1 * supply
let level_high = 0.9 * supply
let word = (v(sel0) gt level_high) + 2 * (v(sel1) gt level_high) + 4 * (v(sel2) gt level_high)
+        + 8 * (v(sel3) gt level_high) + 16 * (v(sel4) gt level_high) + 32 * (v(sel5) gt level_high)
+        + 64 * (v(sel6) gt level_high) + 128 * (v(sel7) gt level_high) + 256 * (v(sel8) gt level_high)
+        + 512 * (v(sel9) gt level_high) + 1024 * (v(sel10) gt level_high)
let ones = (v(sel0) gt level_high) + (v(sel1) gt level_high) + (v(sel2) gt level_high)
+        + (v(sel3) gt level_high) + (v(sel4) gt level_high) + (v(sel5) gt level_high)
+        + (v(sel6) gt level_high) + (v(sel7) gt level_high) + (v(sel8) gt level_high)
+        + (v(sel9) gt level_high) + (v(sel10) gt level_high)
let between = (v(sel0) gt level_low) * (v(sel0) lt level_high) + (v(sel1) gt level_low) * (v(sel1) lt level_high)
+           + (v(sel2) gt level_low) * (v(sel2) lt level_high) + (v(sel3) gt level_low) * (v(sel3) lt level_high)
+           + (v(sel4) gt level_low) * (v(sel4) lt level_high) + (v(sel5) gt level_low) * (v(sel5) lt level_high)
+           + (v(sel6) gt level_low) * (v(sel6) lt level_high) + (v(sel7) gt level_low) * (v(sel7) lt level_high)
+           + (v(sel8) gt level_low) * (v(sel8) lt level_high) + (v(sel9) gt level_low) * (v(sel9) lt level_high)
+           + (v(sel10) gt level_low) * (v(sel10) lt level_high)

* Check times, expected words and groups
* Groups: 0 reset, 1 load of 10, 2 load of 0, 3 load of 13, 4 code without strobe, 5 reset mid-run
compose check_time  values 190n 290n 330n 490n 530n 690n 730n 890n 930n 1090n 1130n 1290n 1330n 1490n 1530n 1590n 1740n 1890n
compose check_word  values 1    1    1025 1025 1024 1024 1025 1025 1    1     1025  1025  1024  1024  1024  1     1     1
compose check_group values 0    0    1    1    1    1    2    2    2    2     3     3     3     3     4     5     5     5
let group_errors = vector(6) * 0
let index = 0
repeat 18
  let sample = floor(check_time[index] / step + 0.5)
  let group  = check_group[index]
  if (word[sample] ne check_word[index]) or (between[sample] gt 0)
    let group_errors[group] = group_errors[group] + 1
    let found    = word[sample]
    let expected = check_word[index]
    let at_ns    = check_time[index] * 1e9
    echo register_tran: word $&found at $&at_ns ns, expected $&expected
  end
  let index = index + 1
end

* Overlap length of each load
let overlaps = vector(3) * 0
compose load_edge values 300n 700n 1100n
let index = 0
repeat 3
  let window = (time ge load_edge[index]) * (time lt load_edge[index] + 400n)
  let overlaps[index] = mean(window * (ones eq 2)) * length(time) * step * 1e9
  let index = index + 1
end

* Select settling after each edge and the reset
compose event_time values 300n 500n 700n 900n 1100n 1300n 1550.5n
compose event_word values 1025 1024 1025 1    1025  1024  1
let settle_ns = 0
let index = 0
repeat 7
  let window   = (time ge event_time[index]) * (time lt event_time[index] + 50n)
  let settling = mean(window * (word ne event_word[index])) * length(time) * step * 1e9
  if settling gt settle_ns
    let settle_ns = settling
  end
  let index = index + 1
end

* Figures
let reset_errors       = group_errors[0]
let load10_errors      = group_errors[1]
let load0_errors       = group_errors[2]
let clamp13_errors     = group_errors[3]
let hold_errors        = group_errors[4]
let async_reset_errors = group_errors[5]
let reg_errors         = reset_errors + load10_errors + load0_errors + clamp13_errors
+                      + hold_errors + async_reset_errors
let load10_overlap_ns  = overlaps[0]
let load0_overlap_ns   = overlaps[1]
let clamp13_overlap_ns = overlaps[2]
echo "reset_errors = $&reset_errors"
echo "load10_errors = $&load10_errors"
echo "load0_errors = $&load0_errors"
echo "clamp13_errors = $&clamp13_errors"
echo "hold_errors = $&hold_errors"
echo "async_reset_errors = $&async_reset_errors"
echo "reg_errors = $&reg_errors"
echo "load10_overlap_ns = $&load10_overlap_ns"
echo "load0_overlap_ns = $&load0_overlap_ns"
echo "clamp13_overlap_ns = $&clamp13_overlap_ns"
echo "sel_settle_ns = $&settle_ns"
.endc

.end
