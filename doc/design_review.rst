=============================
embvga design review findings
=============================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it, and
again in a second reading of the plan and the specification. Each finding
below is kept with its failing case, its severity, the fix that the design
carries, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Single-ended cell at code 10, 100 mV peak, 1 MHz: mobility degradation
       and the square term of the input current through the 50 ohm source
       add to a THD of 1.2 to 1.8 %.
     - Blocks thd
     - Balanced source drive: A4 drives the references of A1 and A2 with
       vcm - v, so the mid-channel potential of M1 and M2 stays fixed.
     - thd bench at every corner (prints HD2, HD3, THD). One run from a 0 ohm
       source is kept in design_notes.md.
   * - DR2
     - ss_cold is the high-gain corner (mobility at -40 C, resistors high),
       so A3 must swing to within 0.15 V of a 1.62 V supply.
     - Blocks thd
     - Full scale targets +11.5 dB at typical, vocm is 0.80 V, every op-amp
       output is linear within 0.15 V of either rail, and ff_hot is the fast
       corner.
     - thd bench at ss_cold, printing the extremes of out, o1 and o2 and the
       Vsd of A3's tail.
   * - DR3
     - R1/R2 mismatch was left out of the step budget. A 1.41 um resistor
       gives 2.8 mV on Vc against a 1.6 mV total.
     - Blocks gain_step
     - Matching table of architecture section 3. R1 and R2 are four 5.73 um
       units each, to be interdigitated, and the string is built of one unit.
     - gain bench, 30 fixed-seed samples at every corner: 1.83 to 2.32 dB
       on the extracted core (.ci/run on a clean clone). `make delta` breaks
       delta of the first step into its terms with the model, from the
       blocks alone over 30 samples at each corner: sigma 0.72 to 0.76 mV
       for the pair, 0.38 to 0.39 mV for the op-amps, 0.20 to 0.33 mV for
       R1/R2, 0.14 to 0.27 mV for A3's ratios and 0.08 mV for the string,
       0.94 to 1.03 mV in all against the 1.4 mV budget (datasheet,
       section 4.2).
   * - DR4
     - Codes set with alterparam and reset could redraw mismatch, so that each
       code is a different chip.
     - Checked, not a fault under signoff
     - The gain bench alters the select sources inside one loaded circuit and
       never resets.
     - gain bench prints code 0 again after code 10 (code0_db and
       code0_again_db).
   * - DR5
     - Noise budget used the wrong Vt and left out A3's resistors, putting
       ss_hot at 33.6 to 34.5 nV/rtHz before extraction.
     - Risks noise
     - Balanced drive halves the share behind M1 and M2. The op-amps target
       3 nV/rtHz, and Ri is about 1 kohm.
     - noise bench at every corner, with each block's share from ngspice's
       per-device noise (share_* figures). On the extracted core it read
       20.2 nV/rtHz at tt and 29.9 at ff_hot, 28.3 at ss_hot (.ci/run on a
       clean clone); there the core's devices are flat and renumbered, so
       M1 and M2, R1 and R2, and A1 and A2 print as one share, share_core.
       The model gives each block's share from the blocks alone, and its
       total is within 0.4 nV/rtHz of the channel's at every corner (model
       bench, datasheet section 6.1).
   * - DR6
     - A register without a clamp before the decoder selects no tap for code
       12, and a settle figure taken against the run's own final level reads
       0 dB.
     - Risks settling, logic_bench
     - Clamp before decoding, overlap of onehot(current) and onehot(new), and
       a settle bench that compares each reading with the static gain of the
       same code measured earlier in the run.
     - settle bench at every corner (codes 13 and 15, held strobe, reset
       mid-run). The planted fault register_no_clamp removes the clamp and
       must fail logic_bench. The settle bench with it, at tt, read 7.4 and
       19.4 dB at codes 13 and 15 (design_notes.md, section 7).
   * - R2-1
     - sel[4] and sel[5] crossed between gain_reg and vga_channel pass every
       row: the gain bench drives the channel's selects directly and the
       settle bench compares each code with itself.
     - Risks gain_step at the top level
     - The settle bench reads the static gain of all eleven codes through the
       register and prints each step (settle.step_db), held to 1.6 to 2.4 dB
       by the row settle_step of signoff/embvga.toml.
     - settle bench at every corner. With sel[4] and sel[5] crossed it read
       steps of 4.22, -2.09 and 4.12 dB at tt (design_notes.md, section 7).
   * - R2-2
     - The channel loads the 50 ohm source with about 350 ohm, so a 100 mV
       source leaves 88 mV at the pin and HD3 reads about 0.96 % for a true
       1.25 %.
     - Risks thd
     - The 100 mV peak is defined at pin in. A small-signal run sets the
       source amplitude for 100.5 mV at the pin at each corner.
     - thd bench. Its post script fails the run when the fundamental at the
       pin is below 100 mV, and prints pin_pk_mv.

