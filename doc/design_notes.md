# embvga design notes

Design failures met while building the channel, each with its cause and fix.
Figures come from the schematic unless a note says otherwise, and each names
the bench and corner that showed it.

## 1 Bias

**Start-up held a 30 nA state at ss_cold.** The first start-up sensed the
voltage on the NMOS gate node. At ss_cold the core rested at 33 nA with that
node at 0.54 V, enough for the sense device to hold the kick off
(block bench bias_ramp, ss_cold). The core was also built of standard-Vt
devices, whose Vgs and Vsg together need more than 1.62 V at -40 C. The core,
mirrors and sense are now nfet_01v8_lvt and pfet_01v8_lvt, and the sense is a
copy of the core current against a weak pull-up, so the kick stays on until
about 1 uA flows. The reference then reads 6.5 uA at ss_cold, 10.2 uA at tt
and 15.4 uA at ff_hot (bias_ramp).

## 2 Triode pair and difference amplifier

**The reference resistance of vocm moved the first gain step.** vocm reaches
R6 through 100 ohm, which unbalances the two ratios of A3 by 1.7 %. The
common-mode signal at A3's inputs, about 1.8 times the input, then leaks into
the output and moved the first step by 0.14 dB at tt (gain bench, with a
stand-in op-amp, against a run with vocm's resistance shorted). R4 now
carries a 100 ohm unit of the same resistor in series, which balances the
ratios to the tempco of that unit.

## 3 Tap string

**Whole-unit strings could not meet 0.05 dB a step.** With tap 0 at exactly
a tenth of the span, no series string of up to 250 whole units came within
0.05 dB. Half units would have needed 250 units of 62 ohm, less than the
head resistance of even a 5.73 um unit. Small series-parallel groups of one
unit reach 0.0145 dB with 131 units (tapstring_dc, every corner).

**A 1.41 um unit could not be used at 16 uA.** Its head alone is 221 ohm,
more than the 135 ohm unit that the string needs, so the unit is 5.73 um
wide.

**The first switch was too resistive.** A 4 um pfet gave about 1.9 kohm on,
and 5.38 kohm Thevenin resistance at tap 7. The pfet is now 10 um wide, and
the worst tap reads 5.13 kohm at ss_hot (tapstring_dc).

## 4 Gain register

**abc mapped logic onto an isolation cell.** The lpflow cells are now
excluded from mapping.

**Yosys reported the selects as undriven.** It did not know the cells' pin
directions until the Liberty file was read with read_liberty -lib before the
RTL.

**The testbench's glitch check assumed zero delay.** It failed on the gate
netlist with unit delays, so changes are now allowed within a quarter period
after an edge or a reset. A random reset released exactly on a clock edge
and a reset check 1 ns after the event were timing hazards of the bench
itself, and were moved off the edges.

**The kit's flip-flops missed clock edges in ngspice at coarse steps.** With
a step limit of 0.5 to 2 ns, the transistor register missed up to 11 edges at
ff_hot under both trap and gear, with no fault in the circuit. The block
bench register_tran uses gear with a 0.2 ns limit, which matches trap at
0.1 ns.

In the channel benches the register also missed loads: at ff_hot the settle
bench read every code from 0 to 6 at one gain (settle, ff_hot, with trap and
a 1 ns limit). The block deck passed at ff_hot with a 2 ns limit under gear,
and under trap with trtol=1, but failed under trap with the default trtol=7.
Every bench that contains the register then ran gear with trtol=1, which
kept a 1 ns limit affordable, and the settle bench then read monotonic
steps at ff_hot. They now run gear with the default tolerance, which read
the same figures at every corner in a third fewer iterations (section 11.1).

**An echo of an indexed vector fails in ngspice.** Each element is copied
into a scalar with let before it is printed.

## 5 Op-amp

**The pair could not reach 3.5 mS at 160 uA.** The gm/Id of pfet_01v8_lvt
tops out near 16 /V, and the pair alone gave 3.0 nV/rtHz at that current.
The pair runs at about 275 uA a side, and the output stage was cut to about
290 uA to keep the op-amp under 0.9 mA (opamp_noise, opamp_supply, tt).

**An undegenerated NMOS mirror gave 5.2 nV/rtHz.** The kit's NMOS thermal
noise is about 1.9 times 4kT*gm. The mirror is now wide, in weak inversion,
with 400 ohm of poly under each side, which sets most of its noise and
matching.

**A floating-pair class-AB control injected its bias noise.** Its two bias
stacks added about 5 nV/rtHz at the high-impedance node. The PMOS output
gate is now coupled from the NMOS gate by a 2 pF MIM capacitor and needs no
bias stack.

**The tail multiplied the bias chain's noise by 110.** A 300 kohm and 5 pF
filter on the tail gate fixed it. The resistor alone added 1.7 nV/rtHz
until the capacitor went in.

**A folded-cascode first stage had negative phase margin.** Its folding node
pole sat near 60 MHz against the large pair's drain capacitance, so the
fold was dropped.

**An off PMOS as pseudo-resistor turned the output stage off.** Junction
leakage pulled the PMOS gate to 1.66 V. A long triode pfet_01v8_lvt with its
gate at vss holds it at 0.5 to 3 Mohm. The pfet_01v8 version reached
59 Mohm at ss_cold, about 120 us of settling.

**Input range at the corners.** At 0.40 V input, ff and 85 C, the pair's
drains went into triode. The pair's bodies now sit on vdd and the mirror
drops little. At 0.80 V input and ss_cold an L = 0.7 pair left 0.13 V on the
tail, so the pair is now L = 0.6 with a wider tail.

**The nulling resistor was too small.** At 300 ohm the follower had 57.6 deg
and the A4 loop 54 deg at ss_hot with resistors low. It is 470 ohm.

**The quiescent current rose with output level.** Channel-length modulation
in the L = 0.35 output PMOS raised it to 366 uA at 0.5 V output. The replica
was resized and two bias branches halved to 5 uA.

**A1 distorted 2.4 % at ff_hot for a 0.35 V swing.** The NMOS gate cannot
rise above about 0.85 V there. A wider, shorter output NMOS (34/0.18)
brought it to 0.6 % (opamp_swing, ff_hot).

**The first op-amp had too little gain for A3 and settled slowly.** See
section 6. The op-amp is now a folded cascode with a floating class-AB
control, which the notes below describe.

**Low common-mode rejection moved the gain steps.** In the channel the
inputs of A3 carry a common-mode signal about 30 times the wanted
differential one at code 0. The first op-amp's rejection was near 46 dB
(opamp_cmrr, tt), which moved the first gain step from 1.99 dB with an ideal
A3 to 2.34 dB (gain bench, tt), and took THD to 7.8 % at ff_hot, where the
differential signal is smallest (thd bench, ff_hot).

## 6 Rows missed with the first op-amp, and the attempts on them

Five rows were missed on the schematic with the first-cut op-amp: gain_step,
thd, settling, channel_span and the project's settle_step. The figures below
come from one `signoff run signoff/embvga.toml` of the schematic with that
op-amp. The third attempt met all five (below).

| row | worst figure | where |
|---|---|---|
| gain_step | 2.58 dB | tt, sample 27 (2.33 dB without mismatch) |
| thd | 8.16 % | ff_hot (1.33 % at ss_hot, 0.93 % at tt) |
| settling | 4.26 dB | ss_cold (0.36 dB at tt) |
| channel_span | 30.3 dB | ff_hot |
| settle_step | 7.53 dB | ff_hot |

**Cause.** The balanced drive puts the source swing of M1 and M2 on both
transimpedance outputs, so A3's inputs carry a common-mode signal about 1.9
times the channel input, some 30 times the wanted difference at code 0. A3
must also sink the common-mode current through Rf, about 0.27 mA per volt of
input. The first-cut op-amp has 46 to 50 dB of open-loop gain (40 dB under
A3's load), so both turn into an input error of A3: opamp_cmrr reads -29 dB
at tt and -21 dB at ff_hot where an ideal op-amp reads nothing. With an ideal
op-amp in A3 alone the first step is 1.99 dB at tt, against 2.34 dB with the
real one (gain bench, tt, A1, A2 and A4 real). At ff_hot, where the gain is
lowest, the error nearly cancels the code 0 signal. The settling error has
a related cause: the PMOS output gate is AC-coupled and restored through a
0.5 to 3 Mohm device, so after a code change the output stages hand their
changed DC current back to the NMOS over microseconds, and the low gain lets
that handover reach the output.

**Attempt 1.** The first-cut op-amp, with the results above.

**Attempt 2.** PMOS cascodes on the pair drains, NMOS cascodes on the mirror,
and a cascode bias taken from the tail. At tt the DC gain rose to 66.6 dB and
opamp_cmrr to -40 dB, but at ff_hot the bias block's 15.4 uA puts 850 uA in
the tail, the cascode falls into triode, and opamp_cmrr read -11 dB with
33 deg of follower margin. It was not adopted. A class-A output (the PMOS
gate tied to its replica) was also tried in the channel: opamp_cmrr was
unchanged at -28 dB and THD rose to 10 to 170 % because the output could no
longer source the 1 MHz load current, so it was not adopted either.

**Attempt 3.** The folded-cascode op-amp of section 8. In a whole run of
.ci/run on a clean clone (schematic, every corner) the five rows read: worst
gain step 1.81 to 2.18 dB over 30 samples at tt, THD 0.37 to 0.57 % (worst
at ss_cold), settling error at most 0.00006 dB, span 19.66 to 19.96 dB, and
static steps through the register 1.86 to 2.05 dB. The offset stretch row
also came within its limit, at -32.9 mV (3 sigma at tt).

**DR1, source resistance.** With the first op-amp the thd bench from a 0 ohm
source read 0.97 % at tt (HD2 0.80 %, HD3 0.53 %), 0.90 % at ss_cold and
8.4 % at ff_hot, against 0.93 %, 0.92 % and 8.2 % from 50 ohm (thd bench,
schematic). The source term is therefore small, and the distortion then was
the op-amp's. With the folded-cascode op-amp the 0 ohm run read 0.40 % at tt
(HD2 0.12 %, HD3 0.37 %), 0.62 % at ss_cold and 0.38 % at ff_hot, against
0.38 %, 0.57 % and 0.37 % from 50 ohm. What is left is mostly HD3, as the
balanced drive intends.

## 7 Recorded runs against the review cases

**Crossed selects (second review, case 1).** A copy of embvga.spice with
sel[4] and sel[5] crossed between the register and the channel was run
through the settle bench at tt. The static steps read 2.18, 4.22, -2.09 and
4.12 dB from code 2 to code 6, so the settle_step row fails, while the
settling errors stayed as without the fault (0.10 to 0.36 dB).

**Clamp removed (DR6).** The register with the planted fault
register_no_clamp, synthesised again, was run through the settle bench at
tt. The changes to codes 13 and 15 read 7.36 dB and 19.35 dB off the static
gain of code 10, so the settling row fails, and the steps were unchanged.

## 8 Folded-cascode op-amp

The third attempt on the rows of section 6 replaced the op-amp. The first
stage is a folded cascode on the same kind of PMOS pair (1200/0.5 each, tail
L = 2), with resistor-degenerated folding sinks and a long-L degenerated top
mirror. A floating NMOS/PMOS pair between the two output gates, held by
replica stacks, drives both output devices at every frequency, so no
AC-coupled gate has to hand a changed DC current back after a step. The
block benches read 74.7 to 78.0 dB of DC gain under A3's load, opamp_cmrr at
-49 to -58 dB at 100 kHz, and no slow tail in opamp_settle (all corners,
schematic). Its own design failures are listed below.

**PMOS cascodes on the top mirror went into triode.** The PMOS output gate
sits only one Vsg below vdd, 0.26 to 0.45 V at tt and ff_hot, which cannot
hold a source resistor and a cascode. The cascodes were removed in favour of
a long-L degenerated mirror.

**The mirror devices at 64/1 were in triode at 90 uA.** The low-Vt PMOS needs
more width than a hand estimate gives, so the mirror is now 144/1.5.

**The quiescent output current came out at twice its design value.**
Narrow-width and short-channel differences between the replicas and the
output devices caused it. The replica widths were trimmed in simulation.

**The folding sinks and the output-side cascode were squeezed at ff_hot.**
The folding node must sit under the output NMOS gate while the sink drop
grows 1.5 times at ff_hot. The cascode gate now comes from a resistor and a
diode that track the sink drop.

**Phase margin was 17 to 46 deg with 470 ohm zero resistors.** The zero
resistors of the split Miller compensation are now about 1 kohm, with more
quiescent current.

**A wider input pair made noise and common-mode error worse.** Its gm did not
rise and the larger tail node let bias noise through the mirror, so the pair
stayed at 1200/0.5. A slow mirror (240/2.5, pole near 8 MHz) also leaked
common-mode error at 1 MHz and was made smaller.

**A narrow PMOS output device starved the drive at the slow corners.** It was
widened to 100/0.5 once a lower cascode-branch current freed headroom.

At the three crossings the block benches, which then built A3 at
Rf/Ri = 7.5 (section 10.3 has the channel's placement), read 74.5 to
77.4 dB of gain,
opamp_cmrr at -51.1 to -56.0 dB at 100 kHz and 3.17 to 3.30 nV/rtHz, and
the tap string's steps were the same as at the corners within 0.0005 dB
(tapstring_dc).

**Open.** opamp_cmrr at 1 MHz reads -47 to -49 dB at every corner, short of
the -50 dB that the block bench aims at, and the A4 loop of opamp_loop has
56.7 deg at ss with resistors low and 59.4 deg at ff hot at 1.62 V, both
crossings, against the block's 60 deg aim (the channel's row is 55 deg).

## 9 Drawn core

The core is drawn by layout/vga_core.py, which places the triode-pair cell
(layout/vga_triode_pair.py) between two placements of the op-amp cell
(layout/vga_opamp.py), A1 mirrored about the core's vertical axis and A2 as
drawn. The kit's devices are written by Magic's generators at build time. The
core is 751.1 x 168.1 um (0.126 mm2), and its first assembly passed Magic's
and KLayout's DRC and matched its schematic (`signoff run
signoff/vga_core.toml --only drc,lvs,pex`). Cf1 and Cf2 sit in one row on
either side of the R1/R2 array, each next to its own side's trunk, mirrored
about the core's axis.

The extracted netlist (`signoff extract signoff/vga_core.toml vga_core`,
build/extracted/vga_core.spice) was read before the mismatch run was trusted.
M1 and M2 stay four devices each of 6.25/5, every R1 to R8 unit stays its own
instance, no device carries m=, and the dummies appear with every terminal on
one net (body for the fingers, vss for the resistor units).

The failures below were met while drawing the two cells, each shown by the
cell's own development configuration under benches/blocks/.

**The 2.7 pF compensation capacitors could not be drawn as one device.**
Magic's cap_mim_m3_1 generator stops at 30 um a side. Each is now two
parallel 26.1 x 26.1 um halves, 2764.5 fF against 2766.1 fF. The long bias
resistors are drawn as series units of one length: xrsr as six 40.9 um units
(14.030 kohm against 14.033 kohm) and xrcn as three 37.18 um units
(25.955 kohm against 25.956 kohm). opamp_noise read 3.19 nV/rtHz at tt before
and after.

**The 100 ohm unit of R4 could not be drawn at l = 0.5 um.** Magic's
generator draws the 5.73 um unit at that length with its own poly.1a error,
and l = 0.52 um, the first that passes, is 1.1 % high. It is now two units of
2.31 um in parallel, 100.15 ohm against 100.17 ohm at 27 C. Its temperature
coefficient now follows the 100 ohm source of vocm more closely
(100.70 ohm at -40 C against 104.13 ohm before).

**Two nets of the op-amp were open.** nrep and prep each join a gate to a
drain inside one device group, and the gate bar and the drain bar lay on
opposite sides of the devices. Every net that appears on both sides of a
group is now also routed through the channel between the rows.

**Spacing and area rules.** Resistor units side by side left their rpm
layers 0.08 um apart (rpm.2 wants 0.84 um), via1 arrays at a pitch of twice
the cut broke via.2, a met2-to-met4 stack left a met3 pad under its least
area (m3.6), and contact rows centred on half-grid points put corners off the
5 nm grid. The unit gap is 0.9 um, layout/kit.py takes the cut spacing into
its default pitch and pads a stack's middle metals to their least area, and
contact centres are snapped to the grid.

**Latch-up spacing.** The 50 um pair fingers and 20 um sink fingers lay more
than 15 um from a tap (LU.2, LU.3). Tap columns now cross the guard ring
between the ABBA groups, and the tail is drawn as four seven-finger devices
with taps between them, which LVS merges back to W = 952 um.

**MIM spacing.** The o1 and o2 trunks lay 1.1 um from the Cf bottom plates
(capm.2b wants 1.2 um, and Magic 1.34 um to the capm edge), so each Cf moved
0.5 um outward.

## 10 Crossings

The crossings pair fast devices with high resistors and capacitors, or slow
devices with low ones, at the lowest supply of 1.62 V. They are
ff_cold_reshigh (ff, high, -40 C), ff_hot_lowvdd (ff, low, 85 C) and
ss_hot_reslow (ss, low, 85 C). Every figure below comes from one run of
`make crossings` with the schematic core, before the extracted core entered
the channel configuration. It ran the channel benches through
benches/crossings.toml and the shortest bench of each block through
benches/blocks/*.toml, the gain bench without mismatch samples.

### 10.1 Channel

The channel benches read as follows. A row marked "at tt" is specified at
typical alone, so its crossing figure is recorded and not judged.

| bench | row and limit | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|
| gain | gain_step, 1.6 to 2.4 dB | 1.939 to 1.999 dB | 1.937 to 2.045 dB | 1.934 to 2.029 dB |
| gain | gain_full_scale, 11 to 13 dB at tt | 16.43 dB | 7.62 dB | 7.39 dB |
| noise | noise, 35 nV/rtHz | 12.5 nV/rtHz | 30.6 nV/rtHz | 30.7 nV/rtHz |
| thd | thd, 1 % | 0.56 % | 0.37 % | 0.40 % |
| thd | gain_phase, -45 to +45 deg | -12.4 deg | -6.0 deg | -5.7 deg |
| ac | bandwidth, 5 MHz | 7.86 MHz | 19.7 MHz | 21.2 MHz |
| stability | phase_margin, 55 deg | 65.9 deg (A4, code 10) | 59.4 deg (A4, code 10) | 56.8 deg (A4, code 10) |
| startup | startup_time, 20 us | 9.46 us | 9.26 us | 9.32 us |
| startup | startup_current, 5 uA | 6.57 uA | 14.6 uA | 14.8 uA |
| channel | channel_span, 18 to 22 dB | 19.78 dB | 19.92 dB | 19.85 dB |
| channel | channel_gain, 11 to 13 dB at tt | 16.33 dB | 7.58 dB | 7.34 dB |
| channel | power, 8 mW at tt | 3.73 mW | 8.23 mW | 8.07 mW |

Every row that applies at every corner holds at the three crossings. The
weakest loop at each crossing is A4 at code 10. The other loops read at
least 64.5 deg (A1), 62.3 deg (A2) and 76.2 deg (A3), all at ss_hot_reslow.

**A4 keeps 1.8 deg over the phase-margin row at ss_hot_reslow.** Low
resistors raise the constant-gm reference to 14.8 uA against 10.2 uA at tt,
and low capacitors shrink the Miller capacitors, so the op-amp's unity-gain
frequency rises and the A4 loop crosses at 45 MHz against 35 MHz at tt
(stability). A4's inverting input carries the gate capacitance of the large
input pair against Ri || Rf of 1 kohm, and unlike A1 and A2, whose R has Cf
across it, A4's feedback resistor R8 has no capacitor. With a 0.5 pF MIM
capacitor, the size of Cf, across R8, the stability bench read 63.4 deg for
A4 at ss_hot_reslow, and the other loops moved by less than 0.3 deg. The
other benches were not run with it. The op-amp block bench shows the same
weakness, with 57.6 deg on its A4 loop (opamp_loop, ss_hot_reslow).

**Power rises above the typical limit at the hot crossings.** The channel
draws 8.23 mW at ff_hot_lowvdd and 8.07 mW at ss_hot_reslow, against 8 mW,
which the specification sets at typical alone, so no row is missed. Every
op-amp mirrors the bias reference, which reads 14.6 to 14.8 uA there against
10.2 uA at tt (bias_ramp), because a constant-gm reference sets its current
by the resistor and the mobility, both low at these crossings.

**Full-scale gain reaches 16.4 dB at ff_cold_reshigh.** Gain follows
mobility and R, both high at -40 C with high resistors, so this crossing sits
0.5 dB above ss_cold. The output then swings from 0.155 V to 1.444 V for
100 mV peak at the pin (thd, ff_cold_reshigh), at the 0.15 V headroom of the
swing budget, and THD stays at 0.56 %.

### 10.2 Blocks

The shortest bench of each block reads as follows at the crossings. The op-amp
figures come from the corrected A3 placement (section 10.3).

| block | bench | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|
| op-amp | opamp_cmrr, 100 kHz and 1 MHz | -55.5 and -47.2 dB | -50.9 and -48.0 dB | -55.9 and -49.7 dB |
| tap string | tapstring_dc, steps | 1.986 to 2.013 dB | 1.986 to 2.013 dB | 1.986 to 2.013 dB |
| tap string | tapstring_dc, string current | 14.1 uA | 17.9 uA | 17.9 uA |
| bias | bias_ramp, reference at the end | 6.57 uA | 14.6 uA | 14.8 uA |
| triode pair | rprobe, 2 kohm and 100 ohm units | 2216 and 113.1 ohm | 1764 and 88.9 ohm | 1757 and 88.5 ohm |
| register | register_tran, errors | 0 | 0 | 0 |

The triode pair's own bench, triode_probe, prints a table and no figure, so
rprobe stands in for that block.

### 10.3 Op-amp block benches in the channel's A3 placement

The A3 placements of opamp_loop, opamp_offset, opamp_settle and opamp_swing
now use the triode pair's resistors: Ri as two 2 kohm units in parallel, Rf
as three in series plus R4's 100 ohm pair, and vocm through 100 ohm, so
Rf/Ri = 6 where they had 7.5. opamp_cmrr carries the 100 ohm pair in both
arms, and opamp_range reads the pair's Vsd at its drains (mirror and fold)
where it read the output gate. The figures below are at tt and at the
crossings.

| bench | figure | tt | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|---|
| opamp_loop | A3 DC gain | 77.5 dB | 76.5 dB | 74.1 dB | 76.9 dB |
| opamp_loop | A3 phase margin | 79.1 deg | 81.6 deg | 74.7 deg | 74.7 deg |
| opamp_range | pair Vsd at 0.40 V input | 0.62 V | 0.70 V | 0.38 V | 0.54 V |
| opamp_swing | A3 THD at 0.6 V peak | 0.043 % | 0.106 % | 0.318 % | 0.242 % |
| opamp_offset | A3 input offset | -0.44 mV | -0.25 mV | -0.72 mV | -0.44 mV |

With the output gate in its place, opamp_range had read 0.20 V at
ff_hot_lowvdd, which understated the pair's headroom by almost half.

### 10.4 A4's loop on the extracted core

With the drawn core in place, A4's loop read 55.4 deg at code 10 at
ss_hot_reslow (stability through benches/crossings.toml, extracted core),
1 deg below the schematic's 56.8 deg and 0.4 deg over the row. A4's inverting
input carries the gate capacitance of its 1200/0.5 input pair against
Ri || Rf, and R8 had nothing across it. C8, a 16 x 16 um MIM capacitor of
0.5 pF across R8, is now drawn in the core under the pair, with its bottom
plate on ao so that its substrate capacitance is driven rather than on the
summing node. The same run then read 62.4 deg for A4 and 62.4 to 76.5 deg
over all loops and codes, and 68.6 deg worst at ff_hot (stability, extracted
core). The core grew from 168.1 to 176.0 um in height.

### 10.5 Crossings on the extracted core

`make crossings` was run again once C8 was drawn, with the extracted core in
every channel bench. The table below gives its figures. Every row that
applies at every corner holds, and the rows specified at typical alone are
recorded as before.

| bench | row and limit | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|
| gain | gain_step, 1.6 to 2.4 dB | 1.939 to 1.999 dB | 1.937 to 2.043 dB | 1.933 to 2.028 dB |
| gain | gain_full_scale, 11 to 13 dB at tt | 16.43 dB | 7.62 dB | 7.39 dB |
| noise | noise, 35 nV/rtHz | 12.5 nV/rtHz | 30.6 nV/rtHz | 30.7 nV/rtHz |
| thd | thd, 1 % | 0.58 % | 0.37 % | 0.40 % |
| thd | gain_phase, -45 to +45 deg | -12.9 deg | -6.2 deg | -5.9 deg |
| ac | bandwidth, 5 MHz | 7.78 MHz | 19.5 MHz | 21.0 MHz |
| stability | phase_margin, 55 deg | 70.8 deg | 64.8 deg | 62.4 deg |
| startup | startup_time, 20 us | 9.46 us | 9.28 us | 9.31 us |
| startup | startup_current, 5 uA | 6.57 uA | 14.6 uA | 14.8 uA |
| channel | channel_span, 18 to 22 dB | 19.78 dB | 19.91 dB | 19.84 dB |
| channel | channel_gain, 11 to 13 dB at tt | 16.33 dB | 7.58 dB | 7.34 dB |
| channel | power, 8 mW at tt | 3.75 mW | 8.25 mW | 8.06 mW |

The block benches read as in section 10.2 (opamp_cmrr -50.9 to -55.9 dB at
100 kHz and -47.2 to -49.7 dB at 1 MHz, tapstring_dc steps 1.986 to
2.013 dB, bias_ramp 6.57 to 14.8 uA, register_tran no errors). Noise against
the typical limit reads 30.6 and 30.7 nV/rtHz at the two hot crossings, and
power 8.25 and 8.06 mW, both limits that the specification sets at typical
alone.

## 11 Run time with the extracted core

The extracted core holds A1 and A2 finger by finger, 352 MOSFET instances
against 84 in the schematic, so every transient with the core got slower. A
whole .ci/run on a clean clone took 43 min 23 s: the settle bench ran 23 min a
corner, and the start-up fault reran the channel's startup bench, about 7 min
a run, at every corner after the rows.

**Settle bench.** With the step limit raised from 1 ns to 2 ns under gear with
trtol=1, every static, change and step figure of the settle bench read the
same to seven digits at tt and ff_hot (signoff sim on a copy of the deck,
extracted core), in 14.5 and 15 min against 23 min. The deck now uses 2 ns,
and the bench is listed first so that it starts first. The next .ci/run on a
clean clone read the same figures to seven digits at all four corners as the
run at 1 ns, and took 25 min 32 s in all.

**Start-up fault.** The fault startup_pullup_off now aims at the row
bias_start_current of a new short bench, benches/bias.sp, which starts the
bias block alone into its op-amp bias diodes on the same 10 us ramp. It read
6.49 to 15.43 uA and 9.30 to 9.50 us over the four corners, as the channel's
startup bench does, and 0.08 nA at ss_cold with the fault (signoff sim, bias
bench). The channel's startup rows are unchanged and still run at every
corner.

**Settle bench, shortened again.** A probe of the channel with the extracted
core (0 to 10 and back, and a sign swap at codes 10 and 0, each level
averaged over one clock period) showed the output still in the measure's
seventh digit (0.1 uV) 800 ns after a load or a sign swap at ss_cold, and a
little sooner at tt. The first static read of each code now starts 1.0 us
after its load instead of 1.2 us, the changes follow each other every 1.2 us
instead of 1.6 us with the input sign swapped one clock period ahead of each
change, the run stops 20 ns after its last read, and the step limit is 4 ns.
The run is 35.8 us long instead of 42.2 us. Every one of the 33 levels, 10
steps and 9 errors read the same to seven digits as the old deck at tt and
ss_cold, and as the 2 ns step limit at ff_hot (signoff sim, settle bench,
extracted core), in 716 and 723 s against 1053 and 1086 s. The sequence and
its input signs, the 1 us read point with its 100 ns window, the 200 ns
static windows, the 600 ns wait after a sign swap, the clock, the levels, the
source impedances and the edges are unchanged, and no static read starts
earlier than 1 us after its load, so a slow tail still shows against the
change read. The settling figure of 3.04e-05 dB at ss_cold (changes 10 to 0
and 13 to 0) is the one 0.1 uV step by which the static read, 600 ns after
its sign swap, is still short of its final level.

`make typical` now runs the benches side by side through scripts/typical.py
(settle first) and prints signoff's own table rows at the end. It took
12 min 31 s at JOBS=2 against 1293 s one after another. It runs without
mismatch samples, so gain_step and the offset stretch row are left to the
sign-off run.

### 11.1 CPU time with every block drawn

A review run of .ci/run on a clean clone of 17e468c took 1578 s on 8 cores,
and about 11,000 CPU seconds (RV7 of doc/design_review.rst). With A3, A4, the
tap string and the bias drawn and simulated extracted as well, the CI budget
is 9,000 CPU seconds and 25 minutes on 8 cores.

**Merged fingers.** Magic's extraction holds every finger as its own device.
`make netlists` writes each drawn block's netlist from it at build time with
each group of parallel fingers on the same nets merged into one device with
m=n and the kit's mult=n (section 14). The thd bench at tt, with the core, A3
and A4 extracted, took 49 s on the merged netlists against 164 s on Magic's
own, with the same THD of 0.3793 %.

**Where the time went.** One `signoff run signoff/embvga.toml` with every
block extracted and merged (8 cores, before the changes below) took 24 min
16 s and 10,329 CPU seconds (`/usr/bin/time -v`). The benches' own times, from
each ngspice run's start and end, were about 990 s a corner for settle,
505 s for startup, 320 s for channel and 150 s for stability, and 1426 s for
the 120 gain samples. Alone on the machine the settle bench at tt took 565 s,
the channel bench 208 s and the thd bench 22 s, against 984, 318 and 65 s
with eight runs at once: the runs share the cache and memory of one socket,
so eight at once take up to three times the CPU seconds of one.

The settle bench at tt made 31,497 time points and 8,179 rejected ones in
129,941 iterations, 73 % of its time spent loading the devices, 680 of them
in the register's 54 cells against 163 in the analog blocks. About two thirds
of the points fall within 15 ns of the 358 clock edges, some 56 an edge,
because each edge is a breakpoint of the source and the register's inner
nodes switch within it; the rest are at the 4 ns step limit. A step limit of
8 ns saved 5 % of the iterations (with trtol=1), and was not taken.

**Truncation tolerance.** The benches through the register ran gear with
trtol=1 (section 4), chosen when trap with the default tolerance let the kit's
flip-flops miss loads. Under gear the default tolerance needs a third fewer
iterations at tt: 86,438 against 129,941 for settle, 44,315 against 67,236 for
startup, 34,383 against 44,553 for channel. KLU cut a 3 us run of the channel
deck from 70.8 to 51.5 s with the same iterations. The gain bench's operating
points each fail Newton from zero and go on to gmin stepping, so it starts
there (noopiter), with KLU; the stability bench took 46 s at tt with both
against 66 s. The thd bench took longer with KLU and noopiter (27 against 22
s) and keeps the default solver, and the noise bench keeps it because KLU
breaks .noise.

**Recorded run.** settle, startup, channel, stability and gain at the four
corners with the 120 gain samples (`signoff sim`, 8 cores), once before and
once after these options: of 2513 printed figures, 2500 read the same. The
channel's power differed in the sixth digit (11.3699 against 11.3700 mW at
ff_hot, 3.55302 against 3.55300 mW at ss_cold) and the start-up time by
at most 16 ns (9.3776 against 9.3617 us at tt, within the bench's 20 ns step);
every settle level, step and error, every gain of all 120 samples, every
loop's margin and the channel's gains read the same to every digit printed.
Under load the benches' times fell to about 575 s a corner for settle, 270 s
for startup, 250 s for channel and 88 s for stability, and 1146 s for the
gain samples: 5,889 CPU seconds against 9,280 for the same runs.

**Running the drawn blocks' configurations beside the channel's.** `make
test` ran the five configurations one after another, and signoff/embvga.toml
alone took 24 min. The four configurations of the drawn blocks now run beside
it, two cores each, while its first minutes extract the blocks on one core
and its long benches hold the rest, and their logs are printed after its
verdict.

**Result.** .ci/run on a clean clone of 8ab4d67 with ../shared beside it and
an empty HOME ended with exit 0 and SIGNOFF PASS for all five
configurations, in 17 min 41 s and 6,888 CPU seconds (6,814.5 user and 73.1
system, `/usr/bin/time -v` on 8 cores), against the budget of 25 minutes and
9,000 CPU seconds. Its benches' own times were 532 to 584 s a corner for
settle, 255 to 320 s for startup, 202 to 216 s for channel, 82 to 102 s for
stability and 42 to 59 s for thd, 1103 s for the 120 gain samples and 61 s
for the 30 offset samples. `make typical` on the merged netlists took 7 min
31 s at JOBS=3 (the merged half of `make compare`, with one more
simulation running beside it).

## 12 Model

embvga/model.py carries the gain equation stage by stage, each stage with the
loop gain of its own op-amp, and embvga/model_bench.py takes every parameter
from a block simulated alone at the corner: the triode pair for K', Vt and
theta (conductance at vds = 0 against gate voltage over the string's span)
and for the large-signal terms eta and abulk (balanced drive of 150 mV at the
gates of codes 0 and 10), the tap string for every tap and M2's gate, one
res_high_po unit of each length at its own DC level, and the op-amp open loop
in each of its three placements for A0, GBW, the common-mode error and
|A(1 MHz)| against output level, plus its input noise in a follower.

**First cut, 3.6 dB high.** The transimpedance stage was written with the
pair's current taken from vds where it is taken from v at the pin, so the
reference drive ao entered twice and every code read 3.5 dB high at tt. The
stage now reads o1 = (ao (1 + R1 g1) - R1 g1 v) e1, which gives R1 g1 vds
for the signal, and a unit test holds the ideal case to 2 K' R (Rf/Ri) Vc.

**A3's common-mode error.** With the stage fixed, the model ran 0.10 dB high
at code 0 at tt and 0.22 dB at ff_hot, falling with code as an added term of
the same size at every code would. A run on the schematic core gave the same
figures, and the node voltages of the channel at code 0 (ff_hot) put the
excess in A3: its inputs carry about -1.27 v of common mode from A4's drive,
and the op-amp's common-mode gain of about 1/1600 at 100 kHz leaks it to the
output. The op-amp block deck now reads the common-mode error with both
inputs moved together, and the model adds it on A3's non-inverting side. The
worst error over the 11 codes became 0.039 (tt), 0.048 (ss_cold), 0.023
(ss_hot) and 0.046 dB (ff_hot), against the 0.3 dB row (model bench, signoff
sim at each corner, extracted core). Measuring the pair with the drain and
source moved apart, as the balanced drive moves them, instead of the drain
alone changed nothing, so BSIM4's conductance is symmetric here.

**Distortion.** With mobility taken at the lower terminal alone the model read
HD3 0.24 % at tt against 0.36 % for the channel, because the pair's large-
signal conductance under the balanced drive falls faster with |v| than theta
alone gives. An effective body factor eta and bulk-charge factor abulk,
fitted to the balanced-drive sweep of the pair, brought it to 0.42 % (tt) and
0.62 % (ss_cold) against 0.36 % and 0.54 % for the channel's 3-cycle
transient in the same bench. The op-amps' swing term first used |A(1 MHz)| at
each output level with a noise gain of 7 for every stage, which put HD2 at
0.48 % at ss_cold against 0.10 %. A is nearly imaginary at 1 MHz, so the
loop error now takes A complex and each stage its own noise gain, and HD2
reads 0.09 % at ss_cold. HD2 at tt stays near zero in the model against
0.07 % in the channel, because the model holds A4's drive exactly
antisymmetric.

**Which slips move the model.** The circuit fault for the model's agreement
was chosen by trying slips between blocks with the model bench. The pair's
body tied to vss instead of vcm moved the error only to 0.12 dB (tt) and
0.27 dB (ss_cold), because the gain rests on the difference of the two
conductances, which a common shift of Vt hardly changes. Tying the core's
reference port to vcm instead of A4's output moved it to 6.23 dB at every
corner tried, so that slip is the planted fault core_reference_at_vcm.

## 13 Characterisation outside the rows

`make zin`, `make iip3`, `make psrr` and `make power` run benches of
benches/datasheet.toml (the channel's configuration with the crossings and
three more benches, no rows) and print tables for the datasheet.

**IM3 does not rise 3 dB per dB.** Two tones at 0.9 and 1.1 MHz gave IM3
rising 1.6 to 1.8 dB per dB of tone level at every corner, and an
extrapolated IIP3 of -12.1, -8.3, -4.2 and -0.7 dBV at 12, 25, 50 and 100 mV
per tone at tt, code 10. A run at reltol 1e-5 and a 0.5 ns step read the same
IM3 within 0.01 dB, so it is no numerical floor. Under the balanced drive the
drain and source of M1 and M2 swap every half cycle, and BSIM4 takes
mobility and overdrive at the lower terminal, so the residual of the pair
goes with v|v| rather than v^3. Its third-order products then grow as the
square of the level. The datasheet gives IM3 at a stated level beside IIP3.

**Power above 8 mW off typical.** The constant-gm reference sets every
op-amp's current, and it rises with temperature and with low resistors, so
power reads 11.34 mW at ff_hot and 8.25 and 8.06 mW at the crossings
ff_hot_lowvdd and ss_hot_reslow, all at or above the 8 mW that the
specification sets at typical alone (6.62 mW there).

**PSRR falls with the gain.** The supply reaches the output at -25 to -33 dB
at every code, so PSRR at 1 MHz is 38 to 48 dB at code 10 and 16 to 22 dB at
code 0. The supply path leads by about 90 deg at 1 MHz, so it couples more
at higher frequencies.

**Step budget by term.** `make delta` reads each mismatch term of the first
step from the blocks alone, sample by sample, and the model turns each into
an offset on Vc. The first cut showed two faults of its own. A3's ratio term
read 1.86 mV without mismatch, because R6 was compared with R4 without the
100 ohm of vocm that R4's own 100 ohm balances, so each ratio is now taken
against its designed value. The window of the first step was found on the
sample's own channel, which already held the pair's offset, so the margin
counted it twice and read -0.21 mV at ff_hot. The window and every term are
now taken against the channel with M1 made equal to M2, and the least margin
reads 1.50 mV (ff_hot) to 2.56 mV (ss_cold), with sigma(delta) 0.94 to
1.03 mV against the 1.4 mV budget.

**Bench traps met while writing the model bench.** ngspice names a noise
plot by a count shared with the plots before it, so `setplot noise1` failed
after eleven ac runs. Each .noise now runs first in its own deck. An output
level read in an ac plot is the small-signal value, so the op-amp's swing
levels read near 0.2 V for every setting until they were read from an op
run.

## 14 The whole channel drawn

A3 and A4 are two more placements of the drawn op-amp cell, and the tap
string and the bias are drawn by layout/vga_tap_string.py and
layout/vga_bias.py. Each of the two has a configuration of its own
(signoff/vga_tap_string.toml, signoff/vga_bias.toml) with DRC, LVS,
extraction and one row on its extracted netlist at every corner, and each
is a leaf of signoff/embvga.toml with its layout, so that every channel
bench simulates it extracted. layout/vga_channel.py assembles the core, A3,
A4, the string and the bias into build/gds/vga_channel.gds, with its routes
at explicit coordinates, and signoff/vga_channel.toml checks its DRC, its
LVS against spice/vga_channel.spice and its bandwidth.

| block | drawn size | devices drawn | devices after the finger merge |
|---|---|---|---|
| core (M1, M2, A1, A2, R1 to R8, Cf1, Cf2, C8) | 751.1 x 176.0 um | 328 MOSFET fingers | 54, 42 dummies left out |
| op-amp cell (A3, A4) | 294.9 x 168.1 um | 160 MOSFET fingers | 26, 16 dummies left out |
| tap string and switches | 829.0 x 34.5 um | 46 MOSFETs, 133 resistor units | 46, 2 dummy units left out |
| bias | 69.8 x 60.0 um | 14 MOSFETs | 11, 4 dummies left out |
| assembled channel | 837.5 x 406.5 um (0.340 mm2) | all of the above | |

The sizes are those of the cells' bounding boxes in build/gds (make layout),
and the device counts those that scripts/merge_fingers.py printed from
Magic's extractions (make netlists).

### 14.1 Tap string and bias

The string is one row of 131 identical res_high_po_5p73 units of 1.10 um in
string order, with a dummy unit at each end, and the eleven transmission
gates with their inverters and M2's gate switch in a row beside their taps.
The bias draws xmn1 and the four xmn2 copies in one row (2 2 1 2 2) with a
dummy at each end, the PMOS mirror and the four output copies in one row with
dummies, and the start-up devices in a row apart, each row in its own guard
ring.

The bias is drawn with the same rows of tap rings, met2 bars, met3 risers
and channel tracks as the op-amp cell, and layout/rows.py holds that
drawing for both. Moving it there from the two scripts left the bias and
the whole channel the same shape for shape as before (KLayout's LayoutDiff
on both layouts drawn by the scripts before and after).

Their own rows, from `signoff run` of each configuration on the extracted
block at the four corners (tt, ss_cold, ss_hot, ff_hot, .ci/run of 8ab4d67):
the string's steps read 1.9855 to 2.0134 dB against 2.00 +- 0.05 dB, with Vc
at code 0 of 24.64 to 24.73 mV and a string current of 13.7 to 17.9 uA; the
bias started within 9.30 to 9.49 us of the start of the 10 us ramp and gave at
least 6.49 uA (10.16, 6.49, 9.23 and 15.43 uA). Magic extracted 272.7 fF of
wiring capacitance in the bias.

**Wiring estimates inside the blocks.** The schematics of the string and the
bias each held two ideal capacitors for their wiring (vgc and vg2 to the
pair's gates, pg and ng in the bias), which LVS of a drawn block cannot
match. They are gone from spice/vga_tap_string.spice and spice/vga_bias.spice,
and the extraction now gives that wiring: 112 fF on vgc against the 20 fF
estimate, and 6 fF on vg2, whose switch sits at the string's end next to the
core. The estimates between the blocks stay in benches/fixture/wiring.sp.

**The start-up fault no longer reached the benches.** The planted fault
startup_pullup_off ties the pull-up's gate to vdd in spice/vga_bias.spice.
Once the channel benches simulate the bias as extracted, a patch of the
schematic alone changes nothing that they run, and LVS of the bias would fail
on it rather than the start-up row. The patch now makes the same change in
layout/vga_bias.py, so the patched layout still matches the patched
schematic and the bias benches read the dead reference. The row it aims at
is bias_start_current, on the short bench benches/bias_start.sp (which
section 11 calls benches/bias.sp, its name before the bias block's own
configuration shared it).

**Merged fingers, one device of the summed width rejected.** A netlist with
each device's fingers as one device of the summed width with nf kept would
also give each device the mismatch of its fingers together. The kit's model
gives such a device about 5 % more current than its fingers apart (65.32
against 62.16 uA in the probe that compared the two), so
scripts/merge_fingers.py writes m=n with the kit's mult=n instead, which
simulates the fingers' own currents and charges and draws mismatch once from
their whole area.

### 14.2 Assembled channel

layout/vga_channel.py places the core on top, A3 (mirrored) and A4 under
A1 and A2 with their ports facing the gap between them, the bias in the foot
of that gap, and the tap string over the core, turned so that its gate
outputs face the core with vgc west of vg2 as g1 is of g2. Each side has a
met3 vdd strap next to the blocks and a vss strap outside it with a p-tap
under it, so the met2 rails of one net pass under the other's strap. The
core's south ports drop through the gap on met3 to the op-amp ports, the
bias and reference nets cross them on met4, in leaves westwards and vcm
eastwards so that the two never run side by side, and every port is
labelled on metal in the top cell. spice/vga_channel.spice is the netlist
that LVS compares with (DR9).

`signoff run signoff/vga_channel.toml` ended SIGNOFF PASS in .ci/run of
8ab4d67: DRC, LVS and extraction of the whole channel (18.5 pF of wiring),
and its bandwidth at code 10 (full gain) from benches/channel_ac.sp on its
extracted netlist, driven from 50 ohm and loaded with 2 pF in parallel with
10 kohm. It read 12.93 MHz at tt, 7.74 MHz at ss_cold, 9.40 MHz at ss_hot
and 20.93 MHz at ff_hot, against 5 MHz. The ac bench of the channel, with
the wiring between the blocks estimated and every block extracted and
merged, read 13.00 MHz at tt and 7.77 MHz at ss_cold in the same run.

The same run's extractions show how well benches/fixture/wiring.sp stands in
for the routing between the blocks. The assembled channel holds 18,542 fF of
wiring capacitance and its blocks 18,142 fF between them (core 8,952 fF, two
op-amp cells of 4,029 fF, string 860 fF, bias 273 fF), so its routing adds
about 400 fF against the fixture's 350 fF. The fixture's capacitors are not
compared net by net.


### 14.3 Merged netlists against Magic's own

`make compare` ran every bench of signoff/embvga.toml at tt without
mismatch samples, once with the drawn blocks as Magic extracted them
(build/extracted, each finger its own device) and once on the merged
netlists (build/merged), and the gain bench's 30 samples at ff_hot on each
(commit 206fb76's circuits and layouts). Every row's figure is given below,
as signoff's table printed it for each run.

| bench | row and limit | Magic's netlist | merged netlist |
|---|---|---|---|
| settle | settling, 0.1 dB | 5.1442e-05 dB | 5.1442e-05 dB |
| settle | settle_step, 1.6 to 2.4 dB | 1.8897 dB | 1.8897 dB |
| model | model_gain, 0.3 dB | 0.03899 dB | 0.03899 dB |
| flow | setup slack, hold slack, violations | 13.889 ns, 0.3354 ns, 0 | 13.889 ns, 0.3354 ns, 0 |
| channel | channel_gain, 11 to 13 dB | 11.411 dB | 11.411 dB |
| channel | channel_span, 18 to 22 dB | 19.785 dB | 19.785 dB |
| channel | power, 8 mW | 6.6249 mW | 6.6249 mW |
| startup | startup_time, 20 us | 9.3646 us (probe renamed) | 9.3617 us |
| startup | startup_current, 5 uA | 10.155 uA (probe renamed) | 10.155 uA |
| gain | gain_full_scale, 11 to 13 dB | 11.471 dB | 11.471 dB |
| thd | thd, 1 % | 0.37931 % | 0.37931 % |
| thd | gain_phase, -45 to 45 deg | -8.5437 deg | -8.5437 deg |
| stability | phase_margin, 55 deg | 65.13 deg | 65.13 deg |
| noise | noise_typical and noise, 30 and 35 nV/rtHz | 20.178 nV/rtHz | 20.178 nV/rtHz |
| ac | bandwidth, 5 MHz | 12.998 MHz | 12.998 MHz |
| bias | bias_start_time, 20 us | 9.377 us | 9.377 us |
| bias | bias_start_current, 5 uA | 10.155 uA | 10.155 uA |
| logic | logic_bench, 0 | 0 | 0 |

The startup bench failed on Magic's netlist, because it probes the bias's
reference device by its schematic name, xmn1, which the merged netlist keeps
and Magic's calls X3. Its figures above come from one more run on a copy of
the deck with the probe renamed (build/compare/startup_magic.sp, written with
sed for this run and not kept). The offset bench has no row at tt. Of the 244
figures that both runs printed, 239 read the same; the others are the start-up
time above, the offset bench's drift (1.7e-8 against 5.1e-9 mV, both numerical
noise) and three loop crossings in the seventh digit.

Mismatch cannot compare sample for sample, since Magic's netlist draws each
finger on its own and the merged one draws each device once for all its
fingers. Over the same 30 seeds at ff_hot the steps read 1.872 to
2.2785 dB on Magic's netlist (sigma 0.0665 dB over all steps) and 1.8838 to
2.2175 dB on the merged one (sigma 0.0516 dB). Another 30 seeds on each
(`signoff sim ... --seed 2`) read 1.9069 to 2.2119 dB and 1.8566 to
2.2148 dB. Over the 60 samples the sigma of each step on Magic's netlist
is 0.99 to 1.26 times that on the merged one, and an F-test of each step
gives p = 0.07 to 0.95, so no single step differs at the 5 % level, but
nine of the ten read lower. The kit's model draws delvto of each device
with 1/sqrt(l w mult), which gives the merged device the spread of its
fingers together. A probe of one nfet_01v8_lvt drawn as four 4/0.5 fingers
beside one device of 4/0.5 with m=4 and mult=4, over 60 seeds at tt, read a
drain-current sigma of 3.08 % and 3.12 %, so no cause for a smaller spread
was found in the merge, and the difference may be chance. If it is not, the
merged netlist understates the step spread by up to about a fifth. The
worst step over all 120 samples, 2.2785 dB on Magic's netlist, still meets
2.4 dB.

**make compare stopped at its first failure.** Its recipe ended on the first
run that failed, so the startup bench's failure on Magic's netlist left the
merged half and the gain samples unrun; those were run separately with the same
commands. Every step now runs, and the target fails at the end if any did.

### 14.4 Crossings with every block drawn

`make crossings` ran once with every analog block extracted in the channel
benches (commit 206fb76's circuits and layouts, netlists merged), through
benches/crossings.toml, and the shortest bench of each block through
benches/blocks/*.toml on its schematic, the gain bench without mismatch
samples. A row marked "at tt" is specified at typical alone, so its crossing
figure is recorded and not judged, and the make target counts it as missed.

| bench | row and limit | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|
| gain | gain_step, 1.6 to 2.4 dB | 1.939 to 1.999 dB | 1.937 to 2.043 dB | 1.933 to 2.027 dB |
| gain | gain_full_scale, 11 to 13 dB at tt | 16.43 dB (missed) | 7.62 dB (missed) | 7.39 dB (missed) |
| noise | noise, 35 nV/rtHz | 12.5 nV/rtHz | 30.6 nV/rtHz | 30.7 nV/rtHz |
| noise | noise_typical, 30 nV/rtHz at tt | 12.5 nV/rtHz | 30.6 nV/rtHz (missed) | 30.7 nV/rtHz (missed) |
| thd | thd, 1 % | 0.59 % | 0.37 % | 0.40 % |
| thd | gain_phase, -45 to +45 deg | -13.3 deg | -6.5 deg | -6.2 deg |
| ac | bandwidth, 5 MHz | 7.82 MHz | 19.8 MHz | 21.6 MHz |
| stability | phase_margin, 55 deg | 65.95 deg (A4) | 59.71 deg (A4) | 55.25 deg (A2) |
| startup | startup_time, 20 us | 9.44 us | 9.26 us | 9.31 us |
| startup | startup_current, 5 uA | 6.57 uA | 14.6 uA | 14.8 uA |
| channel | channel_span, 18 to 22 dB | 19.77 dB | 19.90 dB | 19.84 dB |
| channel | channel_gain, 11 to 13 dB at tt | 16.33 dB (missed) | 7.58 dB (missed) | 7.34 dB (missed) |
| channel | power, 8 mW at tt | 3.76 mW | 8.27 mW (missed) | 8.04 mW (missed) |

Every row that applies at every corner holds at the three crossings, and the
rows at typical alone read as in section 10.5. The block benches read as in
section 10.2: opamp_cmrr -50.9 to -55.9 dB at 100 kHz and -47.2 to -49.7 dB
at 1 MHz, tapstring_dc steps 1.9855 to 2.0134 dB with 14.1 to 17.9 uA in the
string, bias_ramp 6.57 to 14.8 uA, rprobe 1757 to 2216 ohm for the 2 kohm
unit, and register_tran no errors.

**A1's and A2's loops lost about 7 deg with the op-amp extracted.** At
ss_hot_reslow the least margin is now A2's at code 10, 55.25 deg with its
crossing at 54.2 MHz, and A1 reads 57.05 deg, where the schematic op-amp
gave at least 62.3 and 64.5 deg (section 10.1). The stability bench breaks
A1 and A2 in a probe copy of the core, and that copy now places the
extracted op-amp, whose wiring adds to its internal nodes. A4 reads 56.9 deg
there. At the four corners the least margin is 63.1 deg (ff_hot), and no
crossing is a corner of the specification, so no row is missed. The low
resistors at this crossing raise every op-amp's bias to 14.8 uA and with it
the op-amps' unity-gain frequency. A larger Miller capacitor in the op-amp
cell would move the crossing down, but it was neither simulated nor made in
this step.

### 14.5 Wire estimates moved out of the channel netlist

spice/vga_channel.spice had held seven ideal wire capacitors, and A3 and A4
had been placed through vga_opamp_wired with three more each, which LVS of
the assembled channel cannot match (DR9). The channel netlist now holds only
the blocks, with A3 and A4 placed as vga_opamp, and the same estimates stand
in benches/fixture/wiring.sp, a subcircuit that every channel deck places
beside the channel on its inner nets. Every bench at tt before and after the
move (`signoff sim`, no mismatch samples, commits 17e468c and 009a2b7) read
298 figures, all the same but the offset bench's drift (1.98e-8 against
2.01e-8 mV, both numerical noise).

## 15 Differential channel

The differential channel (spice/vga_diff_channel.spice, top
spice/embvga_diff.spice) places the cross-coupled quad Ma to Md
(spice/vga_quad.spice, eight fingers of 6.25/5 a device, R of 5.83 kohm and
Cf on each side) around one fully differential op-amp
(spice/vga_fdopamp.spice), with the tap string, the bias and the register of
the single-ended channel unchanged. The op-amp is a two-stage Miller
amplifier: a pfet_01v8_lvt pair of 600/1 a side with its bodies on the tail
(500 uA), NMOS first-stage loads, NMOS common-source outputs with 300 uA
PMOS sources, and 1.8 pF Miller capacitors with 1 kohm. The common mode is
held by two loops. The first-stage loads take their gates from the mean of
n1n and n1p through 2 x 24 kohm a side, so the first stage holds its own
common mode one Vgs above vss. The CMFB senses the outputs through two
48.5 kohm res_high_po strings with 0.5 pF across each, compares the mean
with vcm in a five-transistor OTA (pair 50/5, 2 uA tail), and steers about
a tenth of the first-stage load current (xlc1 and xlc2). Its output node
cmc carries 2.5 pF and is the CM loop's only dominant pole. The tap string
and the bias are simulated extracted from their layouts, as in the
single-ended benches, and the quad and the op-amp as schematics with the
wiring estimates of benches/fixture/diff_wiring.sp.

### 15.1 Design failures

**A proportional CMFB left 34 mV of output common-mode error.** The first
cut's error amplifier was a PMOS pair into two NMOS diodes, mirrored into
the CMFB loads. The current that the fixed loads leave over must then come
from an imbalance of the error amplifier, so the error is that current over
the amplifier's transconductance, 34 mV at tt (diff_op, tt). Raising the
transconductance raises the CM crossover by the same factor. The error
amplifier became a five-transistor OTA, whose output resistance gives the
loop integral action: 0.64 mV.

**The CM loop then had two integrators.** With a series R and C on cmc for
the zero, the CMFB reached the outputs through the Miller integrator as well
as through the OTA, and the CM margin read 23, 26 and 18.5 deg at tt, ss_hot
and ff_hot, crossing at 6 to 13 MHz, with the zero near 5 MHz and poles near
13 MHz (cmc) and 16 MHz (the mirror) (stability, first cut). The first-stage
loads now hold their own common mode through the averaging resistors, so the
CMFB reaches the outputs through a flat gain, and cmc carries a capacitor
alone: 76 deg with the crossover near 1.2 MHz.

**The first cut latched at ss_cold.** The outputs rested at 1.06 V with a
CM error of 565 mV (diff_op, ss_cold), because the tail had only 0.41 V left
with the pair's bodies on vdd (Vsg 0.71 V), and the fixed loads took the
whole pair current. The pair's bodies now sit on the tail, and the loads
follow the first stage's common mode.

**The differential loop gain was 16 to 19 dB at low frequency.** The pair at
L = 0.5 and averaging resistors of 2 x 10 kohm loaded the first stage
(stability, tt, loop gain at 1 kHz). The pair is L = 1 and the resistors
2 x 24 kohm: 24 to 26 dB.

**Full scale read 10.85 dB against the aim of 11.5 dB** (ac, tt). R went from
5.4 to 5.83 kohm (11.49 dB), which covers the loop gain's share.

**The output common mode spread with mismatch.** With a 1/2 mirror in the OTA
it reached -17.8 mV (sigma 4.9 mV) over 30 samples (offset bench, tt). The
mirror is 1/8, with an overdrive near 0.27 V, so its Vt mismatch reaches cm
at about half of itself: sigma 1.74 mV.

**The longer mirror lowered the CM loop's second pole.** The frequency where
the CMFB loop's phase reaches -135 deg fell to 2.74 times the crossover at
ff_cold_reshigh and 2.91 at tt (stability). cmc went from 1.8 to 2.5 pF,
which moves the crossover down: 3.56 or more at every corner and crossing.

**The OTA's tail squeezed at ff_hot.** With the taller mirror diode the CM
error read 17.8 mV at ff_hot and 13.7 mV at ff_hot_lowvdd (diff_op and
startup). The OTA pair's bodies moved to vdd, which lowers its Vsg: 1.3 mV.

**The stability deck printed a margin of 444 deg** for the first-stage loop,
because the loop's phase was unwrapped. Every margin is now folded into
-180 to +180 deg.

The single-ended supply rejection bench (benches/psrr.sp) left the ripple
on vsel10 after the change to code 0, so the deasserted select carried it in
both code-0 runs. It is now cleared. The figures at tt read the same before
and after to the printed digit (psrr_db_c0 19.635 dB, psrr_db_c10
42.007 dB, `signoff sim benches/datasheet.toml psrr`), so the datasheet's
section 8 stands.

### 15.2 Rows at the corners

One `signoff run signoff/embvga_diff.toml -j 3` of commit 5f29cab (schematic
quad and op-amp, extracted tap string and bias) ended SIGNOFF PASS in 6 min
6 s and 873 CPU seconds, with the planted fault diff_quad_cross caught. The
worst figures over the four corners are listed below.

| row | limit | worst | where |
|---|---|---|---|
| phase_margin, differential loop, every code | 55 deg | 81.0 deg | ff_hot, code 0 |
| cm_phase_margin, CMFB loop | 55 deg | 76.0 deg | ss_cold |
| stage1_cm_phase_margin, first-stage CM loop | 55 deg | 85.9 deg | ff_hot |
| gain_step, 30 samples at each corner | 1.6 to 2.4 dB | 1.870 to 2.033 dB | ff_hot, sample 11 |
| gain_full_scale | 11 to 13 dB at tt | 11.49 dB | tt |
| noise_typical | 30 nV/rtHz at tt | 23.5 nV/rtHz | tt |
| noise | 35 nV/rtHz | 31.3 nV/rtHz | ff_hot |
| thd | 1 % | 0.43 % | ss_cold |
| gain_phase | -45 to 45 deg | -7.6 deg | ss_cold |
| bandwidth | 5 MHz | 8.27 MHz | ss_cold |
| settling | 0.1 dB | 1.2e-6 dB | ss_hot |
| settle_step | 1.6 to 2.4 dB | 1.812 dB (highest 1.983) | ss_cold |
| startup_time | 20 us | 9.49 us | ss_cold |
| startup_current | 5 uA | 6.49 uA | ss_cold |
| startup_cm | -20 to 20 mV | 1.31 mV | ff_hot |
| power | 8 mW at tt | 2.19 mW | tt |
| psrr, 30 samples at tt | 40 dB | 44.9 dB | sample 22 |
| psrr_cm | 0 dB | -22.8 dB | ss_cold |
| offset, 3 sigma of 30 samples at tt (stretch) | 50 mV | 48.6 mV | tt |

Full scale spreads with mobility from 7.14 dB at ff_hot to 15.89 dB at
ss_cold (9.91 dB at ss_hot, first mismatch sample of each corner). Power is
1.22, 1.76 and 3.68 mW at ss_cold, ss_hot and ff_hot. The CMFB loop crosses
at 0.85 to 1.27 MHz, with the -135 deg point 3.84 to 4.28 times higher.
THD is almost all HD3 (HD2 under 1e-9 %), and at ss_cold the outputs swing
from 0.170 to 0.787 V.

**Noise is closer to its limit than the plan's budget said.** The op-amp
gives 19.7 nV/rtHz of the 23.5 at tt and 25.4 of the 31.3 at ff_hot, where
the budget of the plan allowed 9.5, because the first-stage loads make about
40 % of the op-amp's output noise (noise bench shares, tt and ff_hot). The
quad gives 12.4 and the two R 3.6 nV/rtHz at tt. Degenerating the loads or
more tail current would lower it, and neither was tried.

**The offset stretch row is 1.4 mV inside its limit.** The differential
output offset is the op-amp's input offset times the noise gain of about 13
at code 10, sigma 15 mV over the 30 samples.

### 15.3 Crossings

`make crossings CROSSINGS_RUN='$(DIFF_CROSSINGS_RUN)'` ran the differential
channel's gain (without mismatch samples), noise, thd, ac, stability and
startup benches and the op-amp's block benches (diff_op, diff_openloop,
diff_cm) once at each crossing, through benches/blocks/diff.toml on the
circuits of commit 5f29cab (schematic quad and op-amp, extracted tap string
and bias), in 1 min 11 s. A row marked "at tt" is specified at typical
alone, so its crossing figure is recorded and not judged, and the make
target counts it as missed. Every row that applies at every corner holds at
the three crossings.

| bench | row and limit | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|
| gain | gain_step, 1.6 to 2.4 dB | 1.890 to 1.989 dB | 1.886 to 1.984 dB | 1.907 to 1.987 dB |
| gain | gain_full_scale, 11 to 13 dB at tt | 16.13 dB (missed) | 7.17 dB (missed) | 7.51 dB (missed) |
| noise | noise, 35 nV/rtHz | 18.5 nV/rtHz | 31.7 nV/rtHz | 28.4 nV/rtHz |
| noise | noise_typical, 30 nV/rtHz at tt | 18.5 nV/rtHz | 31.7 nV/rtHz (missed) | 28.4 nV/rtHz |
| thd | thd, 1 % | 0.44 % | 0.29 % | 0.21 % |
| thd | gain_phase, -45 to 45 deg | -8.4 deg | -3.2 deg | -2.6 deg |
| thd | power, 8 mW at tt | 1.26 mW | 2.77 mW | 2.78 mW |
| ac | bandwidth, 5 MHz | 7.24 MHz | 25.1 MHz | 32.7 MHz |
| stability | phase_margin, 55 deg | 94.9 deg | 80.6 deg (code 0) | 70.8 deg (code 0) |
| stability | cm_phase_margin, 55 deg | 74.2 deg | 77.0 deg | 79.0 deg |
| stability | stage1_cm_phase_margin, 55 deg | 89.4 deg | 86.0 deg | 86.2 deg |
| startup | startup_time, 20 us | 9.44 us | 9.28 us | 9.31 us |
| startup | startup_current, 5 uA | 6.57 uA | 14.6 uA | 14.8 uA |
| startup | startup_cm, -20 to 20 mV | -0.05 mV | 1.49 mV | 1.27 mV |

The differential loop crosses highest at the hot crossings at code 0 (23.1
and 29.9 MHz, DR8), where it keeps 80.6 and 70.8 deg. The CMFB loop's
-135 deg point stays 3.56 times its crossover or more (ff_cold_reshigh).
The block benches read an open-loop gain of 39.1 to 46.9 dB with a GBW of
160 to 273 MHz (diff_openloop), and after both outputs are forced past
either rail the common mode returns within 20 mV in at most 1.27 us with no
latch (diff_cm).

### 15.4 CPU time with both channels

.ci/run on a clean clone of 0a45773 with ../shared beside it, an empty HOME
and CI=true ended with exit 0 and SIGNOFF PASS for all six configurations
(embvga, embvga_diff, vga_core, vga_tap_string, vga_bias, vga_channel), in
12 min 44 s and 5,117 CPU seconds (5,007.8 user and 109.3 system,
`/usr/bin/time -v` on 8 cores), against the budget of 30 minutes and 12,000
CPU seconds. signoff/embvga_diff.toml runs beside the single-ended
configuration on three cores (DIFF_JOBS), and alone it took 6 min 6 s and
873 CPU seconds (section 15.2), of which the settle bench through the
register is about 155 s a corner and the 120 gain samples about 110 s. Its
figures in the CI run read the same as in that run, row for row. The
single-ended configuration's figures read as in the run of 8ab4d67
(README.md, section 2). The whole run took fewer CPU seconds than that run's
6,888, with the same benches and one configuration more. The cause was not
looked into; the runs share the machine's cache, so their CPU seconds depend
on what runs beside them (section 11.1).

`make typical` now runs the benches of both configurations from one pool of
jobs and prints a table for each. At JOBS=4 it took 5 min 39 s for the 22
benches at tt, with every run ending with exit 0 and every row met (commit
0a45773's circuits).

## 16 The differential channel drawn

Every block of the differential channel is drawn with the kit's devices
from Magic's generators, placed and routed by a klayout.db script each, and
simulated extracted in every bench of signoff/embvga_diff.toml, with each
device's parallel fingers merged into one (make netlists). The CMFB's sense
strings and error amplifier became their own cell, vga_cmfb, whose output
cmc and bias pbias are ports of vga_fdopamp (DR10). The cells are listed
below with their sizes.

| cell | script | size (um) | matching |
|---|---|---|---|
| vga_quad | layout/vga_quad.py | 87.75 x 100.61 | four rows of eight fingers of 6.25/5, A B D C C D B A, B A C D D C A B, B A C D D C A B, A B D C C D B A, a dummy at each end of each row, every centroid at the array's centre, one isolated p-well; R in one row X A B B A A B X; Cf mirrored; xa and xb on met3 at equal length and width |
| vga_fdopamp | layout/vga_fdopamp.py | 255.00 x 123.46 | mirrored about its vertical axis; input pair as 24 fingers of 50/1, B A A B A B B A three times with tap columns and end dummies, in its own n-well on tail; loads B A A B a b N P b a A B B A; inp and inn between vss shield tracks |
| vga_cmfb | layout/vga_cmfb.py | 140.26 x 105.67 (123.46 in the core) | sense strings in one row X A1 B5 B4 A2 A3 B3 B2 A4 A5 B1 X, centroids 0.2 units apart; error pair as the op-amp's; xcs1 and xcs2 above and below its track channel |
| vga_diff_core | layout/vga_diff_core.py | 521.87 x 132.80 | quad turned 90 deg, op-amp and CMFB cell east of it; xa and xb in one column, mirror images, and outp and outn likewise |
| vga_diff_channel | layout/vga_diff_channel.py | 837.00 x 175.44 | core over the tap string, bias east of the core; inp and inn straight out to the west edge at equal length |

The assembled channel covers 0.147 mm2 against 0.340 mm2 for the
single-ended channel, which needs four op-amp placements.

### 16.1 Design failures

**The op-amp's wide PMOS fingers broke the latch-up spacing.** Magic's full
rules (LU.3) flagged the 25 and 50 um pfet_01v8_lvt fingers far from any
tap (signoff drc, vga_fdopamp). Tap columns now stand between blocks of the
pair and of the tail, and xpop and xpon are two units of six fingers each.

**ib coupled to xa alone.** In the op-amp's track channel inp ran beside
ib and inn beside ncm, which in the core gave 7.46 fF from ib to xa against
0.003 fF to xb, and xa 179.21 fF against xb 176.60 fF in all (extraction of
vga_diff_core). inp and inn now run between two vss shield tracks, with
outp and outn, and n1n and n1p, in mirrored places beyond them: ib to xa
0.060 fF, xa 178.88 fF and xb 178.02 fF. The 0.86 fF left comes from the
input pair's gate bars, whose inp bar sits nearer the devices than the inn
bar. Crossing the two bars at the cell's axis would remove it and was not
done.

**The output routes were unequal.** outp and outn left the quad on met3
runs of 11.8 and 5.8 um. outn now shares outp's column, as xb shares
xa's, at 6.815 um each, and outp and outn total 260.40 and 258.57 fF in the
core.

**The planted fault diff_quad_cross gave no value once the quad was
drawn.** It moved Mb's gates in spice/vga_quad.spice alone, so the
extracted core no longer matched its schematic and the row's run stopped
(signoff run, faults check). The patch now moves Mb's gates in the layout
script's terminal table and in the schematic alike, and the copy redraws
and extracts the core before the row runs: 6.35 dB against 11 to 13 dB at
tt.

The core keeps a 9.3 um vss band under the op-amp and the CMFB cell. The
op-amp's inp and inn sit 38.5 and 39.5 um above its floor, and the quad's
virtual grounds leave it 48.4 um above the core's, so the op-amp stands
higher to keep xa and xb equal. A jog on met3 would remove the band and add
about 2 fF to each virtual ground, and was not made.

### 16.2 Pairs in the extracted core

The virtual grounds carry the signal current, and their capacitance sets the
loop's high-frequency noise gain (DR14). Each gets 16 diffusion strips of
1.81 um2, one per finger, since no diffusion is shared between fingers. The
totals below add every extracted capacitor on the net, whatever the other
net (build/extracted, commit c9a815e).

| net pair | quad alone (fF) | core (fF) |
|---|---|---|
| xa, xb | 68.57, 68.58 | 178.88, 178.02 |
| outp, outn | 27.64, 27.17 | 260.40, 258.57 |
| n1n, n1p | | 212.07, 211.80 |

In the op-amp cell the tail carries 461 fF to vss, the n-well of the pair,
whose bodies sit on the tail.

### 16.3 The CMFB split

One recorded run of every differential bench at tt without mismatch
samples (scripts/typical.py) before the split (the circuits of 9bbdf70) and
after it (09e10ce), both with the quad and the op-amp as schematics, read
the same in all 17 figures of the table to the printed digit, among them
the CM phase margin of 76.16 deg and the first stage's 88.408 deg.

### 16.4 Rows at the corners

The table gives each row of signoff/embvga_diff.toml at each corner, as
signoff wrote it in the .ci/run of commit a90e287 with every block
extracted, beside the same row at tt on the schematic quad, op-amp and
CMFB cell (typical run of 09e10ce, section 16.3). A row with a range gives
the least and the largest value over its codes or samples. Rows specified at
tt alone were read there alone.

| row | unit | schematic, tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| gain_step | dB |  | 1.897 to 2.035 | 1.878 to 2.035 | 1.891 to 2.031 | 1.875 to 2.030 |
| gain_full_scale | dB | 11.49 | 11.49 |  |  |  |
| noise | nV/rtHz | 23.54 | 23.52 | 16.61 | 30.79 | 31.26 |
| thd | % | 0.214 | 0.215 | 0.434 | 0.219 | 0.305 |
| gain_phase | deg | -4.4 | -4.73 | -8.02 | -5.79 | -3.26 |
| bandwidth | MHz | 15.54 | 14.91 | 7.90 | 12.22 | 24.85 |
| settling | dB | 0 | 1.3e-06 | 6.4e-06 | 6.1e-06 | 3.3e-06 |
| settle_step | dB | 1.857 to 1.983 | 1.857 to 1.982 | 1.812 to 1.980 | 1.866 to 1.981 | 1.847 to 1.979 |
| phase_margin | deg | 85.7 | 84.1 to 89.1 | 91.1 to 94.6 | 84.9 to 89.6 | 79.6 to 86.7 |
| cm_phase_margin | deg | 76.2 | 76.8 to 77.0 | 76.2 to 76.5 | 77.7 to 77.9 | 78.0 to 78.2 |
| stage1_cm_phase_margin | deg | 88.4 | 88.3 to 88.5 | 89.3 to 89.4 | 89.2 to 89.3 | 85.9 to 86.1 |
| startup_time | us | 9.38 | 9.38 | 9.50 | 9.30 | 9.30 |
| startup_current | uA | 10.16 | 10.16 | 6.49 | 9.23 | 15.43 |
| startup_cm | mV | 0.44 | 0.44 | 0.03 | 0.38 | 1.31 |
| power | mW | 2.19 | 2.19 |  |  |  |
| psrr | dB |  | 45.8 to 83.5 |  |  |  |
| psrr_cm | dB | -26.9 | -29.4 to -29.3 | -24.8 to -24.7 | -26.3 to -26.2 | -31.7 to -31.6 |
| offset | mV |  | -41.6 to 45.5 |  |  |  |
| image_rejection | dB |  | 32.0 to 59.7 |  |  |  |

Drawing the core cost 0.6 MHz of bandwidth at tt and 1.7 deg of the
differential loop's margin. At tt it also moved the gain's phase from -4.4
to -4.7 deg, the CMFB loop's margin from 76.2 to 76.8 deg and the supply's
reach to the output common mode from -26.9 to -29.4 dB, while the gain, the
noise, the THD, the start-up and the power moved by less than 1 %. The differential loop's least margin is
79.6 deg at ff_hot, code 0, crossing at 22.3 MHz. The closed-loop peaking
of the extracted core alone at code 0 reads 0 dB at every corner
(signoff/vga_diff_core.toml), with its -3 dB bandwidth at 12.5 to 30.1 MHz.

### 16.5 Image rejection of two channels

A receiver pairs two channels as I and Q, and the image rejection that the
pair allows is (1 + 2g cos(phi) + g^2)/(1 - 2g cos(phi) + g^2), with g the
ratio of their gains and phi the difference of their phases at the signal
frequency. benches/iq.sp and benches/diff/iq.sp place two channels on the
same references and supply, each input pin driven from its own 50 ohm by
the same source and each output loaded as specified, so that each
fixed-seed sample draws the two channels apart. Both read the match at
1 MHz at codes 0 and 10. The table gives the worst of 30 pairs at each
corner, with the spread (sigma) of the gain and phase match at code 0,
where every worst case fell (`signoff sim CONFIG iq --corner C --samples
30`, commit c9a815e, every block extracted).

| corner | single-ended, worst (dB) | gain match sigma, code 0 (dB) | phase match sigma, code 0 (deg) | differential, worst (dB) | gain match sigma, code 0 (dB) | phase match sigma, code 0 (deg) |
|---|---|---|---|---|---|---|
| tt | 20.82 | 0.580 | 1.97 | 31.96 | 0.165 | 0.187 |
| ss_cold | 21.67 | 0.519 | 3.13 | 30.73 | 0.174 | 0.494 |
| ss_hot | 20.58 | 0.595 | 2.98 | 31.75 | 0.168 | 0.231 |
| ff_hot | 19.16 | 0.704 | 1.29 | 32.96 | 0.171 | 0.055 |

The worst pair is sample 14 at every corner for both channels. At code 10
the single-ended channel keeps 29.2 dB or more (ss_cold) and the
differential one 33.7 dB or more (ss_cold).

The single-ended channel falls short of the 30 dB stretch row at every
corner, for the two causes that the plan foresaw. Its offset on Vc, about
1 mV sigma, moves the gain by delta/Vc, and Vc is 25 mV at code 0, so a
pair's gain match has a sigma near 0.6 dB there. A3 then subtracts A1's and
A2's large transimpedance outputs, so a difference between the two loops'
phases reaches the output magnified by G1/(G1 - G2), which is largest at
code 0: 2 to 3 deg sigma. The differential quad subtracts at its virtual
grounds, and with fingers of 6.25/5 its offset gives 0.17 dB sigma, about
a third, while its one op-amp carries only the difference current, which
leaves 0.06 to 0.49 deg. The first run of both benches, with the
differential quad and op-amp still schematic, read 20.95 and 32.01 dB at tt.

### 16.6 Crossings with every block drawn

`make crossings` ran once with every block of both channels drawn and
extracted (the circuits and layouts of commit a90e287), each channel bench
once at each crossing, the gain bench without mismatch samples, and the
block benches on their schematics. It took 9 min 7 s and 1,606 CPU seconds
at three runs at a time. As in sections 14.4 and 15.3, a row specified at
tt alone is read and not judged at a crossing, and the make target counts
it as missed: full-scale gain, typical noise, the channel's gain through the
register and its power. Every row that applies at every corner holds at the
three crossings, for both channels. Ranges give the least and the largest
value over the codes.

| channel | bench | row | ff_cold_reshigh | ff_hot_lowvdd | ss_hot_reslow |
|---|---|---|---|---|---|
| single-ended | ac | bandwidth | 6.88313 MHz | 16.7902 MHz | 17.9414 MHz |
| single-ended | channel | channel_gain | 16.3118 dB (missed) | 7.57458 dB (missed) | 7.33714 dB (missed) |
| single-ended | channel | channel_span | 19.7697 dB | 19.9049 dB | 19.8355 dB |
| single-ended | channel | power | 3.76046 mW | 8.27269 mW (missed) | 8.04336 mW (missed) |
| single-ended | gain | gain_full_scale | 16.4288 dB (missed) | 7.62327 dB (missed) | 7.39378 dB (missed) |
| single-ended | noise | noise_typical | 12.5163 nV/rtHz | 30.6207 nV/rtHz (missed) | 30.6754 nV/rtHz (missed) |
| single-ended | noise | noise | 12.5163 nV/rtHz | 30.6207 nV/rtHz | 30.6754 nV/rtHz |
| single-ended | stability | phase_margin | 76.671 deg [76.671..86.86] | 70.1569 deg [70.157..78.842] | 66.5506 deg [66.551..78.868] |
| single-ended | startup | startup_time | 9.45081 us | 9.27021 us | 9.30376 us |
| single-ended | startup | startup_current | 6.5708 uA | 14.577 uA | 14.7886 uA |
| single-ended | thd | thd | 0.570622 % | 0.366177 % | 0.396793 % |
| single-ended | thd | gain_phase | -13.3036 deg | -6.45248 deg | -6.16612 deg |
| differential | ac | bandwidth | 6.93073 MHz | 23.9951 MHz | 31.4842 MHz |
| differential | gain | gain_full_scale | 16.1314 dB (missed) | 7.16615 dB (missed) | 7.5092 dB (missed) |
| differential | noise | noise_typical | 18.4569 nV/rtHz | 31.6876 nV/rtHz (missed) | 28.4306 nV/rtHz |
| differential | noise | noise | 18.4569 nV/rtHz | 31.6876 nV/rtHz | 28.4306 nV/rtHz |
| differential | stability | phase_margin | 93.7683 deg [93.768..96.298] | 79.1905 deg [79.191..86.132] | 68.8194 deg [68.819..77.028] |
| differential | stability | cm_phase_margin | 74.4929 deg [74.493..74.687] | 77.8847 deg [77.885..78.124] | 79.8991 deg [79.899..80.175] |
| differential | stage1 | stage1_cm_phase_margin | 89.2844 deg [89.284..89.376] | 85.9993 deg [85.999..86.138] | 86.1376 deg [86.138..86.206] |
| differential | startup | startup_time | 9.46187 us | 9.26697 us | 9.30944 us |
| differential | startup | startup_current | 6.5708 uA | 14.577 uA | 14.7886 uA |
| differential | startup | startup_cm | -0.0468519 mV | 1.49263 mV | 1.27661 mV |
| differential | thd | thd | 0.453424 % | 0.291415 % | 0.208233 % |
| differential | thd | gain_phase | -8.9137 deg | -3.37493 deg | -2.80928 deg |
| differential | thd | power | 1.26487 mW | 2.77141 mW | 2.77466 mW |

The gain steps without mismatch read 1.933 to 2.043 dB (single-ended) and
1.886 to 1.989 dB (differential) over the three crossings. The differential
loop keeps 68.8 deg at ss_hot_reslow, code 0, and the CMFB loop 74.5 deg at
ff_cold_reshigh. The block benches read as in section 15.3: diff_openloop
39.1 to 47.0 dB of open-loop gain with 151 to 254 MHz of GBW, diff_cm a
return within 20 mV in at most 1.31 us with no latch, opamp_cmrr -50.9 to
-55.9 dB at 100 kHz, tapstring_dc steps 1.9855 to 2.0134 dB, bias_ramp 6.57
to 14.8 uA, and register_tran no errors.

### 16.7 CPU time

.ci/run on a clean clone of a90e287 with ../shared beside it, an empty HOME
and CI=true (`env -i`, `/usr/bin/time -v bash .ci/run` on 8 cores) ended
with exit 0 and SIGNOFF PASS for all eight configurations (embvga,
embvga_diff, vga_core, vga_tap_string, vga_bias, vga_channel,
vga_diff_core, vga_diff_channel), signoff/pending empty, in 10 min 48 s and
4,268 CPU seconds (4,159.6 user and 108.1 system), against the budget of
30 minutes and 12,000 CPU seconds.

The differential configuration already kept the register out of every bench
but settle (DR13): the gain, noise, thd, ac, startup, psrr, offset, iq and
stability benches place vga_diff_channel with the selects driven from
sources, and only settle runs through the register, at every corner.
Alone, with the drawn blocks extracted, it took 5 min 30 s and 762 CPU
seconds at three jobs (signoff run, commit 1b42128), against 873 with the
schematic blocks (section 15.4). The two drawn blocks' configurations took
42 and 36 CPU seconds, and the two image-rejection benches about 100 and
35 CPU seconds at tt with their 30 pairs. The whole run took fewer CPU
seconds than that of 0a45773 (5,117) with two configurations and two benches
more; the cause was not looked into. A second run on a clean clone of c3830a6,
whose changes after a90e287 leave every deck and every layout the same,
ended the same way in 11 min 28 s and 4,585 CPU seconds, and every value
that signoff wrote in its eight configurations read the same as in the run
of a90e287.

### 16.8 Phase margin of the single-ended loops at the crossings (RV9)

With the extracted op-amp in the stability bench's probe copy, A2's loop
kept 55.25 deg at ss_hot_reslow, code 10, crossing at 54.8 MHz (section
14.4). Scratch copies of the merged op-amp and core netlists, with the
schematic changed to match, showed what each remedy gives at that crossing
(stability bench) and at ss_cold, where the bandwidth is least (ac bench).

| change in the op-amp cell | least margin at ss_hot_reslow (deg) | bandwidth at ss_cold (MHz) |
|---|---|---|
| none: Cc 2.7 pF, Rz 1 kohm | 55.25 | 7.77 |
| Cc 3.1 pF | 59.39 | not run |
| Cc 3.6 pF | 63.53 | 5.41 |
| Rz 1.5 kohm | 66.55 | 6.83 |
| Rz 2 kohm | 72.23 | 6.19 |

A larger Cc lowers the unity-gain frequency of all four op-amps, and the
bandwidth at code 10 falls with it nearly in proportion. A larger Rz moves
the zero of the compensation below the crossover, where its phase lead
counts, and costs less bandwidth. The zero resistors are now 1.5 kohm
(res_high_po 5.73/22.5), drawn in layout/vga_opamp.py, and the core and the
channel passed DRC and LVS with them. The table gives the least margin of
each loop over the codes, and the bandwidth and noise rows, before (the
netlists of b81db48) and after (1dbcb45), each from one run of the
stability, ac and noise benches of signoff/embvga.toml at the corners and
of benches/crossings.toml at the crossings, every block extracted.

| corner | A1 (deg) | A2 (deg) | A3 (deg) | A4 (deg) | bandwidth (MHz) | noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 67.98 / 79.91 | 65.77 / 77.33 | 78.60 / 83.11 | 65.13 / 76.11 | 13.00 / 11.16 | 20.18 / 20.18 |
| ss_cold | 69.12 / 80.71 | 66.16 / 77.46 | 82.56 / 86.48 | 64.21 / 74.79 | 7.77 / 6.83 | 12.57 / 12.58 |
| ss_hot | 67.39 / 79.50 | 65.27 / 77.00 | 79.91 / 84.36 | 66.39 / 77.47 | 9.45 / 8.13 | 28.30 / 28.31 |
| ff_hot | 65.49 / 77.28 | 63.45 / 74.85 | 74.40 / 79.27 | 63.14 / 74.12 | 21.06 / 17.90 | 29.94 / 29.95 |
| ff_cold_reshigh | 72.66 / 84.06 | 69.90 / 81.14 | 81.89 / 85.86 | 65.95 / 76.67 | 7.82 / 6.88 | 12.51 / 12.52 |
| ff_hot_lowvdd | 61.90 / 73.60 | 59.97 / 71.24 | 74.22 / 78.68 | 59.71 / 70.16 | 19.80 / 16.79 | 30.62 / 30.62 |
| ss_hot_reslow | 57.05 / 68.78 | 55.25 / 66.55 | 74.07 / 78.70 | 56.88 / 67.44 | 21.58 / 17.94 | 30.67 / 30.68 |

The least margin of A1 to A4 is now 66.55 deg at the crossings and 74.1 deg
at the corners. The bandwidth at code 10 lost 12 to 17 %, and the least,
6.83 MHz at ss_cold, keeps 37 % over the 5 MHz limit.

The gain steps' spread moved with the redrawn cell, from 1.884 to 2.218 dB
at ff_hot to 1.891 to 2.256 dB (gain bench, 30 samples). The merged
netlists of b81db48 with only the zero resistors lengthened read 2.2175 dB
at most, the same to the last digit as before the change, so the move comes
from the re-extraction, whose new device numbering gives each fixed-seed
sample other draws, and not from the compensation.

## 17 The differential channel modelled, and both channels characterised drawn

The differential channel gets the model, the characterisation targets and
the datasheet section that the single-ended channel has, and every target of
both channels runs with every block drawn and extracted (RV10 of
doc/design_review.rst). The runs and their commits are listed in
doc/datasheet.md, section 1.

### 17.1 Characterisation with every block drawn

`make zin`, `iip3`, `psrr`, `power` and `delta`, and the model bench at the
four corners, ran again on the single-ended channel with A3, A4, the tap
string and the bias extracted beside the core (commit d33311e). The table
sets the main figures beside the earlier runs, which had the core alone
drawn and the op-amp's zero resistors at 1 kohm.

| figure | earlier run | every block drawn |
|---|---|---|
| \|Zin\| and gain at the pin, 100 kHz, every code and corner | as now | the same to 0.01 dB and 1 ohm |
| IIP3 at 50 mV per tone, code 10 | -4.8 to -4.0 dBV | -4.8 to -4.1 dBV |
| PSRR at 1 MHz, code 10 / code 0, tt | 42.5 / 20.1 dB | 42.0 / 19.6 dB |
| power, ff_hot / ss_hot_reslow | 11.34 / 8.06 mW | 11.37 / 8.04 mW |
| A1's GBW in its placement, tt | 63 MHz | 59 MHz |
| model's worst gain error over the corners | 0.048 dB | 0.048 dB |
| first step, sigma of the op-amps' term / of the total, tt | 0.38 / 0.98 mV | 0.47 / 0.87 mV |
| first step, least margin to the window, ff_hot | 1.50 mV | 0.71 mV |

Extraction adds capacitance alone, so every figure at 100 kHz or DC reads
as before, and the figures at 1 MHz move by a few tenths of a dB. A1's GBW
fell with the zero resistors of RV9. The step budget moved most: the
extracted op-amp, string and bias give every fixed-seed sample other
draws, and the op-amps' term grew while it now partly cancels the pair's in
the same samples. The least margin, 0.71 mV at ff_hot, belongs to one
sample against the window's low edge. The gain bench's steps over the same
seeds stay within 1.85 to 2.26 dB.

**Failure: make delta stopped at once on a fresh build tree.** The target
removed build/delta/CORNER and then wrote each corner's log into
build/delta/, which a clean build does not hold, so the shell failed before
signoff ran. The target now makes build/delta and build/delta_diff first.

### 17.2 Input range

`make range` steps the input level at codes 0, 5 and 10 with one transient
a level (benches/thd_level.sp and benches/diff/thd_level.sp) and
interpolates the level at 1 % THD. The plan expected the differential
channel to take about 0.5 V peak differential at code 0, where the quad's
devices leave triode. It takes 196 mV at tt and 162 to 189 mV at the other
corners. Mobility degradation leaves an odd residual of about
theta |vid|/4 in each device's current, which the quad's subtraction does
not cancel, and that alone reaches 1 % near 0.2 V. It scales with the
signal current as the wanted term does, so it is the same at every code,
and lowering the gain buys no input range in either channel. The
single-ended channel's THD rises steeply near 240 mV, once 2v nears M2's
overdrive, and reaches 70 to 90 % at 280 mV. Its 1 % level is 171 mV at tt,
code 0. No row of the specification bounds the input range, and the
datasheet gives it in section 14.

### 17.3 Model of the differential channel

The differential section of embvga/model.py follows DR12. Each quad device
gets its own K', Vt and theta, fitted to one device alone (the kit's
device with the quad's eight 6.25/5 fingers) over the gate voltages of the
string, and the model solves the nodes inp, inn, xa and xb with R and Cf on
each side and outp - outn = A (xa - xb), the CMFB holding the common mode.
A is the op-amp's differential open-loop gain, read from vga_fdopamp with
vga_cmfb and the bias, open loop with its DC closed through a large
resistor and loaded as in the channel. The gain row met 0.3 dB at every
corner at the first run, at 0.012 to 0.048 dB, always worst at code 0 and
falling with code, as an offset of about 0.1 mV on Vc gives.

**Failure: the op-amp's block run latched.** The first run at ss_hot read
a 21.8 dB error. The block deck fed the outputs back into the inputs'
common mode, which switched the input pair off (A0 of 1.3). The deck now
holds the input common mode at vcm and fails when the output common mode
is more than 50 mV from vcm.

The quad device was first taken from the vga_quad schematic. With that
cell in the bench's cell list signoff labelled the row as met on the
schematic, because vga_quad is a schematic leaf of the configuration. The
bench now draws the same device from the kit alone, and the figures are
identical both ways.

The mismatch terms come from one block run of 128 device copies and 128 R
sides at seed 7 with the kit's mismatch switched on. It gives sigma(Vt) =
0.30 mV for one device, against the 0.345 mV that the plan expected from
5.456 mV um over W L = 250 um2. The header that signoff writes takes the
kit's combined continuous models, whose nfet_01v8_lvt draws its Vt
mismatch as 5.456 mV um over sqrt(W L mult) in every bin, and the 0.30 mV
is the spread of the conductance at the quad's overdrive, which mobility
also moves. The model's sigma of the gain match of two channels, 0.153 dB
at code 0, tt, lies beside the iq bench's 0.165 dB over 30 pairs (run CI3).
At code 10 it gives 0.017 dB against the bench's 0.034 dB: there the quad's
offset is small against Vc, and the mismatch of the op-amp's loop and of
the Cf and R ratios, which the model leaves out, is as large.

The op-amp's en is 5.2 nV/rtHz differential at tt, where the plan budgeted
2.5 nV/rtHz, so the op-amp's share is 19.6 nV/rtHz of the 23.8 nV/rtHz
total, not 9.5. The model and the channel's .noise agree (23.8 against
23.5 nV/rtHz), and the channel meets its noise rows with 22 % margin at tt
and 10 % at ff_hot.

**Failure: the model's distortion read 2.6 times the channel's at
ss_cold.** The first cut gave HD3 of 1.12 % at ss_cold, code 10, against
the channel's 0.42 %, and agreed at the other corners only because two
errors cancelled. It used the op-amp's small-signal gain at each output
level as the gain over the whole swing, which overstated the op-amp's own
HD3 about five times (a linear transimpedance stage around the op-amp and
CMFB alone gave 0.21 % at ss_cold). Its quad residual, from Triode.current
with eta and abulk fitted to the whole current, was too small (0.064 %
against 0.18 % from the quad device's own large-signal run). And the
quad's square-law current moves the op-amp's input common mode at 2 MHz,
where the op-amp's gain at ff_hot depends on it (A0 of 77, 85 and 93 at
-10, 0 and +10 mV). The model now fits a cubic term and its slope to each
device's large-signal run, builds the op-amp's input error from its gain
against output level and input common mode, and solves the loop harmonic
by harmonic. Its HD3 reads 0.426 % against 0.424 % at ss_cold and within
5 % of the channel at the other corners, with the gain row unchanged.

| attempt | HD3 at ss_cold, model / channel (%) | HD3 at tt, model / channel (%) |
|---|---|---|
| first cut | 1.121 / 0.424 | 0.219 / 0.212 |
| op-amp error from its gain against level, eta and abulk fitted to the odd part | 0.645 / 0.424 | 0.254 / 0.212 |
| as above, virtual grounds' common mode held | 0.383 / 0.424 | 0.191 / 0.212 |
| cubic term fitted with eta and abulk, input common-mode slope of the op-amp | 0.426 / 0.424 | 0.222 / 0.212 |

### 17.4 Planted fault diff_r_units

tests/faults/diff_r_units.patch joins the R row's east dummy into xb's
feedback resistor as a fourth series unit, in layout/vga_quad.py and
spice/vga_quad.spice alike, so that LVS of the core still matches. The
model takes three units a side from the kit's resistor, and the channel's
gain rises by 1.14 dB at every code, still inside the full-scale row. In a
copy with the patch applied and the core rebuilt (`make rtl layout
netlists`, `signoff sim signoff/embvga_diff.toml model --corner tt`), the
model row read 1.15 dB at tt against its 0.3 dB, while DRC and LVS of the
core and of the assembled channel still passed.

### 17.5 Supply rejection at every corner

The psrr row of signoff/embvga_diff.toml read its 30 samples at tt alone.
`make psrr` over 30 samples at every corner found the worst sample at
ss_cold, 41.4 dB at code 0, against 45.8 dB at tt. The row now names all
four corners, at about 80 CPU seconds more in CI.
