embvga_diff settle bench
* -----------------------------------------------------------------------------
* settle.sp    differential gain settling through the register
* -----------------------------------------------------------------------------
* Written by scripts/settle_deck.py --differential. Edit the script, not
* this file.
*
* The static level of every code is read first, at a DC input of each sign,
* then each change is read over the 100 ns before 1 us and compared with the
* static level of the same code and sign, about that code's own midpoint so
* that offset cancels. The static levels also give the gain steps through the
* register, which a crossed select wire would break. No static read starts
* earlier than 1 us after its load, so none is less settled than a change read.
* Every level is v(outp) - v(outn), and the sources give 50 mV
* differential of each sign about vcm.

.include "spice/vga_diff_channel.spice"
.include "spice/embvga_diff.spice"
.include "build/gain_reg/gain_reg.spice"
.include "benches/fixture/diff_wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/diff_references.sp"

* clock, 5 MHz
vclk  clks  0     pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclk  clks  clk   100

* logic inputs through 100 ohm
vrst  rsts  0     pwl(0.0n 0 150.0n 0 151.0n {vdd} 34750.0n {vdd} 34751.0n 0 34850.0n 0
+     34851.0n {vdd})
rrst  rsts  rst_n 100
vstb  stbs  0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 600.0n {vdd} 601.0n 0 2600.0n 0
+     2601.0n {vdd} 2800.0n {vdd} 2801.0n 0 4800.0n 0 4801.0n {vdd} 5000.0n {vdd}
+     5001.0n 0 7000.0n 0 7001.0n {vdd} 7200.0n {vdd} 7201.0n 0 9200.0n 0
+     9201.0n {vdd} 9400.0n {vdd} 9401.0n 0 11400.0n 0 11401.0n {vdd} 11600.0n {vdd}
+     11601.0n 0 13600.0n 0 13601.0n {vdd} 13800.0n {vdd} 13801.0n 0 15800.0n 0
+     15801.0n {vdd} 16000.0n {vdd} 16001.0n 0 18000.0n 0 18001.0n {vdd} 18200.0n {vdd}
+     18201.0n 0 20200.0n 0 20201.0n {vdd} 20400.0n {vdd} 20401.0n 0 22400.0n 0
+     22401.0n {vdd} 22600.0n {vdd} 22601.0n 0 24600.0n 0 24601.0n {vdd} 24800.0n {vdd}
+     24801.0n 0 25800.0n 0 25801.0n {vdd} 26000.0n {vdd} 26001.0n 0 27000.0n 0
+     27001.0n {vdd} 27200.0n {vdd} 27201.0n 0 28200.0n 0 28201.0n {vdd} 28400.0n {vdd}
+     28401.0n 0 29400.0n 0 29401.0n {vdd} 29600.0n {vdd} 29601.0n 0 30600.0n 0
+     30601.0n {vdd} 30800.0n {vdd} 30801.0n 0 31800.0n 0 31801.0n {vdd} 32000.0n {vdd}
+     32001.0n 0 33000.0n 0 33001.0n {vdd} 33600.0n {vdd} 33601.0n 0)
rstb  stbs  strobe 100
vc0   c0s   0     pwl(0.0n 0 2600.0n 0 2601.0n {vdd} 4800.0n {vdd} 4801.0n 0 7000.0n 0
+     7001.0n {vdd} 9200.0n {vdd} 9201.0n 0 11400.0n 0 11401.0n {vdd} 13600.0n {vdd}
+     13601.0n 0 15800.0n 0 15801.0n {vdd} 18000.0n {vdd} 18001.0n 0 20200.0n 0
+     20201.0n {vdd} 22400.0n {vdd} 22401.0n 0 29400.0n 0 29401.0n {vdd} 30600.0n {vdd}
+     30601.0n 0 31800.0n 0 31801.0n {vdd} 33200.0n {vdd} 33201.0n 0 33400.0n 0
+     33401.0n {vdd})
rc0   c0s   code0 100
vc1   c1s   0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 2600.0n {vdd} 2601.0n 0 7000.0n 0
+     7001.0n {vdd} 11400.0n {vdd} 11401.0n 0 15800.0n 0 15801.0n {vdd} 20200.0n {vdd}
+     20201.0n 0 24600.0n 0 24601.0n {vdd} 25800.0n {vdd} 25801.0n 0 28200.0n 0
+     28201.0n {vdd} 29400.0n {vdd} 29401.0n 0 31800.0n 0 31801.0n {vdd} 33200.0n {vdd}
+     33201.0n 0 33400.0n 0 33401.0n {vdd})
rc1   c1s   code1 100
vc2   c2s   0     pwl(0.0n 0 7000.0n 0 7001.0n {vdd} 15800.0n {vdd} 15801.0n 0 27000.0n 0
+     27001.0n {vdd} 30600.0n {vdd} 30601.0n 0 31800.0n 0 31801.0n {vdd} 33000.0n {vdd}
+     33001.0n 0 33400.0n 0 33401.0n {vdd})
rc2   c2s   code2 100
vc3   c3s   0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 7000.0n {vdd} 7001.0n 0 24600.0n 0
+     24601.0n {vdd} 25800.0n {vdd} 25801.0n 0 29400.0n 0 29401.0n {vdd} 30600.0n {vdd}
+     30601.0n 0 31800.0n 0 31801.0n {vdd} 33000.0n {vdd} 33001.0n 0 33200.0n 0
+     33201.0n {vdd} 33400.0n {vdd} 33401.0n 0)
rc3   c3s   code3 100

