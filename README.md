# embvga

embvga is the baseband variable-gain amplifier of one I or Q channel of a
zero-IF sub-GHz receiver on SKY130. A 4-bit code latched by a SystemVerilog
gain register selects one of 11 gains from -8 dB to +12 dB in 2 dB steps.

## 1 Design

The gain cell is the triode-MOSFET four-quadrant multiplier of S. Roy,
T. K. Paul and R. R. Pal, "A New Method of Realization of Four-Quadrant
Analog Multiplier using Operational Amplifiers and MOSFETs", section 2. The
input drives the drains of two matched nfet_01v8_lvt devices, M1 and M2,
whose sources sit at the virtual grounds of the transimpedance amplifiers A1
and A2. M2's gate is at vg_lo (1.25 V) and M1's gate at a tap of a
res_high_po string, vg_lo + Vc with Vc = 25 mV x 1.259^n. The difference
amplifier A3 cancels the square term and the common current, so the gain is
linear in Vc:

    vout - vocm = 2 K' R (Rf/Ri) Vc (vin - vcm)

A4 drives the references of A1 and A2 with vcm - v, so the sources move by -v
while the drains move by +v. The mid-channel potential of M1 and M2 then
stays fixed, which removes the square term and the mobility residual at
their source. All four amplifiers are one two-stage Miller op-amp with a
pfet_01v8_lvt input pair, biased from a constant-gm reference with start-up.

```
                                          clk strobe code[3:0] rst_n
                                                     |
                                  sel[10:0]   [gain_reg, synthesised]
 +== vga_channel, drawn: 837.5 x 406.5 um ==========|=================+
 |  vg_hi 1.50 V                                    |                 |
 |    |                                             |                 |
 |  [tap string + TGs, drawn: 829.0 x 34.5 um] <----+                 |
 |    | vgc = VG+Vc                                                   |
 |  +=|===== vga_core, drawn: 751.1 x 176.0 um ======+                |
 |  # +-- M1 --(s1)--[A1, R]--o1--+                  #                |
 in --+                           +-- Ri, Rf --------#--[A3]------------ out
(50R) +-- M2 --(s2)--[A2, R]--o2--+                  #    |           | (2 pF || 10 k)
 |  # |   | VG = vg_lo 1.25 V                        #   vocm 0.80 V  |
 |  +=|==============================================+                |
 |    +--[A4] (R7, R8 and C8 drawn in the core)-- vcm - v --> A1, A2  |
 |  A3, A4: op-amp cell, drawn: 294.9 x 168.1 um each                 |
 |  [bias, drawn: 69.8 x 60.0 um: constant-gm + start-up] --> ib      |
 +====================================================================+
```

The blocks below are each one hand-written SPICE subcircuit, except the
register, which is synthesised to sky130_fd_sc_hd cells and simulated as
transistors in the top level. Every analog block is drawn: the core (M1, M2,
R1 to R8, Cf1, Cf2, C8, A1 and A2), the op-amp cell that A3 and A4 place
again, the tap string with its switches, and the bias. Every bench of the
channel simulates each of them as extracted from its layout, with the
parallel fingers of each device merged into one (`make netlists`), and
estimates of the wiring between the blocks (benches/fixture/wiring.sp). The
assembled channel, vga_channel, is drawn from the same blocks, and its own
configuration checks its DRC, its LVS and its bandwidth with that wiring
extracted. The picture below, written by `make picture`, shows the core with
A1 on the left, the pair with its resistors and capacitors in the middle,
and A2 on the right; the second shows the assembled channel, with the core
in the middle, A3 (mirrored) and A4 under it with the bias between them, and
the tap string over it.

![drawn core](doc/vga_core_layout.png)

![drawn channel](doc/vga_channel_layout.png)

| block | file |
|---|---|
| op-amp, A1 to A4 | spice/vga_opamp.spice |
| triode pair and its resistors | spice/vga_triode_pair.spice |
| tap string and switches | spice/vga_tap_string.spice |
| constant-gm bias | spice/vga_bias.spice |
| core (pair, A1, A2) | spice/vga_core.spice |
| drawn core, its two cells and the drawing helpers | layout/vga_core.py, layout/vga_opamp.py, layout/vga_triode_pair.py, layout/kit.py, layout/rows.py |
| drawn tap string | layout/vga_tap_string.py |
| drawn bias | layout/vga_bias.py |
| analog channel, and its drawn assembly | spice/vga_channel.spice, layout/vga_channel.py |
| top with the register | spice/embvga.spice |
| gain register | rtl/gain_reg.sv |

