# Design notes

Failures met while building the first cut, with their cause and fix. They are kept as they were; where a
later entry in the second part changed a fix, that entry says so. Figures are from the schematic, run
with `signoff sim signoff/kokphasemax.toml BENCH --corner tt` unless another corner is named.

## Max loop phase margin 38 deg with a W=32 core

Seen: stability bench, tt, +20 uA winner: phase margin 38 deg with M1, Ma, Mc and the cascodes at W=32 L=0.5.

Cause: the max loop runs from the winner's input node through M2 onto v_a and back through the winner's M1.
The v_a pole (eight M1 gates, Ma, Mc, the M2 sources) came down to within a factor of two of the input
node's pole, and the wide devices raised the loop's crossover at 20 uA.

Fix: M1, Ma, Mc and their cascodes are W=12 L=0.5 (6 fingers), and each input node carries a 5 x 5 um MIM
capacitor (about 50 fF) that makes it the dominant pole. Phase margin is now 53 to 58 deg at +2, 10 and
20 uA. The smaller devices raise v_win at +FS (1.28 V at W=32, 1.37 V at W=12), which is the R2 trade
recorded in doc/design_review.rst.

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

# Corners, mismatch and the drawn core

The input nodes no longer carry the first cut's MIM capacitors. With Ma at two M1 units the v_a pole moved
up, and the max loop keeps 53 deg or more on the nodes' own capacitance (stability bench, extracted core,
every corner).

Failures met while closing the corners and mismatch and while drawing the max core. Unless another view is
named, figures in this part come from `signoff sim signoff/kokphasemax.toml BENCH --corner ...`, with the max
core as its C-only extraction once it was drawn (marked "extracted").

## Offsets spent in the standing currents

Seen: offsets bench, tt, 10 samples: the differential I/Q part d of the eight core-input offsets had a
sigma of 0.34 uA and the independent part e 0.11 uA; linearity_mismatch read 0.79 to 3.17 dB.

Cause: the transconductor's PMOS loads (W32/L2 at 40 uA) and the N to P copies carried most of d, and the
combiner's copies ran in weak inversion on W2/L2 fingers, so every finger's threshold mismatch became
current at full weight.

Fix: class-A currents cut to just above what 1.25 FS needs (S = 14.8 uA, gm_window bench at tt), loads of
W299/L15 cascoded, bus diodes, N to P copies and combiner copies on L=12 (N) and L=8 (P) unit fingers in
moderate to strong inversion, degeneration halves of res_high_po w=4 l=93. Offsets bench, 10 samples at
tt: d sigma 0.031 uA, e sigma 0.008 uA; the worst core-input offset still reads 0.118 to 0.261 uA against
the offset_mismatch row's 0.11 uA, most of it the common part (0.105 uA without mismatch), which the
pedestal subtraction removes.

## Start-up with the matched gates

Seen: startup bench, tt, after the matching resize: 4815 ns against 2000 ns.

Cause: the large load and bus gates took their charge from the bias lines' own currents, as R16 foretold.