2 Findings on the landed channel
================================

A later reading of the landed channel, its benches and its figures found the
cases below. RV3 and RV5 are answered in doc/datasheet.md, RV4 by the logic
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The 30 mismatch samples of gain_step ran at typical alone, so a
       corner where mismatch and process add was never tried.
     - Risks gain_step
     - The locked row gain_step names all four corners, so the 30 samples
       run at each.
     - gain bench, 30 fixed-seed samples at tt, ss_cold, ss_hot and ff_hot,
       on the extracted core: every step 1.83 to 2.32 dB, the highest at
       ff_hot, sample 25 (.ci/run on a clean clone).
   * - RV2
     - The stability bench built its own copy of the channel, which a change
       to vga_channel.spice or vga_core.spice never reached, and which could
       not see the drawn core's parasitics.
     - Risks phase_margin
     - The deck instantiates vga_core whole and breaks the A3 and A4 loops at
       their outputs. A1's and A2's loops, inside the drawn core, are broken
       in a probe copy that scripts/stability_deck.py types out of
       vga_core.spice, and judged extracted by the row core_peaking.
     - stability bench at every corner; tests/test_stability_deck.py fails
       on a stale probe copy; row core_peaking of signoff/vga_core.toml on
       the extracted core at every corner (0.44 dB worst, ff_hot). The A4
       loop read 55.4 deg at a crossing with the extracted core, so C8 was
       added across R8 (design_notes.md, section 10.4).
   * - RV3
     - The input impedance at code 10 is about 340 ohm, so the gain from a
       50 ohm source is about 1.2 dB below the gain at the pin.
     - Risks the datasheet's gain
     - The datasheet defines gain at the pin and lists the input impedance
       against code with the gain from 50 ohm beside it (section 5).
     - `make zin` at the four corners, extracted core: 338 ohm at code 10
       and 427 ohm at code 0 (tt), 281 to 431 ohm at code 10 over the
       corners. From 50 ohm the gain at code 10 reads 10.27 dB against
       11.47 dB at the pin (tt). The model's input impedance agrees within
       1 ohm at tt (`make nf`).
   * - RV4
     - The register's self-checking bench and reset test run on the RTL
       alone, so an unknown output of the synthesised flops after reset is
       never seen.
     - Risks logic_bench
     - The logic bench runs the testbench and its reset test on the RTL and
       again on the synthesised gate netlist, and logic.failures counts
       both. The testbench also checks the selects right after the power-up
       reset is released and fails on any unknown select after it.
     - logic bench: 0 failures in 5774 checks on each netlist. With the
       planted fault register_no_clamp applied to a copy, 4072 failures on
       each. A gate netlist with one select flop's reset tied off fails at
       the power-up check.
   * - RV5
     - Power spreads from 3.6 mW at ss_cold to 11.3 mW at ff_hot, and only
       typical is bounded.
     - Risks the datasheet's power
     - The datasheet lists power at every corner and crossing (section 10)
       and says which exceed 8 mW.
     - `make power`, channel bench at the four corners and the three
       crossings, extracted core: 6.62 mW at tt, 3.57 to 11.34 mW over the
       corners, 3.75, 8.25 and 8.06 mW at ff_cold_reshigh, ff_hot_lowvdd and
       ss_hot_reslow.
   * - RV6
     - With M1's and M2's gate nets swapped where vga_channel instantiates
       the core, the output is inverted and every row still passes. An
       inverted I or Q channel mirrors the spectrum of a zero-IF receiver.
     - Risks the channel's function
     - Project row gain_phase holds the phase of the gain at 1 MHz, code 10,
       within 45 deg.
     - thd bench at every corner. The planted fault core_gates_swapped
       (swapped gates) read 172.3 deg at tt against -7.9 deg without it
       (signoff sim, thd, schematic core).

3 Findings on the drawn channel
===============================

