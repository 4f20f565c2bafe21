# embvga datasheet

embvga is the baseband variable-gain amplifier of one I or Q channel of a
zero-IF sub-GHz receiver on SKY130. A 4-bit code, latched by a synchronous
gain register on a frame strobe, selects one of 11 gains from -8 dB to +12 dB
in 2 dB steps. It comes as two channels that share the tap string, the bias
and the register. The single-ended channel (embvga, sections 2 to 13) is a
triode-MOSFET four-quadrant multiplier: two matched nfet_01v8_lvt devices
take the input at their drains, their sources sit at the virtual grounds of
the transimpedance amplifiers A1 and A2, and the difference amplifier A3
cancels the square term, so that

    vout - vocm = 2 K' R (Rf/Ri) Vc (vin - vcm)

with Vc = 25 mV x 1.259^n taken from a res_high_po string. A4 drives the
references of A1 and A2 with vcm - v, which holds the mid-channel potential of
M1 and M2 constant. The differential channel (embvga_diff, section 15) makes
the multiplier fully differential as a cross-coupled quad of four devices at
the virtual grounds of one fully differential transimpedance amplifier, so
that vout_p - vout_n = R K' Vc (vin_p - vin_n). Every analog block of both
channels is drawn, and every figure below that comes from a channel
simulation has every drawn block in place as extracted from its layout,
except where a figure names another source (section 1).

The table below sets the two channels side by side on the figures that a
receiver designer chooses by. Each figure is the typical one, with the worst
over the four corners after it where the two differ, and the sections named
give its run and source.

| figure | single-ended | differential | sections |
|---|---|---|---|
| gain at the pins, codes 0 to 10, tt | -8.32 to 11.47 dB | -8.12 to 11.49 dB | 4.1, 15.3 |
| full-scale gain over the corners | 7.62 to 16.15 dB | 7.10 to 15.96 dB | 4.3, 15.3 |
| input noise at 1 MHz, code 10 | 20.2 nV/rtHz (29.9 at ff_hot) | 23.5 nV/rtHz (31.3 at ff_hot) | 6.1, 15.6 |
| noise figure at 1 MHz, code 10, tt | 28.1 dB from 50 ohm | 26.2 dB from 50 ohm on each pin | 6.2, 15.6 |
| THD, 100 mV peak at the pins, code 10 | 0.37 % (0.60 % at ss_cold) | 0.21 % (0.43 % at ss_cold) | 7.1, 15.7 |
| input level at 1 % THD, code 0 | 171 mV peak (137 at ss_cold) | 196 mV peak differential (162 at ss_cold) | 14 |
| -3 dB bandwidth, code 10 | 11.2 MHz (6.83 at ss_cold) | 14.9 MHz (7.90 at ss_cold) | 9, 15.9 |
| power | 6.62 mW with the register (11.37 at ff_hot) | 2.19 mW without it (3.68 at ff_hot) | 10, 15.10 |
| supply rejection at 1 MHz, codes 0 and 10 | 19.6 dB at code 0 (15.7 at ss_hot) | 45.8 dB, worst of 30 samples (41.4 at ss_cold) | 8, 15.8 |
| image rejection of a pair, worst of 30 | 20.8 dB (19.2 at ff_hot) | 32.0 dB (30.7 at ss_cold) | 13, 15.11 |
| area of the drawn analog channel | 0.340 mm2 | 0.147 mm2 | 11, 15.12 |

## 1 Sources of the figures

Each figure names its source and the run that made it. The source is one of:

| source | meaning |
|---|---|
| extracted | ngspice on the whole channel with every drawn block (core, op-amps, CMFB cell, tap string, bias) as extracted from its layout (capacitance only), each device's parallel fingers merged into one (make netlists), and the wiring between the blocks estimated |
| extracted layout of the channel | ngspice on the assembled channel's own extraction, wiring between the blocks included (signoff/vga_channel.toml, signoff/vga_diff_channel.toml) |
| schematic | ngspice on schematic transistors alone |
| model | embvga/model.py, with its parameters from block simulations at the same corner |
| routed | OpenROAD static timing of the routed register, 5 % derate |
| logic | Icarus Verilog on the RTL and on the synthesised gate netlist |