The pins of the top level are listed below.

| pin | type | level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| in | analog input | common mode 0.50 V, from 50 ohm |
| out | analog output | common mode vocm, into 2 pF in parallel with 10 kohm |
| vcm | reference | 0.50 V, no DC current |
| vocm | reference | 0.80 V |
| vg_lo, vg_hi | reference | 1.25 V and 1.50 V, string current about 16 uA |
| clk | digital input | 5 to 50 MHz |
| rst_n | digital input | asynchronous, active low, resets to code 0 |
| strobe, code[3:0] | digital input | sampled on the rising clk edge |

## 2 Results

The figures below come from one run of .ci/run on a clean clone with nothing
beside it and an empty HOME (commit a90e287, 10 min 48 s and 4,268 CPU
seconds on 8 cores, with every value the same in a second run at d33311e).
Every configuration ended SIGNOFF PASS. Its `signoff run
signoff/embvga.toml` simulated the whole channel with every analog block
(the core, A3, A4, the tap string and the bias) as extracted from its layout
(capacitance only, with each device's parallel fingers merged), the wiring
between the blocks estimated, and the register synthesised to
sky130_fd_sc_hd cells, over the corners tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The table keeps the
main rows, each with its worst value over the corners.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| gain step, 30 samples at each corner | 1.6 to 2.4 dB | 2.26 dB (lowest 1.85 dB) | ff_hot, sample 29 | extracted | met |
| full-scale gain | 11 to 13 dB at tt | 11.47 dB | tt | extracted | met |
| input noise at 1 MHz, typical | 30 nV/rtHz | 20.2 nV/rtHz | tt | extracted | met |
| input noise at 1 MHz | 35 nV/rtHz | 29.9 nV/rtHz | ff_hot | extracted | met |
| THD, 100 mV peak at the pin, 1 MHz | 1 % | 0.60 % | ss_cold | extracted | met |
| -3 dB bandwidth | 5 MHz | 6.83 MHz | ss_cold | extracted | met |
| settling 1 us after a code change | 0.1 dB | 0.0003 dB | ss_hot | extracted | met |
| phase margin, every loop and code | 55 deg | 74.1 deg | ff_hot, A4 | extracted, and probe copies for A1 and A2 | met |
| start-up time, 10 us ramp | 20 us | 9.5 us | ss_cold | extracted | met |
| power | 8 mW at tt | 6.62 mW | tt | extracted | met |
| model against transistors, every code | 0.3 dB | 0.048 dB | ss_cold | model and extracted | met |
| register testbench failures, and slack at 5 % derate | 0, 0 ns | 0, 0.34 ns | gate netlist, fast Liberty | logic, routed | met |
| output offset, 3 sigma (stretch) | 50 mV | 31.4 mV | tt | extracted | met |
| image rejection of two channels, 30 pairs at tt (stretch) | 30 dB | 20.82 dB | tt, pair 14, code 0 | extracted | not met |

doc/datasheet.md gives every row at every corner (section 1.1), the gain
of every code, the input impedance, noise and noise figure, the intercept,
the supply rejection, the input range, the power at the crossings, the
register's timing and the image rejection of a pair, each with its source
and run. Every figure of its characterisation comes from runs with every
block drawn.

The single-ended channel does not reach the 30 dB stretch row on the image
rejection of an I/Q pair: its worst pair of 30 reads 19.2 to 21.7 dB over
the corners, always at code 0 (`signoff sim signoff/embvga.toml iq --corner
C --samples 30`, commit c9a815e, extracted). The row stands in
signoff/pending with its figures. There Vc is 25 mV, so the channel's offset
on Vc of about 1 mV sigma gives a gain match of about 0.6 dB sigma, and A3
subtracts the large outputs of A1 and A2, so any difference between their
loops' phases reaches the output magnified by G1/(G1 - G2), 2 to 3 deg
sigma. The differential channel reaches 30.7 dB or more in the same runs
(section 3).

The same run's other configurations ended SIGNOFF PASS with no DRC error in
the kit's KLayout deck or in Magic's rules and an LVS match for every drawn
block: the core and the op-amp cell alone (signoff/vga_core.toml), the tap
string, the bias, and the assembled channel (837.5 x 406.5 um, 0.340 mm2,
bandwidth at code 10 on its own extraction from 6.81 MHz at ss_cold). The
four planted faults of the channel and the layout fault of the core were
each caught in the same run: the bias without its start-up pull-up, the
register without its clamp, the core's gates swapped, the core's reference
tied to vcm, and the pair's gate tracks shorted in the layout.

## 3 Differential channel

The differential channel, embvga_diff, carries the baseband as a pair (inp,
inn to outp, outn), as the mixer of a zero-IF receiver delivers it, so that
even-order products and supply ripple cancel and the swing doubles for the
same supply. It reuses the tap string, the bias and the gain register of the
single-ended channel unchanged. The gain cell is the two-transistor
multiplier made fully differential, in the cross-coupled form of Z. Czarnul,
"Novel MOS resistive circuit for synthesis of fully integrated
continuous-time filters": four matched nfet_01v8_lvt devices, Ma to Md,
whose drains take the inputs and whose sources sit at the two virtual
grounds xa and xb of one fully differential transimpedance amplifier. Ma and
Md sit at vgc = vg_lo + Vc and Mb and Mc at vg2 = vg_lo, so the difference
of the currents into xa and xb is K' Vc (vinp - vinn) with the square terms,
Vt and the gate level cancelled, and

    vout_p - vout_n = R K' Vc (vin_p - vin_n)

The op-amp's output common mode is held at vcm (0.50 V), the input's, by a
CMFB cell of its own (vga_cmfb), so no DC current flows through R and the
quad into the input pins. One op-amp replaces the four of the single-ended
channel. Every block is drawn, and every differential bench simulates the
core, its op-amp and CMFB cell, the tap string and the bias as extracted
from their layouts.

```
                                              clk strobe code[3:0] rst_n
                                                       |
                                    sel[10:0]  [gain_reg, synthesised]
 +== vga_diff_channel, drawn, 837 x 175 um ===========|=============+
 |  vg_hi 1.50 V                                      |             |
 |  [vga_tap_string + TGs, drawn, 829 x 35 um] <------+             |
 |    | vgc = VG+Vc     | vg2 = VG 1.25 V                           |
 |  +=|=================|== vga_diff_core, drawn, 522 x 133 um =====+
 |  | [vga_quad, drawn, 88 x 101 um]    [vga_fdopamp, drawn,         |
 inp --+-- Ma (vgc) --+------ xa ------>  255 x 123 um] ------------ outp
(50R)  +-- Mb (vg2) --|--+   R, Cf       [vga_cmfb, drawn,  ------- outn
 inn --+-- Mc (vg2) --+  |   each side    140 x 123 um] to vcm  (2 pF || 10 k each)
(50R)  +-- Md (vgc) -----+-- xb ------>                             |
 |  +==============================================================+ |
 |  [vga_bias, drawn, 70 x 60 um: constant-gm + start-up] --> ib     |
 +==================================================================+
```

| block | circuit | layout |
|---|---|---|
| triode quad with R and Cf | spice/vga_quad.spice | layout/vga_quad.py |
| fully differential op-amp | spice/vga_fdopamp.spice | layout/vga_fdopamp.py |
| common-mode sense and error amplifier | spice/vga_cmfb.spice | layout/vga_cmfb.py |
| differential core (quad, op-amp and CMFB) | spice/vga_diff_core.spice | layout/vga_diff_core.py |
| analog differential channel | spice/vga_diff_channel.spice | layout/vga_diff_channel.py |
| top with the register | spice/embvga_diff.spice | |

The quad is one common-centroid array of four rows of eight fingers of
6.25/5 with a dummy at each end of each row, in its own isolated p-well. The
two R and the two CMFB sense strings are interdigitated with end dummies,
the op-amp's input pair and the error amplifier's pair are cross-coupled,
and the virtual grounds xa and xb, like the outputs, are routed as equal
pairs. The sizes in the diagram are the drawn cells' bounding boxes from
`make layout` (commit a90e287). doc/vga_diff_channel_layout.png shows the
assembled channel.

![assembled differential channel](doc/vga_diff_channel_layout.png)

The pins are those of the single-ended top, with in, out and vocm replaced
as listed below.

| pin | type | level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| inp, inn | analog input | common mode 0.50 V, each from 50 ohm |
| outp, outn | analog output | common mode vcm, each into 2 pF in parallel with 10 kohm |
| vcm | reference | 0.50 V, input common mode and CMFB reference, no DC current |
| vg_lo, vg_hi | reference | 1.25 V and 1.50 V |
| clk, rst_n, strobe, code[3:0] | digital input | as for the single-ended top |

The figures below come from the `signoff run signoff/embvga_diff.toml` of
the same run of .ci/run as section 2 (commit a90e287). It simulated the
differential core (quad, op-amp and CMFB cell), the tap string and the bias
as extracted from their layouts, with each device's parallel fingers merged,
the wiring between the blocks estimated, and the register synthesised to
sky130_fd_sc_hd cells, over the same four corners as the single-ended
channel. Two rows came later and name their own runs: the model row
(`signoff sim signoff/embvga_diff.toml model --corner C`, commit 538bd5f)
and the supply rejection over the samples at every corner (`make psrr`,
commit 545aea3). Every row is the project's own and takes the
specification's limit, read differentially at the pins. The table keeps the
main rows, each with its worst value over the corners.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| gain step, 30 samples at each corner | 1.6 to 2.4 dB | 1.875 dB (highest 2.035 dB) | ff_hot, sample 2 | extracted | met |
| full-scale gain | 11 to 13 dB at tt | 11.49 dB | tt | extracted | met |
| input noise at 1 MHz, typical | 30 nV/rtHz | 23.5 nV/rtHz | tt | extracted | met |
| input noise at 1 MHz | 35 nV/rtHz | 31.3 nV/rtHz | ff_hot | extracted | met |
| THD, 100 mV peak differential at the pins, 1 MHz | 1 % | 0.43 % | ss_cold | extracted | met |
| -3 dB bandwidth | 5 MHz | 7.90 MHz | ss_cold | extracted | met |
| settling 1 us after a code change, through the register | 0.1 dB | 6.4e-6 dB | ss_cold | extracted | met |
| phase margin, differential, CMFB and first-stage loops | 55 deg | 76.2 deg | ss_cold, CMFB loop | probe copies with the extracted op-amp and CMFB cell | met |
| start-up time, 10 us ramp | 20 us | 9.50 us | ss_cold | extracted | met |
| power, register excluded | 8 mW at tt | 2.19 mW | tt | extracted | met |
| supply rejection at 1 MHz, codes 0 and 10, 30 samples at each corner | 40 dB | 41.4 dB | ss_cold, code 0 | extracted | met |
| model against transistors, every code | 0.3 dB | 0.048 dB | ss_cold, code 0 | model and extracted | met |
| output offset, 3 sigma, 30 samples at tt (stretch) | 50 mV | 45.5 mV | tt | extracted | met |
| image rejection of two channels, 30 pairs at tt (stretch) | 30 dB | 31.96 dB | tt, pair 14, code 0 | extracted | met |

doc/datasheet.md, section 15, gives every figure of the differential
channel at every corner with its source and run, and its head sets the two
channels side by side. The planted fault diff_quad_cross (Mb's gates on
g1, the net of Md, in the drawn quad and its schematic alike) is caught by
the full-scale row, and diff_r_units (xb's R drawn with four units and xa's
with three, 1.15 dB above the model at tt) by the model row. The drawn core and its cells
alone (signoff/vga_diff_core.toml: 521.9 x 132.8 um) and the assembled
channel (signoff/vga_diff_channel.toml: 837.0 x 175.4 um, 0.147 mm2,
bandwidth at code 10 on its own extraction from 7.90 MHz at ss_cold) passed
DRC in the kit's KLayout deck and Magic's rules, LVS and their rows.

A pair of differential channels allows at least 30.7 dB of image rejection
over 30 pairs at every corner (ss_cold), against 19.2 dB for the
single-ended channel (ff_hot), both at code 0 (run iq of the datasheet,
commit c9a815e, extracted). The quad subtracts at its virtual grounds with
fingers of 6.25/5, so its offset on Vc is a third of the single-ended
pair's, and its one op-amp carries only the difference current. Neither
channel takes a much larger input at code 0 than at full gain: THD reaches
1 % at about 0.2 V peak differential at every code (datasheet section 14).

## 4 Use

The project needs the `signoff` command, the project's tested sign-off tool,
with ngspice, Yosys, Icarus Verilog, Magic, Netgen and KLayout on the PATH and
the SKY130 PDK under PDK_ROOT. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in signoff/pending, which
lists every row not yet met and every part not yet built. Every row, part
and planted fault of the specification is built, and the list holds one row:
the single-ended channel's image rejection of an I/Q pair, a stretch row of
the project's own that gates nothing.

Every bench of both channels side by side at the typical corner, without
the mismatch samples, ending with a table of rows, limits, figures and
sources for each channel (JOBS=4 runs at a time by default):

    make typical

The drawn blocks and both assembled channels, written to build/gds/ (Magic's
generators write the kit's devices, and the klayout.db scripts place and
route them), and the netlists that the channel benches simulate, extracted
from them with each device's parallel fingers merged:

    make layout netlists

The tests, which are what CI runs after building the register, the layout
and the netlists from source:

    make test

`make test` runs the measurement tests with pytest, then every configuration
in signoff/ whole: signoff/embvga.toml (every row of the channel, on the
extracted blocks), signoff/embvga_diff.toml (every row of the differential
channel), signoff/vga_core.toml (DRC, LVS, extraction and the
core's own row), signoff/vga_tap_string.toml (the string's steps),
signoff/vga_bias.toml (the bias block's start-up),
signoff/vga_channel.toml (DRC and LVS of the assembled channel and its
bandwidth), signoff/vga_diff_core.toml (DRC, LVS and extraction of the
differential core, its quad, op-amp and CMFB cell, and the core's peaking)
and signoff/vga_diff_channel.toml (DRC and LVS of the assembled
differential channel and its bandwidth). The differential channel's and the drawn blocks' configurations
run beside the single-ended channel's, and their logs follow its verdict. The Python measurements and the model need numpy and scipy in
the python3 on the PATH, and the layout scripts the klayout module. CI
installs numpy, scipy, pytest and klayout in a virtual environment.

Each channel bench of both channels once at the three crossings of the
corners, outside CI (`CROSSINGS_RUN='$(DIFF_CROSSINGS_RUN)'` runs the
differential channel's alone):

    make crossings

The datasheet's characterisation, outside CI, each target for both
channels. `make sweep` runs the models over every code from -40 to 85 C and
writes doc/gain_vs_code.png, and `make nf` writes the noise figure against
gain, doc/nf_vs_gain.png. Both need matplotlib in PYTHON. `make zin`,
`make iip3`, `make psrr` and `make power` run the characterisation benches
of benches/datasheet.toml and benches/diff_datasheet.toml at every corner
(power also at the crossings, the differential supply rejection over 30
samples) and print their tables, and `make range` gives THD against input
level at codes 0, 5 and 10 with the level at 1 % THD, and writes
doc/thd_vs_level.png. `DATASHEET_CHANNELS=diff` limits zin, iip3, psrr and
power to one channel.

    make sweep nf zin iip3 psrr power range

`make delta` breaks the first gain step's mismatch into its terms with each
channel's model, from the blocks alone over 30 samples at each corner.

## 5 Layout of the project

| folder | contents |
|---|---|
| spice/ | the circuits |
| layout/ | klayout.db scripts of the drawn blocks, the assembled channels and their pictures |
| rtl/, tb/ | the gain register and its self-checking testbench |
| benches/ | ngspice decks of every bench, benches/diff/ for the differential channel, and benches/blocks/ for block design |
| embvga/ | the models of both channels and their command benches, and the measurements run after the benches (THD, THD against level, gain, noise shares, intercept) |
| scripts/ | synthesis, netlist writer, the settle and stability deck generators, the typical runner and the datasheet's tables and plots |
| flow/ | the register's OpenROAD flow on sky130hd |
| signoff/ | the sign-off configurations of both channels and of each drawn block, the locked limits and the pending list |
| tests/ | measurement tests, planted faults |
| doc/ | datasheet, design review, design notes, and the pictures of the core and both channels (make picture), the gain sweep (make sweep), the noise figure (make nf) and THD against input level (make range) |
