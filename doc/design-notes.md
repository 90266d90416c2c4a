# Design notes

Failures met while building the first cut, with their cause and fix. Figures are from the schematic, run
with `signoff sim signoff/kokphasemax.toml BENCH --corner tt` unless another corner is named.

## Max loop phase margin 38 deg with a W=32 core

Seen: stability bench, tt, +20 uA winner: phase margin 38 deg with M1, Ma, Mc and the cascodes at W=32 L=0.5.

Cause: the max loop runs from the winner's input node through M2 onto v_a and back through the winner's M1.
The v_a pole (eight M1 gates, Ma, Mc, the M2 sources) came down to within a factor of two of the input
node's pole, and the wide devices raised the loop's crossover at 20 uA.

Fix: M1, Ma, Mc and their cascodes are W=12 L=0.5 (6 fingers), and each input node carries a 5 x 5 um MIM
capacitor (about 50 fF) that makes it the dominant pole. Phase margin is now 53 to 58 deg at +2, 10 and
20 uA. The smaller devices raise v_win at +FS (1.28 V at W=32, 1.37 V at W=12), which is the R2 trade
recorded in docs/review.md.

## A ternary in a B-source swallowed the rest of the expression

Seen: static bench, first version: the swept input did not follow the sweep.

Cause: the selection was written as `{sel == 0 ? 1 : 0} * v(vx)` inside the B-source. ngspice takes the
product into the ternary's last branch, so the source reads 1 with sel = 0 (shown again with a two-source
deck: 1 V where 3 V was due).

Fix: each input's selector is its own `.param e0 = {sel == 0 ? 1 : 0}`, and the B-source multiplies by the
parameter. `alterparam` and `reset` re-evaluate it.

## The chain benches drove every corner with the typical Gm

Seen: read from the tone, linearity, settling and track benches: the I/Q voltages were A / Gm_tt at every
corner, so the core saw about 20% less than the named amplitude where Gm is low, and more where it is high.
The slow corner was then never tested at a real 20 uA, and a small-amplitude pedestal error read smaller
than it is at the fast corner.

Cause: the amplitude of each row is a core-input current, and Gm moves with the high-po resistor corner.

Fix: benches/gm_cal.ctl measures this corner's Gm first, from the I transconductor's bus diodes at +-20 uA
of DC drive around the bench's own DC, and rescales the drive with `alterparam`; every chain bench prints
the Gm it used (gm_uav, 83.2 uA/V at tt). The fixed-voltage run at 1.25 FS stays as its own bench (clip) and
its own row (clip_125fs): -0.12 dB at tt, -0.68 dB at ss_cold.

## Vectors made after one operating point vanish at the next

Seen: gm_cal, first version: `xcal_p is not available` after the second `op`.

Cause: each analysis makes a new plot, and `let` after an analysis creates its vector in that plot only.

Fix: readings that must outlive an analysis are carried in `set` variables. Vectors made before the first
analysis (in the constant plot) are visible throughout, which the static bench relies on.

## The stability bench skipped points with no unity crossing

Seen: stability, tt: the first version interpolated the crossing and printed nothing where the loop gain
never reached one, so the minimum loop at -10 and -20 uA dropped out of the row unnoticed.

Cause: an interpolation that silently skips a missing crossing.

Fix: the crossing is a `meas ... when lgdb = 0`; where it fails the run is void and the row reads "not
measured". The bench also prints the low-frequency loop gain of every point (lg0_db).

## The minimum loop reaches only about -2 uA

Seen: stability, tt: with every input negative the minimum loop has 21 dB of loop gain at -2 uA (phase
margin 69 deg), but -89 dB at -10 uA and -102 dB at -20 uA. At ss_cold it has no gain even at -2 uA.

Cause: the M3 loser clamps (R1) hold every falling input node near v_clamp and carry a negative input current
before the M4 limiter does. M4 (W=1 L=2, chosen so its class-AB standing current stays below 1 uA with a
positive max) then never takes the loop, and Md copies nothing. With the I/Q drive the max is never negative,
so the chain's rows do not see it, but the core is not bidirectional beyond about -2 uA.

Fix: open. The stability row stays pending. The clamp must hand a negative winner to its M4, either by a clamp
that turns off when every input is negative or by an M4 strong enough to hold the node above v_clamp.