The runs are listed below. Every run used the locked corners: tt (1.80 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot
(1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low), and where named the
crossings ff_cold_reshigh (ff, high, 1.62 V, -40 C), ff_hot_lowvdd (ff, low,
1.62 V, 85 C) and ss_hot_reslow (ss, low, 1.62 V, 85 C). The circuits and
the layout scripts are the same in every run from commit c9a815e on, which
is every run below but flow and register. Those two simulate the register
alone, whose RTL has not changed since.

| run | command | commit |
|---|---|---|
| CI3 | .ci/run on a clean clone: `signoff run` on every configuration in signoff/, SIGNOFF PASS | a90e287, and d33311e with every value the same |
| iq | `signoff sim CONFIG iq --corner C --samples 30` for both channels at the four corners | c9a815e |
| crossings | `make crossings`, both channels | a90e287 |
| model | `signoff sim signoff/embvga.toml model --corner C` at the four corners | d33311e |
| zin, iip3, psrr, power | `make zin`, `make iip3`, `make psrr`, `make power`, single-ended channel | d33311e |
| delta | `make delta`, single-ended channel | d33311e |
| diff model | `signoff sim signoff/embvga_diff.toml model --corner C` at the four corners | 538bd5f |
| diff zin, diff iip3, diff psrr, diff power | `make zin iip3 psrr power DATASHEET_CHANNELS=diff` (the psrr bench over 30 samples at each corner) | 545aea3 |
| range | `make range`, both channels | 545aea3 |
| sweep, nf | `make sweep`, `make nf`, both channels | 3f7a3cb |
| diff delta | the differential half of `make delta`: `signoff sim benches/diff_model.toml model_delta --corner C --samples 30` at the four corners and `scripts/model_plots.py diff_delta` | 3f7a3cb |
| flow | `signoff sim signoff/embvga.toml flow`, with build/flow/timing.rpt | 4ff2ffe |
| register | `signoff sim benches/blocks/register.toml register_tran` at the four corners | 4ff2ffe |

### 1.1 Rows with every block drawn

The table below gives each row of signoff/embvga.toml, and the own rows of
the assembled channel and of the tap string, at each corner in run CI3,
where every analog block is extracted. It is copied from the values that
signoff wrote in that run. A row specified at tt alone was read there alone.
The output offset over 30 samples at tt reads -26.72 to 31.41 mV (mean
plus and minus three sigma), and the settling figure is the largest over the
nine code changes.

| row | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain_step, 30 samples | dB | 1.882 to 2.184 | 1.881 to 2.163 | 1.853 to 2.165 | 1.890 to 2.256 |
| gain_full_scale | dB | 11.47 | | | |
| noise | nV/rtHz | 20.18 | 12.58 | 28.31 | 29.95 |
| thd | % | 0.375 | 0.598 | 0.390 | 0.370 |
| gain_phase | deg | -8.5 | -13.2 | -11.5 | -5.8 |
| bandwidth | MHz | 11.16 | 6.83 | 8.13 | 17.90 |
| settling | dB | 5.1e-5 | 9.1e-5 | 3.0e-4 | 8.1e-5 |
| settle_step | dB | 1.890 to 2.001 | 1.863 to 1.985 | 1.897 to 1.982 | 1.904 to 2.049 |
| phase_margin | deg | 76.1 to 83.3 | 74.8 to 87.0 | 77.0 to 84.6 | 74.1 to 79.9 |
| startup_time | us | 9.36 | 9.48 | 9.30 | 9.29 |
| startup_current | uA | 10.16 | 6.49 | 9.23 | 15.43 |
| channel_gain | dB | 11.40 | | | |
| channel_span | dB | 19.79 | 19.77 | 19.64 | 19.94 |
| power | mW | 6.62 | | | |
| model_gain | dB | 0.039 | 0.048 | 0.023 | 0.046 |
| channel_bandwidth, assembled channel | MHz | 11.11 | 6.81 | 8.09 | 17.80 |
| tapstring_step, string alone | dB | 1.9855 to 2.0134 over the four corners | | | |

## 2 Pins and operating conditions

The pins of the top level (spice/embvga.spice) are listed below.

| pin | type | level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| in | analog input | common mode 0.50 V, driven from 50 ohm |
| out | analog output | common mode vocm, into 2 pF in parallel with 10 kohm to vss |
| vcm | reference input | 0.50 V, no DC current |
| vocm | reference input | 0.80 V |
| vg_lo, vg_hi | reference inputs | 1.25 V and 1.50 V, string current about 16 uA |
| clk | digital input | 5 to 50 MHz |
| rst_n | digital input | asynchronous, active low, resets to code 0 |
| strobe, code[3:0] | digital inputs | sampled on the rising clk edge |

Every reference is expected from the receiver's bias block through about
100 ohm, and every bench feeds it so. The operating range is 1.62 to 1.98 V
and -40 to 85 C.

## 3 Gain register

The register latches code[3:0] at a rising clk edge when strobe is high,
clamps codes 11 to 15 to 10, and drives the one-hot tap selects straight from
flip-flops. A load selects onehot(current) | onehot(new) for one clk period
and then onehot(new) alone, so at most two selects are ever high and at
least one always is. A strobe held high reloads the code at every edge.
rst_n low selects code 0 at once.

The timing below comes from the routed register at the flow's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate (run flow, build/flow/timing.rpt), with a buf_2 driving each input and
10 fF on each select, where the tap string's switch and inverter gates on one
select are about 4 fF. Negative hold times mean that the input may change
before the edge.

| parameter | slow | fast | unit |
|---|---|---|---|
| setup, strobe | 1.91 | 0.58 | ns |
| setup, code[3:0] (worst bit) | 1.79 | 0.55 | ns |
| hold, strobe | -0.53 | -0.16 | ns |
| hold, code[3:0] (worst bit) | -0.27 | -0.06 | ns |
| recovery, rst_n | 1.26 | 0.47 | ns |
| removal, rst_n | -0.44 | -0.22 | ns |
| clk to sel, longest | 2.11 | 0.69 | ns |
| clk to sel, shortest | 1.50 | 0.53 | ns |
| shortest clk period, register to register | 2.51 | 0.73 | ns |
| setup and hold slack at 50 MHz | 13.89, 0.77 | 15.31, 0.34 | ns |

The clk range of 5 to 50 MHz is met at both corners with room to spare. The
fast Liberty corner is at 1.95 V, below the 1.98 V top of the supply range.
On schematic transistors (run register, the synthesised netlist with 20 fF
on each select), the make-before-break overlap lasts 199.2 to 199.6 ns at a 5 MHz
clk over the four corners, one clk period less the edges, and the selects
settle 0.6 to 1.4 ns after the clk edge. The self-checking testbench and its
reset test report 0 failures in 5774 checks on the RTL and 5774 on the gate
netlist (run CI3, logic bench), an unknown select after reset counting
as a failure.

## 4 Gain

### 4.1 Gain at every code and corner

The gain from pin in to pin out at 100 kHz is listed below for every code,
at each corner, without mismatch (run model, the channel's gains beside
the model's, extracted).

| code | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) |
|---|---|---|---|---|
| 0 | -8.32 | -3.63 | -9.69 | -12.32 |
| 1 | -6.31 | -1.63 | -7.71 | -10.27 |
| 2 | -4.32 | 0.35 | -5.74 | -8.25 |
| 3 | -2.32 | 2.34 | -3.76 | -6.22 |
| 4 | -0.32 | 4.34 | -1.77 | -4.20 |
| 5 | 1.66 | 6.32 | 0.20 | -2.21 |
| 6 | 3.63 | 8.30 | 2.15 | -0.23 |
| 7 | 5.62 | 10.29 | 4.13 | 1.76 |
| 8 | 7.58 | 12.25 | 6.08 | 3.72 |
| 9 | 9.53 | 14.21 | 8.02 | 5.68 |
| 10 | 11.47 | 16.15 | 9.95 | 7.62 |

### 4.2 Step accuracy

Every step between adjacent codes, over 30 fixed-seed mismatch samples at
each of the four corners, lies between 1.85 and 2.26 dB against 2.0 ± 0.4 dB
(run CI3, gain bench, extracted). The worst, 2.26 dB, is at ff_hot, sample
29. Through the register, in one transient at a 5 MHz clk, the static steps
read 1.89 to 2.00 dB at tt, 1.86 to 1.99 dB at ss_cold, 1.90 to 1.98 dB at
ss_hot and 1.90 to 2.05 dB at ff_hot (run CI3, settle bench, extracted).

The first step is the one that mismatch moves most, and the model breaks its
error into terms, each as an offset delta on Vc (run delta, model, from the
blocks alone with 30 fixed-seed mismatch samples at each corner, schematic
blocks). The pair's term takes every difference of M1 from M2, the op-amps'
term half the offset difference of two op-amps in A1's placement, and the
resistor terms the measured ratios of R1 to R2 and of A3's two sides. The
window is the range of delta that keeps the first step within
2.0 ± 0.4 dB, the narrowest over the samples, and the margin is the least
distance of any sample's total from it. The samples are the blocks' own
draws, so they show the spread of each term and not the chips of the gain
bench.

| corner | samples | sigma pair (mV) | sigma opamps (mV) | sigma r1_r2 (mV) | sigma ri_rf (mV) | sigma string (mV) | sigma total (mV) | worst total (mV) | window (mV) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 0.74 | 0.47 | 0.27 | 0.20 | 0.10 | 0.87 | -2.91 | -4.2 to 6.5 | 1.55 |
| ss_cold | 30 | 0.72 | 0.48 | 0.20 | 0.14 | 0.10 | 0.82 | -2.77 | -4.4 to 6.3 | 1.88 |
| ss_hot | 30 | 0.76 | 0.48 | 0.29 | 0.23 | 0.10 | 0.91 | -3.02 | -4.5 to 6.2 | 1.68 |
| ff_hot | 30 | 0.76 | 0.48 | 0.33 | 0.27 | 0.10 | 0.92 | -3.05 | -3.5 to 7.0 | 0.71 |

With the op-amp, the tap string and the bias drawn, the op-amps' term rose
from 0.38 to 0.47 mV sigma and the string's from 0.08 to 0.10 mV against
the earlier run with their schematics, mostly because the extracted
netlists give each fixed-seed sample other draws. The op-amps' term now
partly cancels the pair's in the same samples, so the total's sigma fell
from 0.98 to 0.87 mV at tt, while the worst sample's total grew from
-2.29 to -2.91 mV. The least margin, 0.71 mV at ff_hot, is that of one
sample against the window's low edge. The gain bench's steps over the same
seeds stay within 1.85 to 2.26 dB (run CI3).

### 4.3 Full scale over temperature

Full-scale gain is 11.47 dB at tt (run CI3, extracted), inside 12 ± 1 dB.
Gain follows the mobility of M1 and M2 and the resistance of R1 and Rf, so it
spreads with temperature. Over the corners it reads 16.15 dB at ss_cold,
9.95 dB at ss_hot and 7.62 dB at ff_hot (run zin, extracted). The code sweep
below runs the model at the tt process and 1.80 V from -40 to 85 C in 25 C
steps, with the block simulations made again at every temperature (run
sweep, model). The plot gives both channels, and section 15.3 the
differential one's table.

![gain against code](gain_vs_code.png)

The gain of every code of the single-ended channel in dB at each
temperature of the sweep is listed below.

| code | -40 C (dB) | -15 C (dB) | 10 C (dB) | 35 C (dB) | 60 C (dB) | 85 C (dB) |
|---|---|---|---|---|---|---|
| 0 | -4.61 | -6.10 | -7.44 | -8.65 | -9.77 | -10.79 |
| 1 | -2.62 | -4.10 | -5.44 | -6.66 | -7.77 | -8.79 |
| 2 | -0.64 | -2.12 | -3.45 | -4.67 | -5.79 | -6.81 |
| 3 | 1.36 | -0.12 | -1.46 | -2.68 | -3.79 | -4.81 |
| 4 | 3.35 | 1.87 | 0.53 | -0.69 | -1.80 | -2.82 |
| 5 | 5.33 | 3.85 | 2.51 | 1.29 | 0.17 | -0.85 |
| 6 | 7.29 | 5.81 | 4.47 | 3.25 | 2.13 | 1.11 |
| 7 | 9.28 | 7.79 | 6.45 | 5.23 | 4.11 | 3.09 |
| 8 | 11.24 | 9.75 | 8.41 | 7.19 | 6.07 | 5.04 |
| 9 | 13.20 | 11.72 | 10.37 | 9.14 | 8.02 | 6.99 |
| 10 | 15.16 | 13.67 | 12.32 | 11.09 | 9.96 | 8.92 |

Every step of the sweep lies between 1.94 and 2.00 dB, the smallest from code 9
to 10, where mobility degradation at the highest overdrive shows. The whole
curve moves by about -0.05 dB/C.

## 5 Input impedance

Gain is defined at pin in. The channel loads its source with R7 to A4's
virtual ground and with M1 and M2, whose drains see 2v across them, so the
input impedance falls as the gain rises. The table below gives |Zin| at
100 kHz and the gain from an ideal 50 ohm source beside the gain at the pin
(run zin, extracted). The phase of Zin stays within 3 deg up to 1 MHz.

| code | \|Zin\| tt (ohm) | \|Zin\| ss_cold (ohm) | \|Zin\| ss_hot (ohm) | \|Zin\| ff_hot (ohm) | gain at the pin, tt (dB) | gain from 50 ohm, tt (dB) |
|---|---|---|---|---|---|---|
| 0 | 427 | 384 | 532 | 448 | -8.32 | -9.28 |
| 1 | 423 | 380 | 528 | 445 | -6.31 | -7.28 |
| 2 | 419 | 375 | 524 | 442 | -4.32 | -5.30 |
| 3 | 414 | 369 | 518 | 438 | -2.32 | -3.31 |
| 4 | 408 | 361 | 511 | 433 | -0.32 | -1.33 |
| 5 | 401 | 352 | 503 | 427 | 1.66 | 0.64 |
| 6 | 392 | 342 | 493 | 419 | 3.63 | 2.58 |
| 7 | 381 | 329 | 481 | 410 | 5.62 | 4.54 |
| 8 | 369 | 315 | 466 | 400 | 7.58 | 6.47 |
| 9 | 354 | 299 | 450 | 387 | 9.53 | 8.39 |
| 10 | 338 | 281 | 431 | 373 | 11.47 | 10.27 |

From 50 ohm the gain reads 1.0 dB (code 0) to 1.2 dB (code 10) below the gain at the pin at tt, and 1.1 to 1.4 dB at ss_cold.

## 6 Noise

### 6.1 Input noise

The input-referred noise at 1 MHz and code 10, with a noiseless 50 ohm
source, is given below: the channel's figure (extracted, run CI3)
beside the model's figure and the model's share of each block (model, run
model).

| corner | channel (nV/rtHz) | limit (nV/rtHz) | model (nV/rtHz) | M1, M2 | R1, R2 | A1, A2 | A3, Ri, Rf | A4, R7, R8 | references |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.2 | 30 | 20.5 | 6.6 | 8.9 | 11.5 | 11.8 | 5.2 | 1.3 |
| ss_cold | 12.6 | 35 | 13.0 | 4.2 | 4.8 | 7.7 | 6.5 | 4.9 | 1.1 |
| ss_hot | 28.3 | 35 | 28.7 | 8.8 | 12.5 | 16.3 | 16.8 | 6.2 | 1.5 |
| ff_hot | 29.9 | 35 | 30.2 | 9.1 | 14.2 | 15.9 | 18.6 | 5.2 | 1.5 |

The block columns are the model's shares in nV/rtHz, which add in power. The channel's own noise bench counts the extracted core as one block, since its devices are flat and renumbered, so the shares are the model's alone.

### 6.2 Noise figure

The noise figure from a 50 ohm source at 1 MHz, at tt, is plotted against
the gain at the pin for every code (run nf), for both channels, the
differential one from a 50 ohm source on each pin. The lines are the
models; the squares are .noise runs of each channel at codes 0, 5 and 10
with the source resistors noisy (extracted).

![noise figure against gain](nf_vs_gain.png)

The table gives the single-ended model's figures at tt for every code, and the channel's noise figure at three codes (run nf). Section 15.6 gives the differential channel's.

| code | gain (dB) | input impedance (ohm) | noise (nV/rtHz) | NF, model (dB) | NF, channel (dB) |
|---|---|---|---|---|---|
| 0 | -8.28 | 428 | 183.9 | 47.07 | 47.05 |
| 1 | -6.28 | 424 | 146.4 | 45.09 |  |
| 2 | -4.30 | 420 | 116.7 | 43.14 |  |
| 3 | -2.30 | 415 | 93.0 | 41.18 |  |
| 4 | -0.31 | 409 | 74.2 | 39.23 |  |
| 5 | 1.66 | 402 | 59.4 | 37.31 | 37.26 |
| 6 | 3.63 | 393 | 47.7 | 35.43 |  |
| 7 | 5.61 | 382 | 38.3 | 33.55 |  |
| 8 | 7.57 | 370 | 30.9 | 31.73 |  |
| 9 | 9.52 | 355 | 25.1 | 29.96 |  |
| 10 | 11.47 | 338 | 20.5 | 28.26 | 28.12 |

## 7 Linearity

### 7.1 Harmonic distortion

THD for a 100 mV peak, 1 MHz tone at the pin and code 10 is listed below
(run CI3, thd bench, extracted; run model for the model's figure).

| corner | THD (%) | HD2 (%) | HD3 (%) | model THD (%) | phase of the gain (deg) |
|---|---|---|---|---|---|
| tt | 0.37 | 0.07 | 0.36 | 0.43 | -8.5 |
| ss_cold | 0.60 | 0.15 | 0.52 | 0.64 | -13.2 |
| ss_hot | 0.39 | 0.09 | 0.37 | 0.44 | -11.5 |
| ff_hot | 0.37 | 0.11 | 0.34 | 0.39 | -5.8 |

The limit is 1 % at every corner. The phase of the gain at 1 MHz, code 10, is held within 45 deg by the project row gain_phase, because an inverted channel would mirror the spectrum of the receiver.

### 7.2 Third-order intercept

Two tones of equal amplitude at 0.9 and 1.1 MHz drive the pin through 50 ohm
(run iip3, extracted). The intercept is extrapolated from IM3 at the pin
amplitude given. Note that IM3 rises by only 1.6 to 1.8 dB per dB of tone
level, not 3, because the pair's residual nonlinearity under the balanced
drive goes with v|v| rather than v^3, so the extrapolated IIP3 depends on the
level at which it is read.

The table gives code 10 unless named, with the tone amplitudes peak per tone at the pin. dBV is relative to 1 V rms, and dBm takes that pin voltage across a 50 ohm reference.

| corner | IIP3 at 50 mV per tone (dBV) | IIP3 at 50 mV, 50 ohm (dBm) | IM3 at 50 mV (dBc) | IIP3 at 25 mV per tone (dBV) | IM3 slope (dB/dB) | IIP3 at code 0, 50 mV (dBV) |
|---|---|---|---|---|---|---|
| tt | -4.2 | 8.8 | -49.7 | -8.3 | 1.62 | -4.8 |
| ss_cold | -4.8 | 8.2 | -48.5 | -8.7 | 1.71 | -5.7 |
| ss_hot | -4.5 | 8.5 | -49.1 | -8.7 | 1.59 | -5.6 |
| ff_hot | -4.1 | 9.0 | -50.0 | -8.2 | 1.62 | -5.3 |

The intercept read at 25 mV per tone lies about 4 dB below the one read at 50 mV, so for a system budget the measured IM3 of -49.7 dBc at 50 mV per tone (tt, code 10) is the figure to use.

## 8 Supply rejection

PSRR at 1 MHz is the gain from pin in to out over the gain from vdd to out
(run psrr, extracted).

| corner | PSRR, code 10 (dB) | PSRR, code 0 (dB) | vdd to out, code 10 (dB) | vdd to out, code 0 (dB) |
|---|---|---|---|---|
| tt | 42.0 | 19.6 | -30.6 | -28.0 |
| ss_cold | 46.9 | 21.1 | -30.8 | -24.8 |
| ss_hot | 37.7 | 15.7 | -27.8 | -25.4 |
| ff_hot | 39.8 | 18.6 | -32.2 | -30.9 |

The supply reaches the output at about -25 to -32 dB at every code, so PSRR falls with the gain, to 15.7 dB at code 0 (ss_hot).

## 9 Dynamic performance

The -3 dB bandwidth at code 10, the settling after a code change, the phase
margin of the four op-amp loops at every code, and the start-up from a
10 us supply ramp are listed below (run CI3, extracted).

| corner | -3 dB bandwidth (MHz) | settling error at 1 us (dB) | phase margin, worst loop and code (deg) | start-up time (us) | bias current after start-up (uA) |
|---|---|---|---|---|---|
| tt | 11.16 | 5.1e-05 | 76.1 | 9.36 | 10.16 |
| ss_cold | 6.83 | 9.1e-05 | 74.8 | 9.48 | 6.49 |
| ss_hot | 8.13 | 3.0e-04 | 77.0 | 9.30 | 9.23 |
| ff_hot | 17.90 | 8.1e-05 | 74.1 | 9.29 | 15.43 |

The limits are 5 MHz, 0.1 dB, 55 deg, 20 us and 5 uA at every corner. The
settling error is the largest over the nine code changes. At the three
crossings the bandwidth reads 6.88 to 17.94 MHz and the least phase margin
66.55 deg (A2, ss_hot_reslow, design_notes.md section 16.6).

Settling is read 1 us after each change of the sequence 0 to 10, 10 to 0,
0 to 4, 4 to 6, 6 to 13 (clamped), 13 to 0, 0 to 15 (clamped), a strobe held
for three edges (3, 8, 7) and a reset mid-run, against the static level of
the same code and input sign in the same run. The phase margin of A1 and A2
comes from a probe copy of the core's schematic, since the extracted core
cannot be broken open, and that of A3 and A4 from the channel with the
extracted core.

## 10 Power and offset

Power counts every supply, reference and logic pin over 11 us of the channel
bench at codes 10 and 0 through the register (run power, extracted). The
specification bounds it at tt alone, at 8 mW.

| corner | supply (V) | temperature (C) | power (mW) |
|---|---|---|---|
| tt | 1.80 | 27 | 6.62 |
| ss_cold | 1.62 | -40 | 3.55 |
| ss_hot | 1.62 | 85 | 5.26 |
| ff_hot | 1.98 | 85 | 11.37 |
| ff_cold_reshigh | 1.62 | -40 | 3.76 |
| ff_hot_lowvdd | 1.62 | 85 | 8.27 |
| ss_hot_reslow | 1.62 | 85 | 8.04 |

Power follows the constant-gm reference, which rises with temperature and with fast devices and falls with high resistors. Off typical it exceeds 8 mW at ff_hot (11.37 mW) and at the hot crossings ff_hot_lowvdd (8.27 mW) and ss_hot_reslow (8.04 mW), where the specification sets no limit. A system budget must allow 11.4 mW.

The output offset at code 10 before trim, |mean| + 3 sigma over 30 samples
at tt, is 31.4 mV against the 50 mV stretch row (run CI3, offset bench,
extracted).

## 11 Layout

The core is drawn by layout/vga_core.py with klayout.db, on the kit's devices
written by Magic's generators: M1 and M2 as four fingers each in a two-row
common centroid with end dummies, in an isolated p-well with its body ring,
R1 and R2 as eight interdigitated units with dummies, and A1 and A2 as two
placements of one op-amp cell with ABBA input pairs, dummies and guard
rings. It measures 751.1 x 176.0 um (0.132 mm2, extracted layout), has no DRC error in the
kit's KLayout deck or in Magic's rules, and matches its schematic in LVS
(run CI3, signoff/vga_core.toml).

Every size below is the drawn cell's bounding box from `make layout`. A3
and A4 are two more placements of the op-amp cell (294.9 x 168.1 um), the
tap string (829.0 x 34.5 um) is one row of 131 identical res_high_po units
in string order with a dummy at each end and its eleven transmission gates
beside their taps, and the bias (69.8 x 60.0 um) draws its NMOS and PMOS
copies each in one row with dummies and the start-up devices apart. The
assembled analog channel, layout/vga_channel.py, measures 837.5 x 406.5 um
(0.340 mm2, drawn layout, without the register), has no DRC error, matches
spice/vga_channel.spice in LVS, and its bandwidth at code 10 on its
extracted netlist is 11.11 MHz at tt and at least 6.81 MHz (ss_cold) over
the corners (run CI3, signoff/vga_channel.toml). The register's cells are placed and routed by
the flow apart from the analog channel (section 3).

![drawn core](vga_core_layout.png)

![drawn channel](vga_channel_layout.png)

## 12 Model

embvga/model.py computes the gain stage by stage from the multiplier
equation, with K', Vt and theta of each device from the pair alone, every
tap voltage from the string alone, the resistor values from the kit's units,
and A0, GBW, the common-mode error and en of each op-amp placement from the
op-amp alone. Its noise adds the pair's channel noise, 4kT/R of R1 and R2,
every op-amp's en and the resistors of A3 and A4, each referred to the pin
through its own transfer. Its distortion takes the pair large-signal, with
mobility and an effective body factor at the lower terminal, and each
op-amp's loop error at its output level. The command bench `model` simulates
the blocks and the channel at the same corner and prints the worst gain
difference over the 11 codes, which the model_gain row bounds at 0.3 dB
(run model).

The parameters that the block simulations gave (run model: the pair's schematic, and the op-amp, tap string and bias as extracted) and the model's agreement with the channel (model against extracted) at each corner are listed below. K' is that of one device, A1's figures are in its transimpedance placement and A3's in its difference-amplifier placement.

| corner | K' (mA/V2) | Vt (V) | theta (1/V) | eta | A1 gain (dB), GBW (MHz) | A3 gain (dB), GBW (MHz) | en (nV/rtHz) | worst gain error (dB) | at code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.588 | 0.460 | 0.164 | 0.66 | 62.3, 59 | 77.2, 80 | 3.20 | 0.039 | 0 |
| ss_cold | 2.371 | 0.529 | 0.139 | 1.45 | 58.2, 35 | 75.9, 54 | 3.20 | 0.048 | 0 |
| ss_hot | 1.173 | 0.434 | 0.197 | 0.43 | 59.9, 41 | 75.7, 59 | 3.95 | 0.023 | 0 |
| ff_hot | 1.215 | 0.398 | 0.194 | 0.31 | 60.3, 91 | 74.6, 117 | 3.12 | 0.046 | 0 |

The error falls with code, as an offset of about 0.1 mV on Vc would give. The model's noise at code 10 reads 0.2 to 0.4 nV/rtHz above the channel's and its THD 0.02 to 0.05 points above (section 6.1 and 7.1), and its noise figure agrees within 0.14 dB at codes 0, 5 and 10 (section 6.2).

The model's HD2 stays near zero at tt, against 0.07 % for the channel,
because it holds A4's drive exactly antisymmetric. Its HD3 reads 12 to 20 %
high against the thd bench (run CI3).

## 13 Image rejection of an I/Q pair

A zero-IF receiver uses two channels as I and Q, and the image rejection
that the pair allows without calibration is
(1 + 2g cos(phi) + g^2)/(1 - 2g cos(phi) + g^2), with g the ratio of their
gains and phi the difference of their phases. The iq bench places two
channels on the same references and supply, each from its own 50 ohm and
with the specified load, and reads their match at 1 MHz at codes 0 and 10
over 30 fixed-seed pairs (run iq, `signoff sim signoff/embvga.toml iq
--corner C --samples 30`, commit c9a815e, extracted). The figure is a
stretch row of at least 30 dB, printed and gating nothing, since the
specification sets no limit on it.

| corner | worst of 30 pairs (dB) | code | gain match sigma, code 0 (dB) | phase match sigma, code 0 (deg) | worst at code 10 (dB) |
|---|---|---|---|---|---|
| tt | 20.82 | 0 | 0.580 | 1.97 | 37.52 |
| ss_cold | 21.67 | 0 | 0.519 | 3.13 | 29.22 |
| ss_hot | 20.58 | 0 | 0.595 | 2.98 | 35.34 |
| ff_hot | 19.16 | 0 | 0.704 | 1.29 | 39.92 |

The channel does not reach 30 dB. At code 0 the offset on Vc, about 1 mV
sigma against Vc = 25 mV, moves a pair's gain match by about 0.6 dB sigma,
and A3 subtracts the large outputs of A1 and A2, so the difference between
the phases of their two loops reaches the output magnified by
G1/(G1 - G2), 2 to 3 deg sigma. A receiver that needs more must calibrate
the gain and phase of its I and Q channels, or use the differential
channel, whose worst pair over the same corners is 30.73 dB (section
15.11).

## 14 Input range

A receiver lowers the gain to take a larger input, so the level that a
channel takes at its lowest gain matters as much as the distortion at full
gain. The table below gives the input level at which THD at 1 MHz reaches
1 % at codes 0, 5 and 10, in mV peak at pin in for the single-ended channel
and in mV peak differential at the pins for the differential one (run
range, `make range`, extracted). Each level is interpolated on log scales
between the two levels of the sweep that bracket 1 %, and the pin amplitude
of every level is set by a small-signal run and checked in the waveform.

| corner | single-ended, code 0 (mV) | code 5 (mV) | code 10 (mV) | differential, code 0 (mV) | code 5 (mV) | code 10 (mV) |
|---|---|---|---|---|---|---|
| tt | 171 | 188 | 179 | 196 | 223 | 213 |
| ss_cold | 137 | 151 | 115 | 162 | 182 | 121 |
| ss_hot | 168 | 188 | 182 | 189 | 214 | 230 |
| ff_hot | 156 | 193 | 203 | 184 | 196 | 198 |

The plot gives THD against input level at tt for both channels.

![THD against input level](thd_vs_level.png)

Neither channel takes a much larger input at code 0 than at code 10. In the
single-ended channel the balanced drive puts 2v across M1 and M2, and A1 and
A2 carry each device's whole current rather than the difference, so THD
rises steeply once 2v nears M2's overdrive, and at 280 mV peak it exceeds
70 % at every code. In the differential channel each device sees vid/2 against
its virtual ground and leaves triode only near 0.5 V peak differential, but
mobility degradation leaves an odd residual of about theta |vid|/4 in each
device's current that the quad's subtraction does not cancel. That residual
scales with the signal current as the wanted term does, so it sets
THD independently of Vc, and 1 % falls near 0.2 V peak differential at
every code. At ss_cold and code 10 the gain is highest (16 dB), so the
outputs reach the edge of their swing first, and the level falls there to
115 mV (single-ended) and 121 mV (differential).

## 15 Differential channel

### 15.1 Design

The differential channel, embvga_diff, carries the baseband as a pair (inp,
inn to outp, outn), as the mixer of a zero-IF receiver delivers it. Four
matched nfet_01v8_lvt devices, Ma to Md, form a cross-coupled quad: Ma and
Mb take inp at their drains, Mc and Md take inn, Ma and Md sit at
vgc = vg_lo + Vc and Mb and Mc at vg2 = vg_lo, and the sources of Ma and Mc
meet at the virtual ground xa, those of Mb and Md at xb. The difference of
the currents into xa and xb is K' Vc (vinp - vinn), with the square terms,
Vt and the gate level cancelled, and one fully differential transimpedance
amplifier with R and Cf on each side gives

    vout_p - vout_n = R K' Vc (vin_p - vin_n)

The op-amp's output common mode is held at vcm by a CMFB cell of its own
(vga_cmfb), so vcm is both the input common mode and the output's, and no
DC current flows through R and the quad into the input pins. The tap
string, the bias and the gain register are those of the single-ended
channel.

| block | circuit | layout |
|---|---|---|
| triode quad with R and Cf | spice/vga_quad.spice | layout/vga_quad.py |
| fully differential op-amp | spice/vga_fdopamp.spice | layout/vga_fdopamp.py |
| common-mode sense and error amplifier | spice/vga_cmfb.spice | layout/vga_cmfb.py |
| differential core | spice/vga_diff_core.spice | layout/vga_diff_core.py |
| analog differential channel | spice/vga_diff_channel.spice | layout/vga_diff_channel.py |
| top with the register | spice/embvga_diff.spice | |

### 15.2 Pins and operating conditions

The pins of spice/embvga_diff.spice are those of the single-ended top, with
in, out and vocm replaced as listed below.

| pin | type | level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| inp, inn | analog input | common mode 0.50 V, each driven from 50 ohm |
| outp, outn | analog output | common mode vcm, each into 2 pF in parallel with 10 kohm to vss |
| vcm | reference input | 0.50 V, input common mode and CMFB reference, no DC current |
| vg_lo, vg_hi | reference inputs | 1.25 V and 1.50 V |
| clk, rst_n, strobe, code[3:0] | digital inputs | as for the single-ended top (section 2) |

The operating range, the references' 100 ohm source impedance and the
register's timing are those of the single-ended channel (sections 2
and 3). Every figure below is read differentially, (v(outp) - v(outn))
against (v(inp) - v(inn)).

### 15.3 Gain

The differential gain at the pins at 100 kHz is listed below for every code
at each corner, without mismatch (run diff zin, extracted).

| code | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) |
|---|---|---|---|---|
| 0 | -8.12 | -3.61 | -9.60 | -12.36 |
| 1 | -6.13 | -1.62 | -7.62 | -10.38 |
| 2 | -4.15 | 0.36 | -5.65 | -8.41 |
| 3 | -2.17 | 2.34 | -3.67 | -6.44 |
| 4 | -0.18 | 4.33 | -1.68 | -4.46 |
| 5 | 1.78 | 6.30 | 0.28 | -2.51 |
| 6 | 3.74 | 8.25 | 2.22 | -0.57 |
| 7 | 5.71 | 10.22 | 4.18 | 1.39 |
| 8 | 7.65 | 12.15 | 6.12 | 3.31 |
| 9 | 9.58 | 14.07 | 8.04 | 5.22 |
| 10 | 11.49 | 15.96 | 9.94 | 7.10 |

Full-scale gain is 11.49 dB at tt (run CI3, extracted), inside 12 ± 1 dB.
Like the single-ended channel's, it follows mobility and R, from 7.10 dB at
ff_hot to 15.96 dB at ss_cold. The code sweep below runs the model of both
channels at the tt process and 1.80 V from -40 to 85 C, with the block
simulations made again at every temperature (run sweep, model).

![gain against code](gain_vs_code.png)

The differential channel's model gain of every code at each temperature of the
sweep is listed below (run sweep, model). The single-ended one's is in
section 4.3.

| code | -40 C (dB) | -15 C (dB) | 10 C (dB) | 35 C (dB) | 60 C (dB) | 85 C (dB) |
|---|---|---|---|---|---|---|
| 0 | -4.47 | -5.93 | -7.25 | -8.47 | -9.60 | -10.67 |
| 1 | -2.49 | -3.94 | -5.26 | -6.48 | -7.61 | -8.69 |
| 2 | -0.52 | -1.97 | -3.29 | -4.51 | -5.65 | -6.72 |
| 3 | 1.46 | 0.01 | -1.31 | -2.53 | -3.67 | -4.74 |
| 4 | 3.44 | 1.99 | 0.67 | -0.55 | -1.69 | -2.77 |
| 5 | 5.40 | 3.95 | 2.63 | 1.41 | 0.27 | -0.81 |
| 6 | 7.35 | 5.90 | 4.57 | 3.35 | 2.22 | 1.13 |
| 7 | 9.31 | 7.86 | 6.54 | 5.32 | 4.18 | 3.09 |
| 8 | 11.25 | 9.80 | 8.48 | 7.26 | 6.11 | 5.02 |
| 9 | 13.18 | 11.73 | 10.41 | 9.19 | 8.04 | 6.94 |
| 10 | 15.09 | 13.65 | 12.33 | 11.10 | 9.95 | 8.85 |

The two channels' curves lie within 0.2 dB of each other at every code and
temperature, since both take their Vc from the same string and their K' and
R from the same kit devices. Every step of the differential sweep lies
between 1.91 and 1.99 dB.

### 15.4 Step accuracy

Every step between adjacent codes, over 30 fixed-seed mismatch samples at
each of the four corners, lies between 1.875 and 2.035 dB against
2.0 ± 0.4 dB (run CI3, gain bench, extracted). Through the register, in one
transient at a 5 MHz clk, the static steps read 1.857 to 1.982 dB at tt,
1.812 to 1.980 dB at ss_cold, 1.866 to 1.981 dB at ss_hot and 1.847 to
1.979 dB at ff_hot (run CI3, settle bench, extracted).

The model breaks the first step's mismatch into terms, each as an offset on
Vc (run diff delta, model, from the blocks alone with 30 fixed-seed samples
at each corner): the quad's (Vt_a + Vt_d - Vt_b - Vt_c)/2 from the quad
block, the string's error at tap 0, and their sum, which moves the step.
The mean of the two R is a gain factor, which moves every code alike and no
step, and is given as the equivalent offset for the match of two channels.
The window is the range of offset that keeps the first step within
2.0 ± 0.4 dB.

| corner | samples | sigma quad (mV) | sigma string (mV) | sigma step (mV) | sigma r_mean (mV) | worst step (mV) | window (mV) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 30 | 0.294 | 0.098 | 0.321 | 0.015 | 0.753 | -4.8 to 6.6 | 4.17 |
| ss_cold | 30 | 0.295 | 0.099 | 0.322 | 0.015 | 0.754 | -4.7 to 6.6 | 4.14 |
| ss_hot | 30 | 0.302 | 0.096 | 0.328 | 0.015 | 0.769 | -4.8 to 6.6 | 4.19 |
| ff_hot | 30 | 0.296 | 0.097 | 0.323 | 0.014 | 0.759 | -4.8 to 6.5 | 4.19 |

The step's offset has a sigma of 0.32 mV, a third of the single-ended
channel's 0.87 mV (section 4.2), and its least margin to the window is
4.1 mV.

### 15.5 Input impedance

The differential input impedance between inp and inn at 100 kHz, and the
gain from the two 50 ohm sources beside the gain at the pins, are listed
below (run diff zin, extracted). Each pin sees about half the differential
figure to vcm, and the impedance falls as the gain rises because Ma and Md
conduct more. Its phase stays within 0.6 deg at 1 MHz.

| code | \|Zin\| tt (ohm) | \|Zin\| ss_cold (ohm) | \|Zin\| ss_hot (ohm) | \|Zin\| ff_hot (ohm) | gain at the pins, tt (dB) | gain from 50 ohm, tt (dB) |
|---|---|---|---|---|---|---|
| 0 | 1087 | 930 | 1378 | 1206 | -8.12 | -8.88 |
| 1 | 1077 | 918 | 1365 | 1196 | -6.13 | -6.90 |
| 2 | 1064 | 903 | 1350 | 1184 | -4.15 | -4.93 |
| 3 | 1048 | 886 | 1332 | 1170 | -2.17 | -2.96 |
| 4 | 1028 | 864 | 1309 | 1152 | -0.18 | -0.99 |
| 5 | 1005 | 839 | 1282 | 1131 | 1.78 | 0.96 |
| 6 | 978 | 810 | 1250 | 1105 | 3.74 | 2.89 |
| 7 | 945 | 776 | 1212 | 1075 | 5.71 | 4.83 |
| 8 | 908 | 738 | 1168 | 1040 | 7.65 | 6.74 |
| 9 | 865 | 695 | 1118 | 1000 | 9.58 | 8.63 |
| 10 | 818 | 649 | 1061 | 954 | 11.49 | 10.49 |

From the two 50 ohm sources the gain reads 0.8 dB (code 0) to 1.0 dB
(code 10) below the gain at the pins at tt, and 0.9 to 1.2 dB at ss_cold.

At code 10 the common-mode input impedance, both pins driven together, is
2.8 to 3.7 kohm at 100 kHz over the corners, and the gain from the input
common mode to the output common mode is -23 to -26 dB at 100 kHz and -6 to
-8 dB at 1 MHz (run diff zin, extracted).

### 15.6 Noise

The input-referred noise at 1 MHz and code 10, with noiseless 50 ohm
sources, is given below: the channel's figure (extracted, run CI3) beside
the model's figure and its share of each block (model, run diff model). The
shares add in power.

| corner | channel (nV/rtHz) | limit (nV/rtHz) | model (nV/rtHz) | quad | the two R | op-amp | op-amp en, differential (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 23.5 | 30 | 23.8 | 13.0 | 3.5 | 19.6 | 5.17 |
| ss_cold | 16.6 | 35 | 16.8 | 8.3 | 1.9 | 14.5 | 4.80 |
| ss_hot | 30.8 | 35 | 31.2 | 17.5 | 4.9 | 25.3 | 6.14 |
| ff_hot | 31.3 | 35 | 31.6 | 18.1 | 5.5 | 25.3 | 5.53 |

The noise figure from the two 50 ohm sources at 1 MHz, at tt, is plotted in
section 6.2 against the gain at the pins for both channels (run nf).

The table gives the differential model's figures at tt for every code, with
the input impedance of each pin, and the channel's noise figure from .noise
with both sources noisy at three codes (run nf).

| code | gain (dB) | input impedance (ohm) | noise (nV/rtHz) | NF, model (dB) | NF, channel (dB) |
|---|---|---|---|---|---|
| 0 | -8.09 | 543 | 186.0 | 43.96 | 43.85 |
| 1 | -6.11 | 538 | 149.0 | 42.04 |  |
| 2 | -4.14 | 532 | 119.8 | 40.15 |  |
| 3 | -2.15 | 524 | 96.4 | 38.28 |  |
| 4 | -0.17 | 514 | 77.7 | 36.42 |  |
| 5 | 1.79 | 502 | 63.0 | 34.62 | 34.49 |
| 6 | 3.73 | 489 | 51.3 | 32.86 |  |
| 7 | 5.70 | 472 | 41.9 | 31.13 |  |
| 8 | 7.64 | 454 | 34.5 | 29.47 |  |
| 9 | 9.57 | 433 | 28.5 | 27.87 |  |
| 10 | 11.49 | 409 | 23.8 | 26.35 | 26.24 |

The differential channel's noise figure lies 1.9 dB (code 10) to 3.1 dB
(code 0) below the single-ended one's at the same gain. Its reference is
the noise of two 50 ohm sources, twice that of one, while its own
input-referred noise is of the same order (23.8 against 20.5 nV/rtHz at
code 10, model).

### 15.7 Linearity

THD for 100 mV peak differential at the pins, 1 MHz, code 10, is listed
below (run CI3, thd bench, extracted; run diff model for the model's
figure). The quad cancels the even orders, so HD2 stays near 0.01 % and
HD3 is nearly all of THD.

| corner | THD (%) | HD2 (%) | HD3 (%) | model THD (%) | phase of the gain (deg) |
|---|---|---|---|---|---|
| tt | 0.21 | 0.002 | 0.21 | 0.22 | -4.7 |
| ss_cold | 0.43 | 0.014 | 0.43 | 0.43 | -8.0 |
| ss_hot | 0.22 | 0.002 | 0.22 | 0.21 | -5.8 |
| ff_hot | 0.30 | 0.002 | 0.30 | 0.31 | -3.3 |

Two tones of equal amplitude at 0.9 and 1.1 MHz drive the pins in
antiphase, each pin from its own 50 ohm (run diff iip3, extracted). The
table gives the intercept extrapolated from IM3 at the tone level named,
peak per tone differential at the pins, dBV relative to 1 V rms and dBm
taking that voltage across the 100 ohm differential source. IM3 rises by
2.1 to 2.6 dB per dB of tone level, not 3, because the quad's residual goes
with v|v|, so IM3 at a stated level is the figure to use in a budget.

| corner | IIP3 at 50 mV, code 10 (dBV) | IIP3 at 50 mV, code 10, 100 ohm (dBm) | IM3 at 50 mV, code 10 (dBc) | IIP3 at 25 mV, code 10 (dBV) | IM3 slope, code 10 (dB/dB) | IIP3 at 50 mV, code 0 (dBV) | IM3 at 50 mV, code 0 (dBc) |
|---|---|---|---|---|---|---|---|
| tt | -1.4 | 8.6 | -55.3 | -3.9 | 2.16 | -2.2 | -53.6 |
| ss_cold | -4.1 | 5.9 | -49.9 | -5.4 | 2.57 | -3.3 | -51.5 |
| ss_hot | -1.6 | 8.4 | -55.0 | -4.2 | 2.11 | -2.7 | -52.6 |
| ff_hot | -2.9 | 7.1 | -52.2 | -4.8 | 2.38 | -3.2 | -51.7 |

### 15.8 Supply rejection

The symmetric channel turns none of the supply's ripple into a
differential signal at nominal, so its supply rejection comes from
mismatch. The table gives the worst and the median over 30 fixed-seed
samples at each corner of PSRR at 1 MHz (the gain from the pins over the
differential gain from vdd), and of the gain from vdd to the outputs'
common mode (run diff psrr, extracted).

| figure | over 30 samples | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PSRR, code 10 (dB) | worst | 63.2 | 58.2 | 62.3 | 65.2 |
| PSRR, code 10 (dB) | median | 74.7 | 69.5 | 73.9 | 73.2 |
| PSRR, code 0 (dB) | worst | 45.8 | 41.4 | 44.7 | 47.3 |
| PSRR, code 0 (dB) | median | 57.2 | 52.8 | 56.4 | 56.5 |
| vdd to differential output, code 10 (dB) | worst | -51.8 | -42.3 | -52.4 | -58.1 |
| vdd to differential output, code 10 (dB) | median | -63.2 | -53.5 | -64.0 | -66.0 |
| vdd to differential output, code 0 (dB) | worst | -53.9 | -45.0 | -54.3 | -59.6 |
| vdd to differential output, code 0 (dB) | median | -65.3 | -56.5 | -65.9 | -68.8 |
| vdd to output common mode, code 10 (dB) | worst | -28.5 | -22.5 | -24.6 | -31.0 |
| vdd to output common mode, code 10 (dB) | median | -29.4 | -24.6 | -26.1 | -31.7 |
| vdd to output common mode, code 0 (dB) | worst | -28.4 | -22.4 | -24.5 | -31.0 |
| vdd to output common mode, code 0 (dB) | median | -29.4 | -24.6 | -26.1 | -31.6 |

The limit of the project row psrr is 40 dB at codes 0 and 10, and the worst
sample, 41.4 dB, lies at code 0 at ss_cold. The supply reaches the output
common mode at -22 to -31 dB, which the next stage must reject as it takes
the pair.

### 15.9 Dynamic performance

The -3 dB bandwidth at code 10, the settling after a code change through
the register, the phase margins of the differential loop (every code), of
the CMFB loop and of the first stage's own common-mode loop (codes 0 and
10), and the start-up from a 10 us supply ramp are listed below (run CI3,
extracted).

| corner | -3 dB bandwidth (MHz) | settling error at 1 us (dB) | phase margin, differential loop (deg) | phase margin, CMFB loop (deg) | phase margin, first stage (deg) | start-up time (us) | bias current after start-up (uA) | output common mode less vcm (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 14.91 | 1.3e-06 | 84.1 | 76.8 | 88.3 | 9.38 | 10.16 | 0.44 |
| ss_cold | 7.90 | 6.4e-06 | 91.1 | 76.2 | 89.3 | 9.50 | 6.49 | 0.03 |
| ss_hot | 12.22 | 6.1e-06 | 84.9 | 77.7 | 89.2 | 9.30 | 9.23 | 0.38 |
| ff_hot | 24.85 | 3.3e-06 | 79.6 | 78.0 | 85.9 | 9.30 | 15.43 | 1.31 |

The limits are 5 MHz, 0.1 dB, 55 deg for every loop, 20 us, 5 uA and
± 20 mV. Each phase margin is the least over its codes. The loops are
broken in probe copies: the differential and CMFB loops with the quad's
schematic beside the extracted op-amp and CMFB cell, and the first stage's
loop, which never leaves the drawn op-amp, on the op-amp's schematic. The
assembled channel's own extraction gives 7.90 to 24.85 MHz (run CI3,
signoff/vga_diff_channel.toml).

### 15.10 Power and offset

Power counts the supply, reference and select pins over the thd bench's run
at code 10, and a run with the same drive at code 0 (run diff power,
extracted). The register's own power is not in it.

| corner | supply (V) | temperature (C) | power, code 10 (mW) | power, code 0 (mW) |
|---|---|---|---|---|
| tt | 1.80 | 27 | 2.19 | 2.19 |
| ss_cold | 1.62 | -40 | 1.22 | 1.22 |
| ss_hot | 1.62 | 85 | 1.76 | 1.76 |
| ff_hot | 1.98 | 85 | 3.68 | 3.68 |
| ff_cold_reshigh | 1.62 | -40 | 1.26 | 1.26 |
| ff_hot_lowvdd | 1.62 | 85 | 2.77 | 2.77 |
| ss_hot_reslow | 1.62 | 85 | 2.77 | 2.77 |

The output offset at code 10 before trim reads -41.6 to 45.5 mV as mean
plus and minus three sigma over 30 samples at tt, against the 50 mV stretch
row (run CI3, offset bench, extracted). The op-amp's own offset reaches the
output through the noise gain 1 + R (G1 + G0), so it moves the DC level but
not the gain.

### 15.11 Image rejection of an I/Q pair

The iq bench places two differential channels on the same references and
supply, each from its own pair of 50 ohm sources, and reads their gain and
phase match at 1 MHz at codes 0 and 10 over 30 fixed-seed pairs (run iq,
extracted). The figure is a stretch row of at least 30 dB.

| corner | worst of 30 pairs (dB) | code | gain match sigma, code 0 (dB) | phase match sigma, code 0 (deg) |
|---|---|---|---|---|
| tt | 31.96 | 0 | 0.165 | 0.187 |
| ss_cold | 30.73 | 0 | 0.174 | 0.494 |
| ss_hot | 31.75 | 0 | 0.168 | 0.231 |
| ff_hot | 32.96 | 0 | 0.171 | 0.055 |

At code 10 the worst pair keeps 33.7 dB or more (ss_cold). The quad
subtracts at its virtual grounds with fingers of 6.25/5, so its offset on
Vc is about a third of the single-ended pair's, and its one op-amp carries
only the difference current, which keeps the phase match within 0.5 deg
sigma.

### 15.12 Layout

Every block is drawn by a klayout.db script on the kit's devices written by
Magic's generators. The quad is one common-centroid array of four rows of
eight 6.25/5 fingers (A B D C C D B A, B A C D D C A B, twice, mirrored)
with a dummy at each row end, in its own isolated p-well. The two R are
interdigitated units of one row with end dummies, the two Cf are mirrored,
and xa and xb run as an equal pair. The op-amp cell is symmetric about its
vertical axis with a cross-coupled input pair, and the CMFB cell's sense
strings are interdigitated and its pair cross-coupled. The sizes below are
the drawn cells' bounding boxes (`make layout`).

| cell | size (um) | area (mm2) |
|---|---|---|
| vga_quad | 87.75 x 100.61 | 0.009 |
| vga_fdopamp | 255.00 x 123.46 | 0.031 |
| vga_cmfb | 140.26 x 105.67 | 0.015 |
| vga_diff_core | 521.87 x 132.80 | 0.069 |
| vga_diff_channel, with the tap string and bias | 837.00 x 175.44 | 0.147 |

The core and the assembled channel have no DRC error in the kit's KLayout
deck or in Magic's rules, and each matches its schematic in LVS (run CI3,
signoff/vga_diff_core.toml and signoff/vga_diff_channel.toml). The core's
extraction holds 4.34 pF of wiring and the channel's 5.65 pF.