* DC input of each sign, each pin from its own 50 ohm in antiphase
vsrcp srcp  0     pwl(0.0n 0.5250 1700.0n 0.5250 1705.0n 0.4750 2500.0n 0.4750 2505.0n 0.5250 3900.0n 0.5250
+     3905.0n 0.4750 4700.0n 0.4750 4705.0n 0.5250 6100.0n 0.5250 6105.0n 0.4750 6900.0n 0.4750
+     6905.0n 0.5250 8300.0n 0.5250 8305.0n 0.4750 9100.0n 0.4750 9105.0n 0.5250 10500.0n 0.5250
+     10505.0n 0.4750 11300.0n 0.4750 11305.0n 0.5250 12700.0n 0.5250 12705.0n 0.4750 13500.0n 0.4750
+     13505.0n 0.5250 14900.0n 0.5250 14905.0n 0.4750 15700.0n 0.4750 15705.0n 0.5250 17100.0n 0.5250
+     17105.0n 0.4750 17900.0n 0.4750 17905.0n 0.5250 19300.0n 0.5250 19305.0n 0.4750 20100.0n 0.4750
+     20105.0n 0.5250 21500.0n 0.5250 21505.0n 0.4750 22300.0n 0.4750 22305.0n 0.5250 23700.0n 0.5250
+     23705.0n 0.4750 24500.0n 0.4750 24505.0n 0.5250 25700.0n 0.5250 25705.0n 0.4750 26900.0n 0.4750
+     26905.0n 0.5250 28100.0n 0.5250 28105.0n 0.4750 29300.0n 0.4750 29305.0n 0.5250 30500.0n 0.5250
+     30505.0n 0.4750 31700.0n 0.4750 31705.0n 0.5250 32900.0n 0.5250 32905.0n 0.4750 34500.0n 0.4750
+     34505.0n 0.5250)
rsrcp srcp  inp   50
vsrcn srcn  0     pwl(0.0n 0.4750 1700.0n 0.4750 1705.0n 0.5250 2500.0n 0.5250 2505.0n 0.4750 3900.0n 0.4750
+     3905.0n 0.5250 4700.0n 0.5250 4705.0n 0.4750 6100.0n 0.4750 6105.0n 0.5250 6900.0n 0.5250
+     6905.0n 0.4750 8300.0n 0.4750 8305.0n 0.5250 9100.0n 0.5250 9105.0n 0.4750 10500.0n 0.4750
+     10505.0n 0.5250 11300.0n 0.5250 11305.0n 0.4750 12700.0n 0.4750 12705.0n 0.5250 13500.0n 0.5250
+     13505.0n 0.4750 14900.0n 0.4750 14905.0n 0.5250 15700.0n 0.5250 15705.0n 0.4750 17100.0n 0.4750
+     17105.0n 0.5250 17900.0n 0.5250 17905.0n 0.4750 19300.0n 0.4750 19305.0n 0.5250 20100.0n 0.5250
+     20105.0n 0.4750 21500.0n 0.4750 21505.0n 0.5250 22300.0n 0.5250 22305.0n 0.4750 23700.0n 0.4750
+     23705.0n 0.5250 24500.0n 0.5250 24505.0n 0.4750 25700.0n 0.4750 25705.0n 0.5250 26900.0n 0.5250
+     26905.0n 0.4750 28100.0n 0.4750 28105.0n 0.5250 29300.0n 0.5250 29305.0n 0.4750 30500.0n 0.4750
+     30505.0n 0.5250 31700.0n 0.5250 31705.0n 0.4750 32900.0n 0.4750 32905.0n 0.5250 34500.0n 0.5250
+     34505.0n 0.4750)
rsrcn srcn  inn   50