Fix: each line has its own wake-up current, ended by a replica of that line (a copy of one load finger for
the load gate, copies of one unit finger on both buses for each bus pair, a half-width NC diode copy for
the cascode gate, a copy of the clamp replica's bottom diode for VB1), and zero in power-down. The
transconductor's tail switch stays open while the loads wake, so the pair cannot pull the fold nodes down.
Startup: 1210 ns at tt (1431 ns at ss_cold, 1153 ns at ff_hot in the first run after the fix).

## The winner's driver at ss_cold

Seen: static bench, ss_cold: the winning driver's P copy out of saturation (-195 mV); clip bench -0.68 dB.

Cause: a cascoded P copy needs about 0.4 V, and the winner node leaves about 0.2 V at +FS at 1.62 V.

Fix: the combiner's P copy is one long device (W238/L8, 17 fingers), fed from a cascoded P bus diode whose
cascode gate PK sits at a replica of the winner's two V_GS, so the diode's bottom sees about the copy's
V_SD. driver_window: 175.6 mV at tt, 78.3 mV at ss_cold, 57.3 mV at ff_hot.

## The winner node stays above 1.25 V at ss_cold

Seen: static bench: v_win at +FS 1.286 V at tt, 1.416 V at ss_cold, 1.181 V at ff_hot (W=24 M1 and two M1
units of Ma).

Cause: two V_GS in moderate inversion at 25 uA and the kit's threshold rise at ss and -40 C (R15).

Fix: the driver was fitted to the node instead (see above), so the winner_node row's 1.25 V no longer
carries the driver. The row stays open with its best figure; the attempts are listed under its own entry.

## Min mode with a current-bounded limiter

Seen: stability, tt, first cut: the minimum loop was not live below -2 uA; a follower-biased limiter sized
for min mode (R13) carried 129 uA of supply at tt and 359 uA at ff_hot in max mode.

Cause: R10 and R13: the clamps took the negative current before M4 did, and a follower's V_cm moves with
the winner node and the corner.

Fix: M5 steers IB2 between the highest input and VR, a replica of the winner stack in weak inversion; the
steered part feeds the VCM diode, which M4 and Md copy through cascodes with their gates on VSS. Negative
bench (extracted core, tt): min-mode error 0.155 uA, standing limiter current 0.46 uA in max mode.

## Lowering VR starved the selector's tail

Seen: negative bench, tt, with VR about 70 mV lower (the replica fed with a quarter of its current):
min-mode error 1.92 uA against 0.4 uA.

Cause: S5 sits one V_GS(M5R) below VR, and the IB2 tail lost its V_DS.

Fix: VR restored. The standing limiter current at zero tone was cut by the mirror ratio instead (below).

## Limiter mismatch at zero tone cost linearity

Seen: linearity, tt, 10 samples: 0.29 to 1.11 dB, 3 samples over 1 dB; the error sat at the small
amplitudes and followed the zero-tone pedestal, not the input offsets (offsets bench, same samples).

Cause: at zero tone the eight inputs tie at about 0.3 uA, the winner node falls to within 0.2 V of VR, and
the selector steers about 0.9 uA into every limiter. The W5/L0.3 limiters then differ by 0.1 to 0.2 uA
(weak inversion, sigma about 13%), which adds to the pedestal and is gone at 2 uA.

Fix: M4, Md and the VCM diode at W10/L0.6 (a quarter of the threshold spread), and the diode twice an M4, so
each limiter carries half the steered current; IB2 raised from 40 to 60 uA and M5R doubled to W64, so min
mode still reaches -FS at ff_hot. Linearity, 10 samples at tt, extracted core: 0.585 to 0.994 dB.

## Minimum loop at ff_hot after the limiter grew

Seen: stability, ff_hot, extracted core: 42.6 deg at -2 uA after M4, Md and the diode went to W10/L0.6.

Cause: the nine limiter gates set the VCM pole, which fell to near the loop's crossover.

Fix: the 2:1 diode above also halves the loop gain of the minimum loop and doubles the diode's g_m; 54.6 deg
worst over both loops and three corners (extracted core).

## Limiter probes on the drawn core

Seen: negative bench on the extracted core: `RHS "abs(@m.xcore.xc0.xm4...[id])" invalid`.

Cause: the extraction renumbers the core's devices, so the bench's device probes find nothing.

Fix: the bench copies VCM onto a sense device, one M4 and its cascode, and reads its current.

## Drawing the max core

Seen and mended while drawing the core with layout/maxcore.py, each in the KLayout and Magic DRC, netgen LVS
or the script's own checks:
- Per-instance nets of the eight cells (D1, X4) came out shorted by name; the cells' inner nets now carry
  the cell's index.
- Magic's nwell rules (nwell.1, nwell.6) on the deep n-well outlines: every isolated p-well sits inside its
  own deep n-well ring, tapped, and the rows' n-well taps are placed in the gaps between the p-well holes.
- Latch-up: Magic wants every diffusion within 15 um of its well's tap, so long runs of fingers are cut into
  islands of at most 20 um of gate pitch with taps between them, mirrored where the run is a common centroid.
- A diode's drain strip inside its own gate run is tied to the gate bar on li1 and needs no strap.
- M1 did not split into rows with nf=12: the unit M1 half, cascode, M1 half chains only with odd halves, so
  M1, its cascode, Ma and Mc went to nf=8 (W kept).
- Facing strap pitches of the limiter and cascode rows clashed; the cascode row's gates face the limiters and
  each X4 runs on its own met3 spine.
- The planted strap fault first did nothing, because identical facing M1 rows lined up; the inner M1 rows are
  mirrored, which also completes the common centroid.

## Wake-up detectors that never let go

Seen: handover bench, tt and ss_cold: every driver current jumped by 0.3 to 0.5 uA about every 150 ns, so
the 2 uA hand-over figure moved by 100 ns with the phase of the jumps. A transient of the chain after
start-up (10 uA on I) then showed the VB1 wake-up gate resting at 0.87 V at ss_cold, half on.

Cause: the NC detector compared a half-width copy of the NC diode (2.5 uA) with 45% of a PB unit
(2.25 uA), too close to NC's own level: NC sagged, the detector tripped and the wake-up current kicked NC
up again, a relaxation. At ss_cold the VB1 replica's PMOS source runs near triode, so the replica never
reached its 60% threshold and the wake-up path stayed partly on, feeding VB1 for good.

Fix: the NC detector compares with a quarter of a PB unit, and the VB1 detector uses a double copy of the
replica's bottom diode. Every wake-up gate now sits within 1 mV of its off rail from 3 us after power-down
ends at tt, ss_cold and ff_hot; the startup bench prints this as wake_left_mv, held by the wake_off row.

## Ripple above 12% from the transconductor's compression

Seen: tone bench, extracted core: ripple 12.27% at tt, 11.91% at ss_cold, 12.76% at ff_hot against 12%. A
record of OUT at tt showed the envelope's periods alternating: the periods won by a diagonal input peaked
1.6% higher (1.9% at ff_hot) and dipped deeper than those won by an axis input. The combiner's DC gains
matched to 0.2% (an operating point with I and Q driven alike).

Cause: the transconductor compressed by 0.43 dB at 1.25 FS (gm_window bench). An axis input peaks when
one transconductor is at full swing, a diagonal when both are at 0.71 of it, so the diagonals lost less to
compression. The pair carried 17.5 uA a side against 12.5 uA of signal at 1.25 FS.

Tried: a quarter more class-A current S (loads of 15 fingers), ripple 11.34 / 11.97 / 9.26% at tt / ff_hot
/ ss_cold with M2 and M5 halved, and 1.5 times the degeneration on top, 11.10 / 11.67 / 9.09%; M2 and M5
halved alone, 11.88 / 12.36 / 10.84%, which also cost the ss_cold driver window (44.6 mV).

Fix: the tail at 50 uA (ten NB units) and loads of 16 fingers, S unchanged. Compression 0.15 dB at
1.25 FS, ripple 11.41% at tt and 11.75% at ff_hot, supply power 1.35 mW at tt.

## Hand-over lag: three attempts

Seen: handover bench (schematic core, runs in a copy of the project): 137 ns at 20 uA and 286 ns at 2 uA at
tt, 164 and 283 ns at ff_hot, against 56 ns.

Cause: the new winner's input node must climb from its clamp level to v_win on its own capacitance
(about 0.3 pF: the driver's drains, M2's gate, M3, M1's cascode, the limiter's cascode) with a current
difference that starts at zero, so the lag goes as the square root of C_in times the climb over the
ramp rate. 56 ns needs C_in times the climb about 6 times lower at 20 uA and about 25 times lower at 2 uA.

Attempts, each on a copy of the core:
1. M2 and Ma at four M1 units (N = 4, R14): 165 and 223 ns at tt. Twice the M2 current raised v_win by
   35 mV, so the node had further to climb; the loop was never the limit.
2. M2 at W32 and M5 at W8 (about 70 fF less on each input) on an M2 well floated up by a trickle current:
   83 ns at 20 uA at tt (74 to 113 ns over the corners), 106 to 186 ns at 2 uA; the minimum loop fell to
   49.6 deg at ff_hot, and most of the gain was the clamp margin that the floating well ate (the limiter
   then carried 7.6 uA at a 0.63 uA winner at ss_cold).
3. The same smaller node with the VR and VB1 replicas floated alike, so the clamp margin is kept: 112 and
   139 ns at tt, 89 and 114 ns at ss_cold, 126 and 216 ns at ff_hot; min mode failed at ff_hot (8.2 uA of
   error), as the replicas' trickle lands on far smaller junctions and VR fell 0.15 V.

The row stays open with the design's figure; the best attempt is the second, 83 ns at 20 uA at tt.

## Winner node: three attempts

Seen: static bench at +FS: v_win 1.286 V at tt, 1.416 V at ss_cold against 1.25 V.

Attempts, each on a copy of the core:
1. The shared M2 well floated up by a 65 nA trickle, which forward-biases it by 0.45 V at tt and 0.63 V at
   ss_cold and lowers M2's threshold most where v_win is highest: 1.231 V at ss_cold (met) and 1.106 V at
   ff_hot, but VR and VB1 then sit 0.15 V nearer a small winner, the limiter goes live in max mode (the max
   loop at +2 uA loses its phase margin at ss_cold) and its standing current reaches 1.18 uA at ff_hot.
2. The VR and VB1 replicas floated alike: 1.227 V at ss_cold, but the trickles land on much smaller
   junctions, VR falls too far, the IB2 tail leaves saturation and min mode fails (8.3 uA at ff_hot).
3. Ma, M1 and Mc in a floated well too (operating point only): 1.07 to 1.09 V at 25 uA over the corners.
   Not carried further: a forward-biased isolated p-well is the base of a parasitic vertical NPN, and the
   kit's models do not give its current.

The row stays open with its best figure, 1.227 V at ss_cold from the second attempt; the design reads
1.416 V. The driver was fitted to the node instead (driver_window met at every corner).

## Small-amplitude linearity from the zero-tone tie

Seen: linearity, tt, 10 samples, extracted core, after the transconductor's tail went to 50 uA: 0.62 to
1.07 dB, one sample over 1 dB, all of it at 2 uA and below, where the error follows a fixed excess of about
0.1 uA (0.25 uA in the worst sample) in the zero-tone pedestal.

Cause: at zero tone the eight inputs carry only their small common offset (about 0.3 uA at the clamp's
node level), the winner node falls toward VR, and the selector steers about 0.4 uA into every limiter.
The limiters' mismatch then adds to the pedestal and is gone at 2 uA. Lowering VR by a quarter of its
replica current (VR 68 mV lower) left the minimum loop at -20 uA with no loop gain at ff_hot, as S5 and the
IB2 tail follow VR down.

Fix: the combiner feeds a standing 1 uA (a W4/L10 PMOS on PB) into every core input. It adds the same
current to every input, so the max and the pedestal both move by it and the linearity is unchanged, but
the zero-tone tie now sits at about 1.3 uA, clear of the limiter. Linearity, 10 samples at tt: 0.54 to
0.82 dB; ripple unchanged (11.42% at tt, 11.76% at ff_hot); supply power 1.37 mW at tt. The core benches'
drivers leave the standing source out, so their input currents stay the named ones, and the offsets bench
reads each input against a copy of the standing source.

## Offsets: three attempts

Seen: offsets bench, tt, 10 samples: worst core-input offset 0.118 to 0.261 uA against the
offset_mismatch row's 0.11 uA, 0.105 uA of it without mismatch. A run that removed one group's mismatch
draw at a time put most of the d part in the N bus diodes (0.037 uA rms), the R_S halves (0.027), the P
bus diodes (0.026), the N to P copies (0.022) and the loads (0.019), and the e part in the combiner's
copies (about 0.02 uA each side).

Attempts (transconductor with the 35 uA tail, before the tail went to 50 uA; runs in a copy of the
project):
1. The common part: the P bus diode's bottom sat at 0.48 V of V_SD while its uncascoded output copies sit
   at 0.61 V at a winner's level. PK from one isolated-well diode over a poly divider from VDD puts the
   diode's bottom at the copies' V_SD (1.175 V at tt, 1.249 V at ff_hot). The offset without mismatch fell
   from 0.105 to 0.009 uA and the family offset from 0.030 to 0.003 uA; 10 samples 0.085 to 0.162 uA, 7
   over. A first replica built as a copy of the winner stack starved the diode cascode at ff_hot
   (-0.7 mV of margin), as it fell while the bus trough lifts GPP.
2. Every NMOS unit device at twice the area and the R_S halves at four times: 0.073 to 0.136 uA, 4 over,
   but settling 1447 ns at tt, as the N bus pole at its trough is on the settling path.
3. Attempt 2's R_S with the PMOS loads at twice the area: 0.089 to 0.157 uA, 4 over, and start-up
   1886 ns at ss_cold.

Meeting 0.11 uA needs about 0.7 times today's sigma per input, which needs a faster bus drive or more
settling time rather than sizing. The row stays open with its best figure, 0.136 uA (attempt 2, which
breaks settling), or 0.162 uA keeping every other row (attempt 1). None is in the product yet: the
linearity_mismatch row, which these offsets feed, is met, and attempt 1 would redraw every sample.

## Min mode near a tie at ff_hot

Seen: CI run, negative bench, ff_hot, extracted core: min-mode error 0.44 uA against the min_mode_error
row's 0.4 uA, at the edge of the excluded tie (the swept input 1 uA above the other seven at -FS);
0.32 uA on the schematic core.

Cause: in min mode the winner settles near VR, and a loser only 1 uA short sits at its clamp's small-
current level, close enough that its M2 still shares Ma. The 2:1 limiter mirror had lowered the minimum
loop's gain, and VR sits lowest against the clamps at ff_hot.

Fix: the VR replica's current raised by the width of XRS (W0.42 to W0.6), which lifts VR by about 15 mV
against the clamps. Negative bench, ff_hot, extracted core: 0.151 uA; the standing limiter current in max
mode rises to 0.60 uA (limit 1 uA). Stability 52.9 deg worst over both loops and three corners;
linearity under mismatch 0.54 to 0.80 dB at tt.

## The core benches' driver copy had drifted from the transconductor

Seen: reading benches/drivers.inc against ip/kpm_gm.spice: the driver copy that feeds the core in the
static, negative, stability, handover and bandwidth benches (and maxcore's bandwidth) kept an older P bus
diode cascode (W96 nf12 against kpm_gm's W192 nf24) and an older PK replica (a PMOS from PB into W40
diodes, where kpm_gm feeds X from VDD through a res_high_po into W10 diodes), while its comment named
kpm_gm's devices.

Cause: kpm_gm's output stage was resized for matching and for the ss_cold window, and the bench copy was
not carried along.

Fix: drv's P diode and PK replica are kpm_gm's XM16, XM17 and XR22 to XM26 again, device for device. The
judged figures read the currents that really enter the core, so the rows moved little; runs with the
extracted core at tt after the change (`signoff sim ... --corner tt`): stability 53.1 deg worst of six
points, handover 177 and 320 ns, bandwidth 48.8 MHz, min-mode error 0.081 uA.

## Bench measures that lost their plot

Seen: gm_window bench, tt: `points_word + 1 invalid` over and over, no figure; negative bench, tt:
`peak_x ... invalid`, no limiter figure.

Cause: points.ctl kept its job counter as a vector and switched to $points_plot inside the loop, where
the counter did not exist. peak.ctl, included after points.ctl, took the current plot as its own, and
points.ctl had left the sweep's plot current.

Fix: points.ctl switches plot once, before its loop, and a case in tests/cases (points_known) now leaves
another plot current before the measure runs. The benches set $peak_plot themselves.

## Every point of the static and negative sweeps took gmin stepping

Seen: static and negative benches, tt, extracted core: all 648 DC points of each sweep went through gmin
stepping (650 in negative with the two limiter points), and the runs took 1024 s and 632 s.

Cause: signoff runs ngspice with `ngbehavior=hsa` for the kit, and in HSPICE compatibility mode ngspice 45
solves each point of a dc sweep as a new operating point from a cold start instead of going on from the
last point. A cold start of the extracted core does not converge by Newton alone, even with itl1 at 1000,
so each point fell back to gmin stepping. The same sweep without the compatibility mode needs it at its
first point only, with or without `.save all`, but signoff sets the mode for every run on the kit, and
without it the models read differently (v_clamp 0.625 V against 0.632 V).

Fix: both benches ramp the swept input in a transient, 10 ms an input with a PWL corner on every 0.5 uA
point, so each point starts from the last one, and they save only what the measures read. Only the
transients' operating points take gmin stepping (9 in static, 11 in negative with the limiter's two DC
points). Input 0 runs again at half the speed, and maxerr.ctl prints twice the change as the ramp's own
error (ramp_err_ua 0.011 nA, neg_ramp_err_ua 0.15 nA at tt). reltol is 1e-4 in both benches, because at
1e-3 the transient settled 2.4 nA off near the min-mode tie (neg_err_ua 0.0788 against 0.0813 uA from the
DC sweep). Both now run in under 50 s at tt, and every figure is within 0.2 % of the DC sweep's.

# The model and its bench

## Device currents lost after reset in the model bench

Seen: model bench, tt: x_i and i_out came out the same at every point of a DC sweep, so the
transconductor fit found no slope.

Cause: the bench saved @m...[id] and @r...[i] with `save` commands inside .control, and the `reset` that
follows each `alterparam` drops them; the vectors then read the device's last value.

Fix: the saves are `.save` lines in the deck, which `reset` keeps.

## The combiner fit and the diagonal inputs

Seen: model bench, tt, first cut: agree_ua 0.63 uA, the model reading high at every amplitude. The fitted
offset of the diagonal inputs was 1.41 uA, against 1.13 uA at zero drive.

Cause: each input's gain and offset were fitted over every point, losers included. A loser's node sits at
its clamp, 0.6 V below a winner's, and its copy's current there lies off the winner's line. The fits ran
at 0 and 90 deg only, where no diagonal input ever wins.

Fix: the fits run at 0, 45, 90 and 135 deg, so every input wins in one of them, and each input's line is
fitted through the points where its drive is the largest. Model bench with the extracted core: agree_ua
0.075, 0.141 and 0.095 uA at tt, ss_cold and ff_hot.

## The model bench's drive in the wrong unit

Seen: model bench, tt, first run: v_i of -2.96e5 V at the sweep's end, every current saturated.

Cause: the amplitude, carried as volts at 1 V a uA, was divided by the drive's gm in A/V, not in uA/V.

Fix: the drive divides by 84.45 (uA/V); v_i now spans -+0.296 V over -+25 uA.

## A corner width that the DC sweeps cannot see

Seen: model bench, tt: the core fit refused its answer, a corner width at the bottom of its search range.

Cause: at DC the core's output equals its largest input within a few nA, even at the 8-way tie at zero
tone, so the data hold no corner width; the fitter had been written to refuse an answer at either end.

Fix: the search starts at 1e-4 uA, and an answer at that end is taken as a hard max. Only an answer at the
top end, an output that follows no max, is refused.

## 30 dB linearity: one attempt

Seen: linearity bench, tt: 1.54 dB over 0.63 to 20 uA against the stretch row's 1 dB. The model, fitted
to the DC sweeps, gives 0.27 dB at the same amplitudes, and a hand-over lag from 0 to 400 ns in the model
moves that by under 0.01 dB (doc/records.md). At a 0.63 uA tone the transistors lose about 0.09 uA of mean
output more than the model, about 0.1 pC at each of the eight hand-overs of a period.

Attempt: the loser clamps M3 at twice their width (W40, nf 20), so that a loser sits closer to the winner
and a new winner has less to climb. Linearity bench at tt, max core as its schematic in both runs
(`signoff sim ... --schematic`, in a copy of the project): 1.51 dB against 1.48 dB without the change, so
the clamp's extra capacitance cancels what it saves. Not adopted; the row stays a stretch row with its best
figure, 1.41 dB at ss_cold and 1.54 dB at tt.

The split, measured after the core's hand-over charge was cut (steered cells): linearity bench at tt, core
extracted, `signoff sim ... linearity --corner tt` and the same with `--at ftone=25k`: 1.62 dB at 100 kHz
and 1.28 dB at 25 kHz (before the change 1.54 and 1.24 dB). Taken as linear in the tone frequency, about
1.16 dB of the loss is static and 0.45 dB grows with the frequency; the model, fitted to the DC sweeps of
the same design, reads 0.76 dB (doc/records.md), so the split is known to a few tenths of a dB. Cutting the
hand-over charge by four left the 30 dB figure where it was, so the loss is not the hand-over, as first
written above, but mostly the drivers' tie excess (row tie_excess, tie excess attempts below): the P copies
give about 0.06 uA more at the 8-way tie of a small tone than as a lone winner.

# Margins, the hand-over charge and power-down

## The chain drew 1.7 mA in power-down

Seen: pd bench (the whole chain taken into power-down from operation, supply current read 14 to 19 us
after PD rises), tt, extracted core: 1761 uA beyond IREF. The core's inputs sat at 1.75 V, v_a at 1.0 V.

Cause: in power-down the combiner's copies are off and the core has no PD pin, so its input nodes float.
The limiters M4 leak into them until they reach VDD, and the M2 followers then drive v_a high, so Ma and
the eight M1 conduct hard. The transconductors' cascode-gate branch (XR22 into XM23 and XM24, 8.9 uA
each at tt) had no switch either. A shorter run reads less, since the inputs take microseconds to charge:
the earlier figure of 47 uA came from such a run.