## The stability bench held node A with a voltage source

Seen: stability bench, first version: node A sat on an ideal 0.7 V source, so the core was not loaded by its
next stage.

Cause: a shortcut to read the Mc and Md currents without the out mirror's input pole.

Fix: node A drives the out mirror, as in the chain; the ammeter between them reads the loop's return. The max
loop's phase margins moved by less than 0.3 deg at tt, and the minimum loop's at -2 uA from 66.4 to 69.3 deg.

## Measure windows past the end of the record

Seen: known-answer cases of benches/measure: a linearity window that ran past the end of the record still
gave a figure.

Cause: ngspice's `meas ... from to` cuts a window at the end of the record instead of failing.

Fix: every measure checks that its windows lie inside the record and prints nothing otherwise; the cases
lin_short_record, ripple_short_record and settle_short_record keep it so. The same cases showed that a
one-point vector cannot be indexed, so the settling measure takes its edges as a list.

## The combiner's P outputs at 1.62 V

Seen: combiner bench at tt models and 1.62 V: the P cascodes lose saturation with INk at 1.25 V (-48 mV).

Cause: PC holds the P copies at 0.25 V of V_SD, and at 1.62 V there is not enough room above a 1.25 V winner.

Fix: open, tied to R2: v_win at +FS is 1.37 V at tt, above the 1.25 V budget. Recorded in the winner_node
and driver_window rows.

## Winner node and the driving copy at ss_cold

Seen: static bench, ss_cold: v_win at +FS is 1.48 V, and the winner's P output copy (the combiner's output
stage as the static bench copies it) has -195 mV of V_DS - V_dsat, out of saturation; 42.6 mV at tt. The
static error still reads 0.061 uA because it is judged against the current that reaches the core, but the
fixed-voltage 1.25 FS run (clip) compresses by 0.68 dB there.

Cause: V_GS(Ma) + V_GS(M2) at 25 uA with M1 and Ma at W=12 (chosen for the max loop's phase margin), and
the kit's threshold rise at ss and -40 C.

Fix: open; winner_node and driver_window stay pending. Wider or longer-channel Ma and M2 in weak inversion,
with the input capacitor resized for the loop, are the levers.

## Transconductor margin at the corners

Seen: gm_window, ff_hot: least V_DS - V_dsat 39.3 mV over +-1.25 FS (44.6 mV at ss_cold, 73.1 mV at tt),
against the 50 mV node-window budget. At tt the least device is a PMOS load (XM4, XM5); at the corners it is
an NMOS cascode on NC: the bus diodes' cascodes XM9 and XM11 at ff_hot, the GNP copy's cascode XM13 at
ss_cold.

Cause: NC holds those cascodes' bottom devices at about 0.23 V of V_DS at tt (op_ncrep_vds); how that
holds against the cascodes' own V_dsat over the corners is not analysed yet.

Fix: open; the gm_window row stays pending.

## Handover lag above its budget

Seen: handover, tt: 111 ns at 20 uA and 149 ns at 2 uA against a budget of 56 ns (2 deg at 100 kHz); 290 ns
at 2 uA at ss_cold, where V_B1 reaches 1.60 V with VDD at 1.62 V and its PMOS source runs in triode.

Cause: a losing input node sits at v_clamp (0.79 V at tt) and must climb to v_win (1.2 to 1.37 V) on about
0.3 pF (its MIM capacitor, the driver's two output devices, M1's cascode and M3, M4, M5), charged by a
current difference that starts at zero: 0.12 pC against a budget of 0.02 pC.

Fix: open. The ripple row still holds (9.4% worst over the three corners against 12%), so the lag is kept as
the handover_lag row in the pending list. A clamp closer to v_win and a smaller input node are the levers.

## Offsets under mismatch

Seen: offsets bench at tt with `--samples 10`: worst core-input offset 0.17 to 1.04 uA; linearity_mismatch
0.79 to 3.17 dB.

Cause: the offset budget is 0.05 uA sigma per input; the transconductor tails, N to P copies and the
combiner's 17-finger outputs are sized for poles and headroom, not yet for matching.

Fix: open; linearity_mismatch and offset_mismatch stay pending.
