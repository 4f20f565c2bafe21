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

**An echo of an indexed vector fails in ngspice.** Each element is copied
into a scalar with let before it is printed.