Fix: kpm_combiner takes PD and parks each core input at VSS with a minimum NMOS, so M2 stays off and v_a
falls. kpm_gm feeds XR22 through a PMOS switch on PD. pd_ua is 0.10, 0.08 and 0.63 uA at tt, ss_cold and
ff_hot (row pd_current, 1 uA); start-up stays 1429, 1529 and 1367 ns. The core's own inner nodes (v_a,
S5, VCM, VR, RP) are not parked on a rail, because the drawn core has no PD pin; once its inputs are held
low they carry no current.

## The model bench paid a cold start at every DC point

Seen: model bench, tt: 165 of its 170 DC points went through gmin stepping and the bench took 9.5 minutes,
the longest run of CI. The cause is the one found for the static and negative sweeps above.

Fix: each of its ten sweeps is a transient ramp of the amplitude with a corner on every point, held
125 us a point, and the runs are read back on the points (linearize). 52 s at tt; agree_ua 0.0730 against
0.0747 uA from the DC sweeps, every fitted parameter within 0.2% of its DC value.

## Hand-over charge: a loser's M1 current steered

Seen: handover bench (20 uA tone slope, fast run minus the run 100 times slower), tt, extracted core:
0.123 pC lost at a diagonal new winner and 0.122 pC at an axis one, against the handover_charge row's
0.035 pC. The new winner's node stood at 0.77 V at the crossing at tone speed and at 1.22 V in the slow
run, with v_win at 1.26 V. The ledger gave 428 fF on a diagonal input (103 fF of P copies, 73 fF of N
copies, 10 fF of wire, 241 fF in the core).

