embvga settle bench
* -----------------------------------------------------------------------------
* settle.sp    gain settling after code changes through the register
* -----------------------------------------------------------------------------
* Written by scripts/settle_deck.py. Edit the script, not this file.
*
* The static level of every code is read first, at a DC input of each sign,
* then each change is read over the 100 ns before 1 us and compared with the
* static level of the same code and sign, about that code's own midpoint so
* that offset cancels. The static levels also give the gain steps through the
* register, which a crossed select wire would break.

.include "spice/vga_channel.spice"
.include "spice/embvga.spice"
.include "build/gain_reg/gain_reg.spice"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"

* clock, 5 MHz
vclk  clks  0     pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclk  clks  clk   100

* logic inputs through 100 ohm
vrst  rsts  0     pwl(0.0n 0 150.0n 0 151.0n {vdd} 40950.0n {vdd} 40951.0n 0 41050.0n 0
+     41051.0n {vdd})
rrst  rsts  rst_n 100
vstb  stbs  0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 600.0n {vdd} 601.0n 0 2800.0n 0
+     2801.0n {vdd} 3000.0n {vdd} 3001.0n 0 5200.0n 0 5201.0n {vdd} 5400.0n {vdd}
+     5401.0n 0 7600.0n 0 7601.0n {vdd} 7800.0n {vdd} 7801.0n 0 10000.0n 0
+     10001.0n {vdd} 10200.0n {vdd} 10201.0n 0 12400.0n 0 12401.0n {vdd} 12600.0n {vdd}
+     12601.0n 0 14800.0n 0 14801.0n {vdd} 15000.0n {vdd} 15001.0n 0 17200.0n 0
+     17201.0n {vdd} 17400.0n {vdd} 17401.0n 0 19600.0n 0 19601.0n {vdd} 19800.0n {vdd}
+     19801.0n 0 22000.0n 0 22001.0n {vdd} 22200.0n {vdd} 22201.0n 0 24400.0n 0
+     24401.0n {vdd} 24600.0n {vdd} 24601.0n 0 27600.0n 0 27601.0n {vdd} 27800.0n {vdd}
+     27801.0n 0 29200.0n 0 29201.0n {vdd} 29400.0n {vdd} 29401.0n 0 30800.0n 0
+     30801.0n {vdd} 31000.0n {vdd} 31001.0n 0 32400.0n 0 32401.0n {vdd} 32600.0n {vdd}
+     32601.0n 0 34000.0n 0 34001.0n {vdd} 34200.0n {vdd} 34201.0n 0 35600.0n 0
+     35601.0n {vdd} 35800.0n {vdd} 35801.0n 0 37200.0n 0 37201.0n {vdd} 37400.0n {vdd}
+     37401.0n 0 38800.0n 0 38801.0n {vdd} 39400.0n {vdd} 39401.0n 0)
rstb  stbs  strobe 100
vc0   c0s   0     pwl(0.0n 0 2800.0n 0 2801.0n {vdd} 5200.0n {vdd} 5201.0n 0 7600.0n 0
+     7601.0n {vdd} 10000.0n {vdd} 10001.0n 0 12400.0n 0 12401.0n {vdd} 14800.0n {vdd}
+     14801.0n 0 17200.0n 0 17201.0n {vdd} 19600.0n {vdd} 19601.0n 0 22000.0n 0
+     22001.0n {vdd} 24400.0n {vdd} 24401.0n 0 34000.0n 0 34001.0n {vdd} 35600.0n {vdd}
+     35601.0n 0 37200.0n 0 37201.0n {vdd} 39000.0n {vdd} 39001.0n 0 39200.0n 0
+     39201.0n {vdd})
rc0   c0s   code0 100
vc1   c1s   0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 2800.0n {vdd} 2801.0n 0 7600.0n 0
+     7601.0n {vdd} 12400.0n {vdd} 12401.0n 0 17200.0n 0 17201.0n {vdd} 22000.0n {vdd}
+     22001.0n 0 27600.0n 0 27601.0n {vdd} 29200.0n {vdd} 29201.0n 0 32400.0n 0
+     32401.0n {vdd} 34000.0n {vdd} 34001.0n 0 37200.0n 0 37201.0n {vdd} 39000.0n {vdd}
+     39001.0n 0 39200.0n 0 39201.0n {vdd})
rc1   c1s   code1 100
vc2   c2s   0     pwl(0.0n 0 7600.0n 0 7601.0n {vdd} 17200.0n {vdd} 17201.0n 0 30800.0n 0
+     30801.0n {vdd} 35600.0n {vdd} 35601.0n 0 37200.0n 0 37201.0n {vdd} 38800.0n {vdd}
+     38801.0n 0 39200.0n 0 39201.0n {vdd})
rc2   c2s   code2 100
vc3   c3s   0     pwl(0.0n 0 400.0n 0 401.0n {vdd} 7600.0n {vdd} 7601.0n 0 27600.0n 0
+     27601.0n {vdd} 29200.0n {vdd} 29201.0n 0 34000.0n 0 34001.0n {vdd} 35600.0n {vdd}
+     35601.0n 0 37200.0n 0 37201.0n {vdd} 38800.0n {vdd} 38801.0n 0 39000.0n 0
+     39001.0n {vdd} 39200.0n {vdd} 39201.0n 0)
rc3   c3s   code3 100

