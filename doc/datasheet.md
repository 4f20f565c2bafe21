# embvga datasheet

embvga is the baseband variable-gain amplifier of one I or Q channel of a
zero-IF sub-GHz receiver on SKY130. A 4-bit code, latched by a synchronous
gain register on a frame strobe, selects one of 11 gains from -8 dB to +12 dB
in 2 dB steps. The gain cell is a triode-MOSFET four-quadrant multiplier: two
matched nfet_01v8_lvt devices take the input at their drains, their sources
sit at the virtual grounds of the transimpedance amplifiers A1 and A2, and the
difference amplifier A3 cancels the square term, so that

    vout - vocm = 2 K' R (Rf/Ri) Vc (vin - vcm)

with Vc = 25 mV x 1.259^n taken from a res_high_po string. A4 drives the
references of A1 and A2 with vcm - v, which holds the mid-channel potential of
M1 and M2 constant. Every analog block is drawn: the core (M1, M2, R1 to R8,
Cf1, Cf2, C8, A1 and A2), A3 and A4, the tap string and the bias, assembled
into one drawn channel. The figures below name their runs: those of runs CI3
and CI2 are simulated with every block extracted, and the earlier runs with
the core alone extracted (section 1). Run CI3 has the op-amp cell's zero
resistors at 1.5 kohm, the earlier runs at 1 kohm. That raised the phase
margin, lowered the bandwidth at code 10 by 12 to 17 % and moved the noise
by at most 0.02 nV/rtHz (design_notes.md, section 16.8). The redrawn
op-amp cell also renumbered the extracted devices, which changes the draws
of each fixed-seed mismatch sample, so the spread of the gain steps reads
up to 0.04 dB differently from run CI2.

## 1 Sources of the figures

Each figure names its source and the run that made it. The source is one of:

| source | meaning |
|---|---|
| extracted | ngspice on the whole channel with its drawn blocks as extracted from their layouts (capacitance only). In every run of the table below but CI2, CI3, iq, crossings2 and compare, the core alone was drawn, and A3, A4, the tap string and the bias were schematic transistors. In those five every analog block is extracted, with each device's parallel fingers merged into one (make netlists), except where compare names Magic's own netlist |
| schematic | ngspice on schematic transistors alone |
| model | embvga/model.py, with its parameters from block simulations at the same corner |
| routed | OpenROAD static timing of the routed register, 5 % derate |
| logic | Icarus Verilog on the RTL and on the synthesised gate netlist |