Cause: a loser's node fell until the clamp M3 supplied its whole deficit, and M3's gate VB1 is fixed. The
node only left the clamp once the deficit was down to tens of nanoamps, which at tone speed it never waits
for: the clamp's last subthreshold decades carry too little current to charge 0.4 pF by 0.5 V in the
time the tone gives. No fixed VB1 reaches the row: 0.3 V more gave 0.046 pC and flooded the tie.

Fix: each cell steers its M1 current instead of clamping its node. M1's cascode hangs from a node X that is
fed either from the input through the narrow diode M6 or from VDD through M7, whose gate VRF sits a few
subthreshold decades above the selector's common source S5. The winner's M6 carries all of M1's current. A
loser's M7 makes up its deficit, so the loser's node stays where its M6 passes its own current, just below
the winner near a crossing, and a new winner climbs about 0.15 V there. M3 still catches inputs that carry a
negative current, so min mode keeps its figures (min_mode_error 0.083 uA at tt against 0.081 uA before). VRF
comes from MF, a wide diode on S5 fed with 1/57 of the M1 current, so it falls at the small-amplitude tie
and rises for a 20 uA hand-over.

Attempts, each in a copy of the project, max core as its schematic:
1. MF fed with a fixed 0.125 uA from RP: 0.026, 0.017 and 0.031 pC at tt, ss_cold and ff_hot, but the
   core's own tie excess at 0.63 uA rose from 0.002 to 0.011 uA at tt.