* DC input of each sign, 50 ohm source
vsrc  src   0     pwl(0.0n 0.5500 1900.0n 0.5500 1905.0n 0.4500 2700.0n 0.4500 2705.0n 0.5500 4300.0n 0.5500
+     4305.0n 0.4500 5100.0n 0.4500 5105.0n 0.5500 6700.0n 0.5500 6705.0n 0.4500 7500.0n 0.4500
+     7505.0n 0.5500 9100.0n 0.5500 9105.0n 0.4500 9900.0n 0.4500 9905.0n 0.5500 11500.0n 0.5500
+     11505.0n 0.4500 12300.0n 0.4500 12305.0n 0.5500 13900.0n 0.5500 13905.0n 0.4500 14700.0n 0.4500
+     14705.0n 0.5500 16300.0n 0.5500 16305.0n 0.4500 17100.0n 0.4500 17105.0n 0.5500 18700.0n 0.5500
+     18705.0n 0.4500 19500.0n 0.4500 19505.0n 0.5500 21100.0n 0.5500 21105.0n 0.4500 21900.0n 0.4500
+     21905.0n 0.5500 23500.0n 0.5500 23505.0n 0.4500 24300.0n 0.4500 24305.0n 0.5500 25900.0n 0.5500
+     25905.0n 0.4500 26700.0n 0.4500 26705.0n 0.5500 28700.0n 0.5500 28705.0n 0.4500 30300.0n 0.4500
+     30305.0n 0.5500 31900.0n 0.5500 31905.0n 0.4500 33500.0n 0.4500 33505.0n 0.5500 35100.0n 0.5500
+     35105.0n 0.4500 36700.0n 0.4500 36705.0n 0.5500 38300.0n 0.5500 38305.0n 0.4500 40300.0n 0.4500
+     40305.0n 0.5500)
rsrc  src   in    50

xdut  in out vcm vocm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga

.control
set num_threads=1
* The kit's flip-flops missed clock edges under trap with the default
* truncation tolerance, so gear with trtol=1 is used.
option method=gear trtol=1
* A 2 ns step limit gave every level the same to seven digits as 1 ns, at
* tt and ff_hot with the extracted core, in little more than half the time.
save v(out)
tran 2n 42150.0n 0 2n

* static and change levels
meas tran plus10 avg v(out) from=1700.0n to=1900.0n
meas tran minus10 avg v(out) from=2500.0n to=2700.0n
meas tran plus9 avg v(out) from=4100.0n to=4300.0n
meas tran minus9 avg v(out) from=4900.0n to=5100.0n
meas tran plus8 avg v(out) from=6500.0n to=6700.0n
meas tran minus8 avg v(out) from=7300.0n to=7500.0n
meas tran plus7 avg v(out) from=8900.0n to=9100.0n
meas tran minus7 avg v(out) from=9700.0n to=9900.0n
meas tran plus6 avg v(out) from=11300.0n to=11500.0n
meas tran minus6 avg v(out) from=12100.0n to=12300.0n
meas tran plus5 avg v(out) from=13700.0n to=13900.0n
meas tran minus5 avg v(out) from=14500.0n to=14700.0n
meas tran plus4 avg v(out) from=16100.0n to=16300.0n
meas tran minus4 avg v(out) from=16900.0n to=17100.0n
meas tran plus3 avg v(out) from=18500.0n to=18700.0n
meas tran minus3 avg v(out) from=19300.0n to=19500.0n
meas tran plus2 avg v(out) from=20900.0n to=21100.0n
meas tran minus2 avg v(out) from=21700.0n to=21900.0n
meas tran plus1 avg v(out) from=23300.0n to=23500.0n
meas tran minus1 avg v(out) from=24100.0n to=24300.0n
meas tran plus0 avg v(out) from=25700.0n to=25900.0n
meas tran minus0 avg v(out) from=26500.0n to=26700.0n
meas tran change0 avg v(out) from=28600.0n to=28700.0n
meas tran change1 avg v(out) from=30200.0n to=30300.0n
meas tran change2 avg v(out) from=31800.0n to=31900.0n
meas tran change3 avg v(out) from=33400.0n to=33500.0n
meas tran change4 avg v(out) from=35000.0n to=35100.0n
meas tran change5 avg v(out) from=36600.0n to=36700.0n
meas tran change6 avg v(out) from=38200.0n to=38300.0n
meas tran change7 avg v(out) from=40200.0n to=40300.0n
meas tran change8 avg v(out) from=41850.0n to=41950.0n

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