The runs are listed below. Every run used the locked corners: tt (1.80 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot
(1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low), and where named the
crossings ff_cold_reshigh (ff, high, 1.62 V, -40 C), ff_hot_lowvdd (ff, low,
1.62 V, 85 C) and ss_hot_reslow (ss, low, 1.62 V, 85 C). The circuits and
the layout scripts are the same in every run listed up to CI. Runs CI2,
crossings2 and compare add the drawn A3, A4, tap string and bias, and the
solver options that design_notes.md, section 11.1 gives.

| run | command | commit |
|---|---|---|
| CI | .ci/run on a clean clone: `signoff run` on both configurations, SIGNOFF PASS | ba7a0bb |
| CI2 | .ci/run on a clean clone with every analog block drawn: `signoff run` on every configuration in signoff/, SIGNOFF PASS | 8ab4d67 |
| CI3 | the same, with the op-amp's zero resistors at 1.5 kohm and the differential channel drawn, SIGNOFF PASS | a90e287 |
| iq | `signoff sim signoff/embvga.toml iq --corner C --samples 30` at the four corners | c9a815e |
| crossings2 | `make crossings` with every analog block extracted in the channel benches | 206fb76 |
| compare | `make compare`, every bench at tt on Magic's netlists and on the merged ones | 206fb76 |
| corners | `signoff sim signoff/embvga.toml BENCH --corner C` for noise, thd, ac, stability, startup and bias at ss_cold, ss_hot and ff_hot | 86045a8 |
| typical | `make typical` at JOBS=2, every bench at tt without mismatch samples | 9b745ec, Makefile as in 9e169e2 |
| settle | `signoff sim signoff/embvga.toml settle --corner C` at ss_cold, ss_hot and ff_hot | a1b1f69 |
| model | `signoff sim signoff/embvga.toml model --corner C` at the four corners | 1ad29bd |
| delta | `make delta` | b6aef02 |
| sweep | `make sweep` | 1ad29bd |
| nf | `make nf` | 1ad29bd |
| zin, iip3, psrr | `make zin`, `make iip3`, `make psrr` | 3fa03b3 |
| power | `make power` | 89eef02 |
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
netlist (run typical, logic bench), an unknown select after reset counting
as a failure.

## 4 Gain

### 4.1 Gain at every code and corner

The gain from pin in to pin out at 100 kHz is listed below for every code,
at each corner, without mismatch (run model, channel gains, extracted).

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
each of the four corners, lies between 1.83 and 2.32 dB against 2.0 ± 0.4 dB
(run CI, gain bench, extracted). The worst, 2.32 dB, is at ff_hot, sample
25. Through the register, in one transient at a 5 MHz clk, the static steps
read 1.89 to 2.00 dB at tt, 1.86 to 1.99 dB at ss_cold, 1.90 to 1.98 dB at
ss_hot and 1.90 to 2.05 dB at ff_hot (runs typical and settle, settle bench,
extracted).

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
| tt | 30 | 0.74 | 0.38 | 0.27 | 0.20 | 0.08 | 0.98 | -2.29 | -4.2 to 6.4 | 2.25 |
| ss_cold | 30 | 0.72 | 0.38 | 0.20 | 0.14 | 0.08 | 0.94 | -2.17 | -4.3 to 6.3 | 2.56 |
| ss_hot | 30 | 0.76 | 0.39 | 0.29 | 0.23 | 0.08 | 1.02 | -2.40 | -4.4 to 6.2 | 2.42 |
| ff_hot | 30 | 0.76 | 0.39 | 0.33 | 0.27 | 0.08 | 1.03 | -2.43 | -3.6 to 6.9 | 1.50 |

### 4.3 Full scale over temperature

Full-scale gain is 11.47 dB at tt (run CI, extracted), inside 12 ± 1 dB.
Gain follows the mobility of M1 and M2 and the resistance of R1 and Rf, so it
spreads with temperature. Over the corners it reads 16.15 dB at ss_cold,
9.95 dB at ss_hot and 7.62 dB at ff_hot (run zin, extracted). The code sweep
below runs the model at the tt process and 1.80 V from -40 to 85 C in 25 C
steps, with the block simulations made again at every temperature (run
sweep, model).

![gain against code](gain_vs_code.png)

The gain of every code in dB at each temperature of the sweep is listed below.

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
source, is given below: the channel's figure (extracted, runs corners and typical)
beside the model's figure and the model's share of each block (model, run
model).

| corner | channel (nV/rtHz) | limit (nV/rtHz) | model (nV/rtHz) | M1, M2 | R1, R2 | A1, A2 | A3, Ri, Rf | A4, R7, R8 | references |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.2 | 30 | 20.5 | 6.6 | 8.9 | 11.4 | 11.8 | 5.2 | 1.3 |
| ss_cold | 12.6 | 35 | 12.9 | 4.2 | 4.8 | 7.7 | 6.5 | 4.9 | 1.1 |
| ss_hot | 28.3 | 35 | 28.6 | 8.8 | 12.5 | 16.2 | 16.8 | 6.2 | 1.5 |
| ff_hot | 29.9 | 35 | 30.2 | 9.1 | 14.2 | 15.8 | 18.6 | 5.2 | 1.5 |

The block columns are the model's shares in nV/rtHz, which add in power. The channel's own noise bench counts the extracted core as one block, since its devices are flat and renumbered, so the shares are the model's alone.

### 6.2 Noise figure

The noise figure from a 50 ohm source at 1 MHz, at tt, is plotted against
the gain at the pin for every code (run nf). The line is the model; the
squares are .noise runs of the channel at codes 0, 5 and 10 with the source
resistor noisy (extracted).

![noise figure against gain](nf_vs_gain.png)

The table gives the model's figures at tt for every code, and the channel's noise figure at three codes (run nf).

| code | gain (dB) | input impedance (ohm) | noise (nV/rtHz) | NF, model (dB) | NF, channel (dB) |
|---|---|---|---|---|---|
| 0 | -8.28 | 428 | 183.6 | 47.06 | 47.05 |
| 1 | -6.28 | 424 | 146.1 | 45.08 |  |
| 2 | -4.30 | 420 | 116.5 | 43.12 |  |
| 3 | -2.30 | 415 | 92.9 | 41.16 |  |
| 4 | -0.31 | 409 | 74.1 | 39.21 |  |
| 5 | 1.66 | 402 | 59.3 | 37.30 | 37.26 |
| 6 | 3.63 | 393 | 47.6 | 35.41 |  |
| 7 | 5.61 | 382 | 38.2 | 33.54 |  |
| 8 | 7.57 | 370 | 30.9 | 31.72 |  |
| 9 | 9.52 | 355 | 25.1 | 29.94 |  |
| 10 | 11.47 | 338 | 20.5 | 28.24 | 28.12 |

## 7 Linearity

### 7.1 Harmonic distortion

THD for a 100 mV peak, 1 MHz tone at the pin and code 10 is listed below
(runs corners and typical, thd bench, extracted; run model for the model's
figure).

| corner | THD (%) | HD2 (%) | HD3 (%) | model THD (%) | phase of the gain (deg) |
|---|---|---|---|---|---|
| tt | 0.38 | 0.07 | 0.36 | 0.43 | -8.2 |
| ss_cold | 0.61 | 0.10 | 0.55 | 0.63 | -12.8 |
| ss_hot | 0.40 | 0.10 | 0.38 | 0.44 | -11.1 |
| ff_hot | 0.37 | 0.10 | 0.34 | 0.39 | -5.6 |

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
| ss_cold | -4.8 | 8.2 | -48.4 | -8.7 | 1.71 | -5.7 |
| ss_hot | -4.5 | 8.5 | -49.1 | -8.7 | 1.59 | -5.6 |
| ff_hot | -4.0 | 9.0 | -50.0 | -8.2 | 1.62 | -5.3 |

At tt and code 10, runs of the same bench at other tone levels gave an extrapolated IIP3 of -12.1, -8.3, -4.2 and -0.7 dBV at 12, 25, 50 and 100 mV per tone (iip3 bench, extracted, outside the make target). For a system budget, IM3 of -49.7 dBc at 50 mV per tone is the figure to use.

## 8 Supply rejection

PSRR at 1 MHz is the gain from pin in to out over the gain from vdd to out
(run psrr, extracted).

| corner | PSRR, code 10 (dB) | PSRR, code 0 (dB) | vdd to out, code 10 (dB) | vdd to out, code 0 (dB) |
|---|---|---|---|---|
| tt | 42.5 | 20.1 | -31.1 | -28.5 |
| ss_cold | 47.5 | 21.6 | -31.4 | -25.3 |
| ss_hot | 38.2 | 16.2 | -28.3 | -25.9 |
| ff_hot | 40.3 | 19.1 | -32.7 | -31.4 |

The supply reaches the output at about -25 to -33 dB at every code, so PSRR falls with the gain, to 16 dB at code 0 (ss_hot).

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
| ss_cold | 1.62 | -40 | 3.57 |
| ss_hot | 1.62 | 85 | 5.27 |
| ff_hot | 1.98 | 85 | 11.34 |
| ff_cold_reshigh | 1.62 | -40 | 3.75 |
| ff_hot_lowvdd | 1.62 | 85 | 8.25 |
| ss_hot_reslow | 1.62 | 85 | 8.06 |

Power follows the constant-gm reference, which rises with temperature and with fast devices and falls with high resistors. Off typical it exceeds 8 mW at ff_hot (11.34 mW) and at the hot crossings ff_hot_lowvdd (8.25 mW) and ss_hot_reslow (8.06 mW), where the specification sets no limit. A system budget must allow 11.4 mW.

The output offset at code 10 before trim, |mean| + 3 sigma over 30 samples
at tt, is 39.2 mV against the 50 mV stretch row (run CI, offset bench,
extracted).

## 11 Layout

The core is drawn by layout/vga_core.py with klayout.db, on the kit's devices
written by Magic's generators: M1 and M2 as four fingers each in a two-row
common centroid with end dummies, in an isolated p-well with its body ring,
R1 and R2 as eight interdigitated units with dummies, and A1 and A2 as two
placements of one op-amp cell with ABBA input pairs, dummies and guard
rings. It measures 751.1 x 176.0 um (0.132 mm2, extracted layout), has no DRC error in the
kit's KLayout deck or in Magic's rules, and matches its schematic in LVS
(run CI, signoff/vga_core.toml).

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

The parameters that the block simulations gave (schematic blocks alone, run model) and the model's agreement with the channel (model against extracted) at each corner are listed below. K' is that of one device, A1's figures are in its transimpedance placement and A3's in its difference-amplifier placement.

| corner | K' (mA/V2) | Vt (V) | theta (1/V) | eta | A1 gain (dB), GBW (MHz) | A3 gain (dB), GBW (MHz) | en (nV/rtHz) | worst gain error (dB) | at code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.588 | 0.460 | 0.164 | 0.66 | 62.3, 63 | 77.2, 84 | 3.19 | 0.039 | 0 |
| ss_cold | 2.371 | 0.529 | 0.139 | 1.45 | 58.4, 38 | 76.0, 57 | 3.19 | 0.048 | 0 |
| ss_hot | 1.173 | 0.434 | 0.197 | 0.43 | 60.0, 43 | 75.8, 62 | 3.93 | 0.023 | 0 |
| ff_hot | 1.215 | 0.398 | 0.194 | 0.31 | 60.2, 97 | 74.5, 123 | 3.11 | 0.046 | 0 |

The error falls with code, as an offset of about 0.1 mV on Vc would give. The model's noise at code 10 reads 0.2 to 0.4 nV/rtHz above the channel's and its THD 0.02 to 0.05 points above (section 6.1 and 7.1), and its noise figure agrees within 0.12 dB at codes 0, 5 and 10 (section 6.2).

The model's HD2 stays near zero at tt, against 0.07 % for the channel,
because it holds A4's drive exactly antisymmetric. Its HD3 reads 12 to 16 %
high.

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
channel, whose worst pair over the same corners is 30.73 dB (README.md,
section 3).