The reading of the channel with its core drawn found the first two cases
below, and the review of the plan for drawing the rest of the channel the
third (DR9 of the plan's review).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - CI's CPU time. A .ci/run on a clean clone took 1578 s on 8 cores and
       about 11,000 CPU seconds, about 100 minutes on two cores, and every
       block drawn finger by finger adds to it: the extracted core held 352
       MOSFETs against 84 in the schematic, which doubled every transient
       with the core in it.
     - Risks CI
     - The channel benches simulate each drawn block from a netlist written
       at build time from Magic's extraction, with each group of parallel
       fingers merged into one device with m=n and the kit's mult=n (make
       netlists, scripts/merge_fingers.py). The benches through the
       register (settle, startup, channel) run gear with the default
       truncation tolerance and KLU, and the gain and stability benches KLU
       with noopiter. Every bench keeps its cases, corners, samples and read
       points.
     - One recorded run of settle, startup, channel, stability and gain at
       the four corners with all 120 gain samples (signoff sim, design
       notes section 11): of 2513 printed figures, 2500 read the same as
       before, power differed in the sixth digit and the start-up time by
       at most 16 ns. `make compare` holds every row's figure on the merged
       netlists against Magic's own (design notes section 14.3). .ci/run on
       a clean clone of 8ab4d67 took 17 min 41 s and 6,888 CPU seconds on
       8 cores, with every block drawn and simulated extracted, all five
       configurations SIGNOFF PASS (design notes section 11.1).
   * - RV8
     - A3, A4, the tap string and the bias were simulated as schematic with
       estimated wiring, so the tap switches' and A3's parasitics never
       reached the rows.
     - Risks bandwidth, gain_step, settling
     - A3 and A4 are placements of the drawn op-amp cell, and the tap string
       and the bias are drawn (layout/vga_tap_string.py, layout/vga_bias.py),
       each a leaf of signoff/embvga.toml with its layout, so every channel
       bench simulates all of them extracted. The assembled channel
       (layout/vga_channel.py) has its own bandwidth row on its extracted
       netlist, with the wiring between the blocks drawn.
     - Every channel bench in .ci/run, with every block extracted. The
       assembled channel's bandwidth at code 10 read 12.93 MHz at tt and
       7.74 to 20.93 MHz over the corners, the least at ss_cold, against
       5 MHz (signoff run signoff/vga_channel.toml, extracted layout).
   * - DR9
     - spice/vga_channel.spice held seven ideal wire capacitors, and
       vga_opamp_wired three more on each of A3 and A4. LVS of the
       assembled channel fails on ideal elements, and the wrapper hid A3
       and A4 from the layout's op-amp instances.
     - Blocks the assembled channel's configuration
     - spice/vga_channel.spice holds only blocks and kit devices, with A3
       and A4 placed as vga_opamp. The estimates on the nets between the
       blocks moved into benches/fixture/wiring.sp, a subcircuit that each
       channel deck includes and places beside the channel.
     - LVS of the assembled channel matches (signoff run
       signoff/vga_channel.toml). One recorded run of every bench at tt
       before and after the move (signoff sim, no mismatch samples, commits
       17e468c and 009a2b7): of 298 printed figures all read the same but
       the offset bench's drift, 1.98e-8 against 2.01e-8 mV.

4 Findings on the differential channel
======================================

The review of the plan for the differential channel found the two cases
below before its design. The channel netlist follows DR9 as well: it holds
only blocks and kit devices, and its wire estimates stand in
benches/fixture/diff_wiring.sp.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR7
     - ss_cold. With the error amplifier setting the whole first-stage load,
       the CM loop (feedback factor 1) crosses near 57 MHz, past the output
       pole and the error amplifier's own pole, for about -55 deg of margin.
     - Blocks the CM loop's phase margin
     - The CMFB steers about a tenth of the first-stage load (xlc1, xlc2).
       The first-stage loads hold their own common mode through averaging
       resistors, so the CMFB reaches the outputs through a flat gain, and
       the error amplifier is a five-transistor OTA whose 2.5 pF output node
       is the CM loop's dominant pole. Its crossover is 0.85 to 1.29 MHz,
       with the -135 deg point at least 3.56 times higher.
     - Rows cm_phase_margin and stage1_cm_phase_margin of
       signoff/embvga_diff.toml, both loops broken in probe copies typed by
       scripts/diff_stability_deck.py, and startup_cm after the 10 us ramp,
       at every corner: 76.0 deg (CMFB loop, ss_cold), 85.9 deg (first
       stage, ff_hot) and 1.31 mV (ff_hot), schematic (design_notes.md,
       section 15.2). At the crossings 74.2 deg at least (section 15.3).
   * - DR8
     - The noise gain 1 + R G falls to about 8 at code 0 with resistors low
       and hot, where the shared bias makes GBW highest, so a loop
       compensated for a noise gain of 10 keeps only 49 to 52 deg.
     - Risks the differential phase margin
     - The op-amp's GBW is 160 MHz at ss_cold (diff_openloop), and its
       margin is read at code 0 at ff_hot and at the hot crossings. Cf
       across R holds the feedback factor near its low-frequency value
       against the virtual grounds' capacitance.
     - Row phase_margin at every code and corner: 81.0 deg at least
       (ff_hot, code 0), schematic. `make crossings` with the differential
       benches: 80.6 deg at ff_hot_lowvdd and 70.8 deg at ss_hot_reslow,
       both at code 0 (design_notes.md, section 15.3).