xdut  inp inn outp outn vcm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga_diff
xwire inp inn outp outn vcm xdut.xchan.vgc xdut.xchan.vg2 0 vga_diff_channel_wiring

.control
set num_threads=1
* The kit's flip-flops missed clock edges under trap, so gear is used. Gear
* with the default truncation tolerance, KLU and a 4 ns step limit are the
* single-ended settle bench's, where each left every figure the same to
* seven digits and cut the register's transient time.
option method=gear klu
save v(outp) v(outn)
tran 4n 35770.0n 0 4n

* static and change levels
let output = v(outp) - v(outn)
meas tran plus10 avg output from=1500.0n to=1700.0n
meas tran minus10 avg output from=2300.0n to=2500.0n
meas tran plus9 avg output from=3700.0n to=3900.0n
meas tran minus9 avg output from=4500.0n to=4700.0n
meas tran plus8 avg output from=5900.0n to=6100.0n
meas tran minus8 avg output from=6700.0n to=6900.0n
meas tran plus7 avg output from=8100.0n to=8300.0n
meas tran minus7 avg output from=8900.0n to=9100.0n
meas tran plus6 avg output from=10300.0n to=10500.0n
meas tran minus6 avg output from=11100.0n to=11300.0n
meas tran plus5 avg output from=12500.0n to=12700.0n
meas tran minus5 avg output from=13300.0n to=13500.0n
meas tran plus4 avg output from=14700.0n to=14900.0n
meas tran minus4 avg output from=15500.0n to=15700.0n
meas tran plus3 avg output from=16900.0n to=17100.0n
meas tran minus3 avg output from=17700.0n to=17900.0n
meas tran plus2 avg output from=19100.0n to=19300.0n
meas tran minus2 avg output from=19900.0n to=20100.0n
meas tran plus1 avg output from=21300.0n to=21500.0n
meas tran minus1 avg output from=22100.0n to=22300.0n
meas tran plus0 avg output from=23500.0n to=23700.0n
meas tran minus0 avg output from=24300.0n to=24500.0n
meas tran change0 avg output from=25600.0n to=25700.0n
meas tran change1 avg output from=26800.0n to=26900.0n
meas tran change2 avg output from=28000.0n to=28100.0n
meas tran change3 avg output from=29200.0n to=29300.0n
meas tran change4 avg output from=30400.0n to=30500.0n
meas tran change5 avg output from=31600.0n to=31700.0n
meas tran change6 avg output from=32800.0n to=32900.0n
meas tran change7 avg output from=34400.0n to=34500.0n
meas tran change8 avg output from=35650.0n to=35750.0n

* gain steps through the register
let previous = plus0 - minus0
let swing = plus1 - minus1
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus2 - minus2
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus3 - minus3
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus4 - minus4
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus5 - minus5
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus6 - minus6
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus7 - minus7
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus8 - minus8
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus9 - minus9
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing
let swing = plus10 - minus10
let step = 20 * log10(swing / previous)
echo "step_db = $&step"
let previous = swing

* error 1 us after each change
* 0 to 10
let middle = (plus10 + minus10) / 2
let error = abs(20 * log10((change0 - middle) / (plus10 - middle)))
echo "error_db = $&error"
* 10 to 0
let middle = (plus0 + minus0) / 2
let error = abs(20 * log10((change1 - middle) / (minus0 - middle)))
echo "error_db = $&error"
* 0 to 4
let middle = (plus4 + minus4) / 2
let error = abs(20 * log10((change2 - middle) / (plus4 - middle)))
echo "error_db = $&error"
* 4 to 6, mid-string
let middle = (plus6 + minus6) / 2
let error = abs(20 * log10((change3 - middle) / (minus6 - middle)))
echo "error_db = $&error"
* 6 to 13, clamped
let middle = (plus10 + minus10) / 2
let error = abs(20 * log10((change4 - middle) / (plus10 - middle)))
echo "error_db = $&error"
* 13 to 0
let middle = (plus0 + minus0) / 2
let error = abs(20 * log10((change5 - middle) / (minus0 - middle)))
echo "error_db = $&error"
* 0 to 15, clamped
let middle = (plus10 + minus10) / 2
let error = abs(20 * log10((change6 - middle) / (plus10 - middle)))
echo "error_db = $&error"
* strobe held three edges
let middle = (plus7 + minus7) / 2
let error = abs(20 * log10((change7 - middle) / (minus7 - middle)))
echo "error_db = $&error"
* reset mid-run, 7 to 0
let middle = (plus0 + minus0) / 2
let error = abs(20 * log10((change8 - middle) / (plus0 - middle)))
echo "error_db = $&error"
.endc
.end