![drawn differential channel](vga_diff_channel_layout.png)

### 15.13 Model

The differential section of embvga/model.py takes each quad device's K', Vt
and theta from one device alone (the quad's eight 6.25/5 fingers on the
kit's device), the taps from the string, R and Cf from the kit's units, and
the op-amp's differential gain, GBW and en from vga_fdopamp with vga_cmfb
and the bias, loaded as in the channel (the op-amp, CMFB cell, string and
bias as extracted). It solves the nodes inp, inn, xa and xb with R and Cf
on each side and outp - outn = A (xa - xb), which gives

    vod/vid = R [G(Vov1) - G(Vov0)] / (1 + (1 + R (G1 + G0))/A),
    G(Vov) = K' Vov/(1 + theta Vov)

with Vov1 and Vov0 the overdrives at vgc and vg2 against the virtual
grounds at vcm. The offsets on Vc are the quad's Vt and the string's taps,
and the mean of the two R and K' are gain factors. Noise adds the quad's
4kTG, the two R and the op-amp's en through its noise gain. Distortion
takes each device large-signal at its virtual ground, with the op-amp's
loop error following the output level. The command bench `model` of
signoff/embvga_diff.toml simulates the blocks and the channel at the same
corner and prints the worst gain difference over the 11 codes, which the
project row model_gain bounds at the specification's 0.3 dB (run diff
model). It takes about 20 CPU seconds a corner.