5 Findings on the drawn differential channel
============================================

The review of the plan for drawing the differential channel found DR10 to
DR15 before its layout, and the reading of the single-ended channel with
every block drawn found RV9 and RV10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The CMFB's sense resistors and error amplifier sat inside
       vga_fdopamp, so the CM loop never left the drawn cell and a probe
       copy of the extracted op-amp had no wire on it to cut. Its sense node
       sits at 25 kohm or more, where 100 fF of wiring is a pole near
       64 MHz, close to the CM crossing.
     - Blocks the CM loop's phase margin
     - The sense strings, their capacitors, the error amplifier and its
       2.5 pF output capacitor are their own cell, spice/vga_cmfb.spice,
       drawn by layout/vga_cmfb.py. cmc and pbias are ports of
       vga_fdopamp. The stability bench's probe copy of the core breaks the
       CM loop at cmc, between the extracted op-amp and the extracted CMFB
       cell. The first stage's own CM loop never leaves the drawn op-amp,
       so it is broken in a probe copy of the op-amp's schematic
       (benches/diff/stage1.sp).
     - Rows cm_phase_margin (stability bench) and stage1_cm_phase_margin
       (stage1 bench) at every corner: 76.2 deg (CMFB loop, ss_cold) and 85.9 deg
       (first stage, ff_hot), with the op-amp and CMFB cell extracted, in the
       .ci/run of a90e287. One recorded run of every
       differential bench at tt before and after the split (schematic,
       commits 9bbdf70 and 09e10ce) read the same in all 17 figures
       (design_notes.md, section 16.3).
   * - DR11
     - A 50/5 quad device drawn as four fingers of 12.5/5 falls in the kit's
       nfet_01v8_lvt bin of lengths 4 to 8 um and widths 7 to 100 um, with
       7.456 mV um of Vt mismatch: sigma(delta) 0.47 mV and about 29.6 dB
       of image rejection for the worst of 30 pairs.
     - Risks image rejection and steps
     - Eight fingers of 6.25/5 a device in four rows of eight, every
       device's centroid at the array's centre (layout/vga_quad.py), each
       finger its own instance in the schematic and merged into one device
       with m=8 and mult=8 for simulation.
     - Row gain_step, 30 samples at each corner: 1.875 to 2.035 dB over 120 samples with
       the quad extracted (.ci/run of a90e287). The image
       rejection of two channels at tt: 31.96 dB for the worst of 30 pairs
       (stretch row image_rejection, extracted, design_notes.md section
       16.5).
   * - DR12
     - tt, code 10: R K' Vc with the model's K' gives 12.64 dB, where
       mobility degradation gives 11.50 dB, and the mobility factor changes
       by 0.30 dB from code 0 to code 10 (0.35 dB at ss_hot), so no
       rescaled K' holds the 0.3 dB row. The op-amp's offset, listed as an
       offset on Vc, drops out of the differential gain, and the string's
       tap term was missing.
     - Blocks the differential model row
     - The differential section of embvga/model.py: gain
       R [G(Vov1) - G(Vov0)] times the op-amp's loop term, with
       G = K' Vov/(1 + theta Vov) and K', Vt and theta of each quad device
       from one device's block run, offsets on Vc from the quad's Vt and
       the string's taps only, and the mean of R and K' as gain factors.
       The command bench model of signoff/embvga_diff.toml compares it with
       the channel at every code in one run a corner, under the row
       model_gain at the specification's 0.3 dB, and the planted fault
       diff_r_units (one side's R drawn with a unit more) aims at that row.
     - Row model_gain at every corner: 0.012 to 0.048 dB, worst at
       ss_cold, code 0, on the extracted core (`signoff sim
       signoff/embvga_diff.toml model --corner C`, commit 538bd5f). With
       diff_r_units applied in a copy the row read 1.15 dB at tt
       (design_notes.md, sections 17.3 and 17.4).
   * - DR13
     - With the register's transients at four corners both channels would
       reach about 12,000 CPU seconds before the drawn differential blocks
       and the image-rejection benches.
     - Risks CI
     - Every differential bench but settle places vga_diff_channel with
       the selects driven from sources. settle alone runs through the
       register, at every corner.
     - .ci/run on a clean clone with both channels and every block drawn:
       10 min 48 s and 4,268 CPU seconds on 8 cores, commit a90e287 (design_notes.md, section 16.7).
   * - DR14
     - The quad pattern A B D C C D B A over C D B A A B D C gave xa six
       diffusion strips and xb four.
     - Cosmetic
     - Rows A B D C C D B A, B A C D D C A B, B A C D D C A B,
       A B D C C D B A with a dummy at each end. Each finger is drawn with
       its own source and drain, so xa and xb get 16 strips each.
     - Extraction of vga_diff_core (commit c9a815e): xa 178.88 fF and xb
       178.02 fF in all, 68.57 and 68.58 fF in the quad alone
       (design_notes.md, section 16.2).
   * - DR15
     - A configuration listing only the core and its op-amp as drawn would
       simulate the tap string and the bias as schematics without their
       wiring.
     - Breaks the wire-load rule
     - signoff/embvga_diff.toml lists vga_diff_core, vga_fdopamp, vga_cmfb,
       vga_tap_string and vga_bias as drawn leaves with their layouts and
       merged netlists (make netlists).
     - The cell list of signoff/embvga_diff.toml, and `make crossings` with
       every block of both channels drawn (design_notes.md, section 16.6).
   * - RV9
     - A2's loop had 55.25 deg of phase margin at ss_hot_reslow, code 10,
       with the extracted op-amp in the stability bench's probe copy, the
       least of any loop, 0.25 deg from the limit.
     - Risks phase margin
     - The zero resistors of the op-amp cell's Miller compensation went
       from 1 to 1.5 kohm (res_high_po 5.73/22.5), which moves the zero
       below the crossover for phase lead. A larger Miller capacitor was
       tried first: 3.6 pF raised the margin at ss_hot_reslow to 63.5 deg
       but cut the bandwidth at ss_cold from 7.77 to 5.41 MHz, and 3.1 pF
       gave 59.4 deg.
     - Row phase_margin at every corner and `make crossings`: the least
       margin of A1 to A4 at the crossings is 66.55 deg (A2, ss_hot_reslow),
       and 74.1 deg over the corners (A4, ff_hot). The bandwidth at code 10
       falls from 7.77 to 6.83 MHz at ss_cold and noise moves by at most
       0.02 nV/rtHz (signoff sim, extracted, design_notes.md section
       16.8).
   * - RV10
     - The datasheet's characterisation (input impedance, IIP3, PSRR,
       power, the temperature sweep, NF and the mismatch terms of the first
       step) came from runs with the core alone drawn, while A3, A4, the
       tap string and the bias are drawn and extracted in every bench.
     - Datasheet figures from an older circuit
     - `make zin`, `iip3`, `psrr`, `power`, `sweep`, `nf` and `delta`
       were run again with every block extracted, the model bench at the
       four corners too, and the datasheet's figures and plots replaced by
       those runs'. The same targets, and `make range`, cover the
       differential channel.
     - Runs zin, iip3, psrr, power and delta at commit d33311e, model at
       d33311e, and sweep, nf, range and the differential runs as
       datasheet.md section 1 lists them. Input impedance and gain at
       100 kHz read the same to 0.01 dB, since extraction adds capacitance
       alone. PSRR at 1 MHz fell by up to 0.5 dB, the op-amps' mismatch
       term of the first step rose from 0.38 to 0.47 mV sigma and the least
       margin of its window fell from 1.50 to 0.71 mV at ff_hot
       (design_notes.md, section 17.1).