2. MF fed with the copy of the M1 current: 0.023, 0.022 and 0.023 pC at tt, ss_cold and ff_hot. Adopted.

Figures with the core extracted (`signoff sim ... handover`, tt, ss_cold, ff_hot): 0.032, 0.029 and
0.032 pC; at tt the new winner's node reaches 1.10 V at the crossing against v_win 1.26 V, and the input
holds 458 fF (diagonal; 266 fF of it in the drawn core, 62 fF more than its schematic). The 2 uA
hand-over is about as before, 0.050 to 0.058 pC at tt. The ripple falls from 11.4% to 8.8% at tt.

What it costs: M7's leakage in the winner is a gain error of about 0.03 uA at 20 uA (static error 0.051
uA at tt against 0.025 uA before, 0.084 uA at ff_hot, schematic core), and at ff_hot the core's own tie
excess is 0.031 uA, as M6's V_GS leaves M1's cascode little V_DS at the tie. The drawn core grows from
12045 to 16620 um2 and its bandwidth at ss_cold from 40.6 to 50.4 MHz (signoff run signoff/maxcore.toml).

## Tie excess: three attempts

Seen: tie bench, tt, extracted core: 0.065 uA at 0.63 uA (row tie_excess, 0.02 uA), of which 0.059 uA is
the drivers' part and 0.005 uA the core's own; 0.061 uA at ss_cold and 0.091 uA at ff_hot (schematic core,
where the core's own part is 0.031 uA). The node of an input in the 8-way tie sits 99 mV below the same
input as a lone winner at tt.

Cause: the P copies of the combiner are uncascoded, so the current they give follows their drain, the
core input, whose level moves by n U_T ln 8 and more between the tie and a lone winner.

Attempts, each in a copy of the project at tt, max core as its schematic:
1. A PMOS cascode on every P copy (W16 L0.5 a finger), its gate PCG one PMOS diode below VDD from a PB
   unit in the combiner: the drivers' part falls to 0.002 uA (tie_excess 0.008 uA with the steered core),
   but the bus diodes stay at the V_SD they had for uncascoded copies, so the copies' ratio moves: the worst
   core-input offset is 0.351 uA and offset_family 0.102 uA (row 0.1 uA).
2. The same, with the bus diodes' cascodes in kpm_gm fed from a replica of the PCG branch, so the diodes
   and their copies share one V_SD: tie_excess 0.008 uA, worst offset 0.018 uA, linearity_30db 0.92 dB at
   tt. At ss_cold the copy's cascode keeps 10.9 mV of driver_window and the bus diode 23.6 mV of gm_window
   (both rows 50 mV): at +FS VDD - v_win is 0.2 V at ss_cold, which holds one device with its margin but
   not two.
3. P copies and bus diodes uncascoded at L=12 (W 1.5 times): the drivers' part stays 0.059 uA, since the
   copies' output conductance hardly falls with length here, and settling rises to 1492.5 ns.

Not adopted; the row stays open with the design's figure. Its floor is the winner node's headroom at
ss_cold (R2, R11, R15): by attempt 2's shortfalls (39 and 26 mV), a cascode that fits needs v_win at
+FS at ss_cold about 0.07 V lower, near 1.35 V.

## Ripple under mismatch: three attempts

Seen: tone bench, tt, 10 fixed-seed samples, extracted core with the steered cells: ripple 11.70 to 17.03%,
9 samples over the ripple_mismatch row's 12%, against 8.79% without mismatch; 11.55 to 17.29% with the
core as its schematic.

Cause: the envelope's level in each input's sector is that input's current times Mc over its own M1, so
the M1 copies' mismatch is a gain step between the sectors. M1 and Mc are W24 L0.5 in weak inversion;
by estimate σ(ΔV_T) is about 1.4 mV, a current error of about 3.5% between two of them.

Attempts, each in a copy of the project, tone bench at tt with 10 samples, max core as its schematic:
1. M1, Ma and Mc at W48 L1 (4 times the area): 9.76 to 13.42%, 2 samples over; stability 45.3 deg at
   ss_cold (row 45).
2. At W96 L2 (16 times): 9.06 to 11.65%, every sample met; but the larger v_a capacitance leaves the max
   loop 23.4 deg at ss_cold (row 45) and the limiters 1.36 uA of standing current (row 1 uA), and the
   drawn M1 group would grow to 265 um wide.
3. At W12 L1 (the same area, more overdrive): 9.72 to 14.56%, 3 samples over.

Not adopted; the row stays open with the design's figure. The floor is the area of M1 and Mc against the
capacitance of v_a: the row needs about 16 times the area, which needs the max loop compensated anew.

## Linearity under mismatch over 1 dB in one sample: three attempts

Seen: CI run of commit 318a923 (`.ci/run` on a clean clone), linearity bench with 10 fixed-seed samples at
tt, core extracted: 0.548 to 1.155 dB, sample 7 over the linearity_mismatch row's 1 dB. The design before
the steered core (commit 44ad61a), same bench, seed and view: 0.679 to 1.017 dB, sample 7 over as well.
Its earlier CI figure, 0.54 to 0.80 dB, came from other draws: the offsets bench, which has no core, now
reads 0.163 to 0.277 uA where it read 0.117 to 0.264 uA, and the only change to its blocks since was the
power-down devices of commit 3f04bfc, so by inference adding devices redrew the samples.

Cause: the offsets at the core inputs. In sample 7 they split into a transconductor part d = 0.112 uA (the
cos and sin pattern of a DC offset on I or Q), e = 0.055 uA rms per input and 0.087 uA between the
families. At zero tone the max reads the largest input offset in full, and at a 2 uA tone a DC offset moves
the envelope's mean only by about d^2/(4A), so the 2 uA point loses about the offsets' spread: 0.2 uA of
pedestal above the nominal run's in sample 7.

Attempts, each in a copy of the project at tt with 10 samples; a change of size only keeps the draws:
1. R_S halves at four times the area (w=8, l=186), core extracted: 0.525 to 1.145 dB; sample 7's worst
   offset 0.274 uA against 0.277 uA.
2. M1, Ma and Mc at four times the area (W48 L1), core as its schematic: 0.461 to 0.934 dB, against 0.404 to
   0.895 dB for the design on the same view (M6 and M7 at four times the area: 0.407 to 0.898 dB; MF
   fed at half its current, so VRF sits lower: 0.404 to 0.894 dB).
3. The combiner's standing current at 2 uA instead of 1 uA, core as its schematic: 0.393 to 0.909 dB.

Not adopted; the row stays open with the design's figure. The core and the standing current do not move
the worst sample; its floor is the bus-level offsets of the transconductors (offsets, above), whose area
would slow the buses that settling rests on (R16).

## The datasheet's plots stopped building

Seen: `make datasheet` stopped after the tone run, and doc/figures.py then failed on the model bench's
files ("no column v-sweep").

Cause: `signoff sim` exits non-zero when a row is missed, and the tone bench now feeds the power_margin
row, which is open; the make rule took that exit as a failed run. The model bench's sweeps became
transient ramps, which write the pin voltages v_i and v_q where the DC sweeps wrote their sweep variable.

Fix: the datasheet's runs count as failed only when they leave no table or a figure not measured, and the
tone run there takes no mismatch samples; doc/figures.py reads the amplitude back from v_i and v_q over the
drive's scale GM0. The plots and doc/records.md were made again on commit 318a923.

## Supply power above the margin: three attempts

Seen: tone bench, tt, extracted core: 1.366 mW against the power_margin row's 1.25 mW (the limit over 1.2).
About 136 uA of the 759 uA go through the seven losers' clamps, which feed the M1 copies of the winner's
current (7 x 0.97 A at a 20 uA tone), 60 uA is IB2, and about 240 uA is the transconductors' class-A
current.

Attempts, each in a copy of the project, tone bench at tt (max core as its schematic in 2 and 3):
1. The transconductors' cascode-gate branch at half its current (XR22 twice as long): 1.351 mW, but
   gm_window falls to 37.2 mV at ff_hot (row 50 mV), as X no longer climbs far enough there.
2. IB2 halved to 30 uA: 1.314 mW, ripple 11.03%, but the limiters are bounded at IB2/2 = 15 uA, so the
   minimum loop has no gain left at -20 uA (loop gain -42.9 dB) at every corner.
3. IB2 at 40 uA with the VCM diode at 15 um, so the bound stays at 26.7 uA: 1.331 mW, ripple 11.02%,
   stability 55.3 deg least at tt.

Not adopted, since none reaches the row and attempt 3 moves drawn core devices for 2.5% of power. The row
stays open with its best figure, 1.314 mW (attempt 2, which breaks min mode), or 1.331 mW keeping every
row run. Reaching 1.25 mW needs the losers' clamp current or the class-A current cut, both set by the
architecture. Lowering the transconductor's tail to 35 uA on top of attempt 3 raised power to 1.496 mW,
because the loads are fixed and the rest went into the buses' standing current.

## Settling above the margin: three attempts

Seen: settling bench, tt: 867.5 ns against the settling_margin row's 830 ns (903 ns at ff_hot). The bus
poles at the trough of a 20 uA step set it: gm_window reads the bus bandwidth at 0.27 MHz there at tt.

Attempts, each in a copy of the project, max core as its schematic (baseline on the same view: 867.5 ns,
linearity_mismatch 0.555 to 0.939 dB over 10 samples at tt):
1. The NMOS unit devices (N bus diodes, N to P copies, the combiner's N copies and the detectors that
   sense a unit) at L=8 instead of 12: 742.5 ns at tt, but the worst core-input offset of 10 samples rises
   from 0.264 to 0.308 uA and linearity_mismatch to 0.535 to 0.992 dB, at its limit.
2. The same at L=10: 797.5, 787.5 and 827.5 ns at tt, ss_cold and ff_hot; offsets 0.172 to 0.288 uA;
   linearity_mismatch 0.546 to 0.961 dB.
3. The transconductor loads at 18 fingers instead of 16, so the buses stand at about 20 uA: 772.5 ns and
   ripple 10.58% at tt, but 1.520 mW of supply power (limit 1.5 mW) and gm_window 46.7 mV.

Not adopted. Attempt 2 meets the row at the three sign-off corners, but it takes a third of the binding
linearity_mismatch row's remaining margin on the same view and worsens the offsets that stand open, for
a margin row. The row stays open with attempt 2 as its best figure, 827.5 ns at ff_hot.