The parameters that the block simulations gave and the model's agreement
with the channel (model against extracted) at each corner are listed below.
K' is that of one device (W/L = 10). The sigma of Vt and the match of two
channels come from a block run of 128 device copies and 128 R sides drawn
with the kit's mismatch at a fixed seed.

| corner | K' (mA/V2) | Vt (V) | theta (1/V) | R (kohm) | Cf (pF) | A0 (dB), GBW (MHz) | worst gain error (dB) | at code | sigma Vt (mV) | match sigma, code 0 (dB) | match sigma, code 10 (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.176 | 0.460 | 0.164 | 5.826 | 0.295 | 47.1, 203 | 0.027 | 0 | 0.303 | 0.153 | 0.017 |
| ss_cold | 4.742 | 0.529 | 0.139 | 6.434 | 0.334 | 47.1, 152 | 0.048 | 0 | 0.303 | 0.152 | 0.017 |
| ss_hot | 2.345 | 0.434 | 0.197 | 6.833 | 0.334 | 46.1, 152 | 0.012 | 0 | 0.312 | 0.158 | 0.018 |
| ff_hot | 2.430 | 0.398 | 0.194 | 5.141 | 0.259 | 38.6, 224 | 0.015 | 0 | 0.306 | 0.156 | 0.017 |

The error is largest at code 0 and falls with code, as an offset of about
0.1 mV on Vc would give, and it stays within 0.05 dB at every code and
corner. The model's noise at code 10 reads 0.2 to 0.4 nV/rtHz above the
channel's, its THD within 0.01 points of it (sections 15.6 and 15.7), and
its noise figure within 0.13 dB at codes 0, 5 and 10. Its distortion takes
each device's odd residual from a cubic term fitted to the quad device's
own large-signal run, and the op-amp's input error from its gain against
output level and input common mode, read from the op-amp with its CMFB
alone.

The match of two channels, 0.153 dB sigma at code 0 at tt, lies beside the
iq bench's 0.165 dB over 30 pairs (run CI3, iq bench, extracted). At code
10 the model gives 0.017 dB against the bench's 0.034 dB, because there the
quad's offset is small against Vc and the mismatch of the op-amp's loop and
of the R and Cf ratios, which the model leaves out, is as large. The planted
fault diff_r_units, which draws xb's R with a unit more than xa's, moves the
channel 1.15 dB away from the model at tt, and the model row catches it.
