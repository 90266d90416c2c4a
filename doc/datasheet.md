# kokphasemax datasheet

kokphasemax measures the amplitude of a low-IF signal for an AGC loop. It takes the I and Q voltages of the
receiver, turns each into a current with a transconductor, and forms eight currents
A cos(phi - k 45 deg), k = 0 to 7, in a phase combiner. A class-AB max core picks the largest of the eight, and an output mirror
copies it into a 40 kohm res_high_po load. For a tone of amplitude A the largest of the eight phases lies
between A cos(22.5 deg) and A, so OUT follows A with a ripple at eight times the tone frequency, on top of a
small pedestal. The ripple is 8% for the static transfer and 8.7 to 8.8% with a 100 kHz tone, where each
change of winner costs a little charge. Everything runs from one 1.62 to 1.98 V supply over -40 to 85 C on
SKY130.

## Normal operation

Drive VIP/VIN and VQP/VQN differentially around a 1.40 V common mode. The transconductor gives about
88 uA/V at tt (83 uA/V at ss_cold and 94 uA/V at ff_hot, as benches/gm_cal.ctl reads it), so full
scale, 20 uA at each core input, is about 0.23 V differential. The inputs stay linear up to 1.25 times full scale, where the compression is 0.15 dB,
and the input common mode may move 0.1 V either way.

IREF takes a 10 uA reference current, which sets every bias. PD high powers the block down: every bias gate
goes to its off rail and OUT falls to 0 V. After PD falls, OUT is within 2% of its final value in 1.4 to
1.5 us.

OUT is the voltage across R_L, so it reads R_L times the sum of three currents: the out mirror's own
standing current (the pedestal, 2.3 uA), the 1 uA standing current that the combiner puts into every core
input, and the envelope. At zero input OUT sits at 0.137 V, and with a 20 uA tone its mean is 0.90 V at tt.
The linearity figures below are means over one whole tone period (eight ripple periods, 10 us at 100 kHz),
with the zero-input level subtracted. Under mismatch the eight ripple periods differ. A mean over a single
ripple period, as the specification defines the row, misses 1 dB in most samples at tt, ss_cold and ff_hot.

The envelope settles within 2% in 0.9 us after a step from 2 to 20 uA and back. The output pole is set by
the bus poles of the transconductors (about 0.8 MHz) more than by R_L and C_L (40 ns). The max path alone,
from a core input to node A, has 50 MHz of bandwidth at ss_cold.

## How it works

**Transconductors (kpm_gm).** Each is a degenerated NMOS pair with one 50 uA tail at the centre tap of its
two R_S halves, folded through PMOS current-source loads into NMOS bus diodes. Unity N to P copies give a
second pair of buses, so each transconductor exports four gate buses (GNP, GNM, GPP, GPM) that carry
S + x/2 and S - x/2 for a signal current x and a standing current S of about 15 uA. The pair swings at
most half its tail at 1.25 FS, which keeps axis and diagonal inputs at the same gain.

**Combiner (kpm_combiner).** Each of the eight outputs is a long PMOS copy of a P bus and a cascoded NMOS
copy of the other side's N bus, so it carries x cos(k 45 deg) + y sin(k 45 deg) with no standing current of
its own. The axis outputs use 17 unit fingers; the diagonal outputs take 12 fingers from each of two buses,
which is 1/sqrt(2) within 0.2%. A 1 uA PMOS source into every output keeps each core input live at zero
tone.

**Max core (kpm_maxcore).** This is the circuit of "Bi-directional Multiple-Input Maximum Circuit in
Current-mode" (Karbkaew, Kamsri, Songsataya, Riewruja), section 2.2. Each input has a max cell: M1 shares
its gate with the diode Ma, and the follower M2 lets only the highest input drive that gate. A loser's M1
current is steered off its node: M1's cascode hangs from a node X fed either from the input through the
diode M6 or from VDD through M7, whose gate VRF sits a few subthreshold decades above the selector's common
source S5. Near a crossing a loser's node therefore stays just below the winner, where its M6 passes its own
current, so a change of winner climbs about 0.15 V rather than starting from a clamp; the hand-over loses
about 0.03 pC at a 20 uA tone. The clamp M3 still catches inputs that carry a negative current. Mc copies
the winner's current out of node A. The minimum cell (M4, M5, Md and the IB2 tail) takes over when every
input is negative: M5 steers IB2 towards the input with the highest node, the steered part sets the limiter
gate VCM, and Md copies the limiters' current into node A. With every input negative the core therefore
outputs the largest, least negative input, which is its second mode. This needs a load on node A that can
sink the returned current, such as the negative bench's 30 uA standing sink. kokphasemax's own out mirror
can only source. With every input negative, its output stops at the mirror's standing current, so OUT shows
no second mode. In use, the eight inputs come in plus and minus pairs and are never all negative. The core
is drawn (layout/maxcore.py), and every bench that uses it simulates its extraction.

**Out mirror (kpm_outmirror).** A low-voltage cascode PMOS mirror supplies node A and copies its current
1:1 into R_L. Its standing sink from NB keeps the diode on at zero input, and is the pedestal.

**Bias (kpm_bias).** A cascoded mirror tree from IREF makes the unit gates (NMOS W2 L2 and PMOS W4 L2 carry
5 uA), the cascode gates NC and PC, the core's cascode gate VC1 and the clamp gate VB1. Each line has a
wake-up current that a replica ends once the line has settled, so power-up takes microseconds rather than
the time the unit currents need to charge the long gates.

## Porting note

The published core runs from -+3 V in a 0.5 um process, with every transistor matched and in saturation,
IB1 = 20 uA and IB2 = 0.5 uA. Three things do not survive the move to one 1.8 V supply.

*Holding the cells at the edge of conduction.* The paper biases the clamp gate at about three threshold
voltages above the input node's floor, so that M1 to M3 sit just at conduction. Three SKY130 thresholds with
overdrive do not fit under 1.62 V at -40 C. We put M2, M3 and M5 in isolated p-wells with each body tied to
its own source, which removes the body effect from the stack. VB1 is no longer a diode on a fixed IB1 but a
replica of the winner stack (Ma and M2) with a wide clamp replica on top, fed with about 0.1 uA, so the
clamps track the winner's own V_GS over process and temperature. The paper's losers sit on their clamps;
here a positive loser is held by its own steering pair (M6, M7), which supplies its deficit from VDD, so its
node falls only as far as its current and deficit ask (0.95 V against the winner's 1.29 V with the winner at
+FS and the loser at 10 uA, tt), and only a negative input reaches its clamp. The winner node still needs
1.29 V at full scale at tt and 1.42 V at ss_cold, above the 1.25 V of the winner_node row, which stays open,
so the combiner's P output is a single long device whose gate comes from a diode with a cascode replica at a
winner's level.

*The mid-rail.* In the paper the input currents flow into nodes near ground, midway between the two
supplies. Here no mid-rail near 0.9 V is made. The combiner's outputs are complementary current sources (a
PMOS copy from VDD and a cascoded NMOS copy to VSS), so each core input floats at whatever the cell sets:
about 1.2 V for a winner and 0.95 V for a loser held by its steering pair at tt. Node A sits one V_SG below
VDD in the out mirror.

*The two bias currents.* IB1 is gone with the fixed VB1 diode. The replica above does its job at a tiny
fraction of the current, and its line is decoupled with about 0.13 pF of gate so that the clamps stay
quiet. IB2 rises from 0.5 uA to 60 uA, because the minimum cell must work down to -FS, where it steers
40 uA. A limiter biased from a follower would then carry tens of microamps in max mode. So M5 steers IB2
between the highest input and a reference VR, only the steered part feeds the limiter gate, and the
limiters stand at 0.5 to 0.6 uA in max mode.

## Operating points at tt

These are read from the gm_window and outmirror benches (`signoff sim ... --corner tt` on commit 0a0c1b6,
schematic) and from the static and negative benches of the CI run of 318a923 (extracted core).

| Node or quantity | Value | Condition |
|---|---|---|
| transconductor tail node T, pair source SP | 0.50 V, 0.68 V | zero input |
| fold node D1, load gate PL | 1.31 V, 0.45 V | zero input |
| N bus GNP, P bus GPP | 0.67 V, 0.65 V | zero input |
| bus standing current S | 15.4 uA | zero input |
| bias lines NB, PB, NC, PC | 0.76, 0.52, 0.89, 0.23 V | |
| winning core input, a losing one | 1.29 V, 0.95 V | input 0 at +FS, others at 10 uA |
| winning core input in min mode | 0.94 V | input 0 at -10 uA, others at -FS, node A loaded by the out mirror and a 30 uA standing sink |
| node A, OUT | 0.74 V, 0.49 V | i_out = 10 uA |
| node A | 0.68 V | i_out = 25 uA |
| out mirror supply current | 24.5 uA, 44.5 uA | i_out = 10 uA, 20 uA |
| out mirror gain, node A pole | 0.998, 93 MHz | 2 to 20 uA; 10 uA |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIP, VIN | input | I voltage, differential, common mode 1.40 V (1.30 to 1.50 V) |
| VQP, VQN | input | Q voltage, as I |
| IREF | input | 10 uA reference current into the pin |
| PD | input | high: power-down |
| OUT | output | R_L (40 kohm) to VSS: pedestal plus envelope, 0.14 V at zero input, 0.90 V mean at 20 uA |

## Results

Every figure below comes from the CI run of commit 318a923, whose `signoff run` simulates every row at tt,
ss_cold and ff_hot, with 10 fixed-seed mismatch samples at tt where a row asks for them. The rows are
signoff's spec/table.md of that run, with the R10 row's condition as signoff/kokphasemax.toml now words it.
"Extracted core" means the max core is its C-only extraction and the other blocks are schematics with
estimated wire loads; the offsets and the transconductor rows do not use the core. Rows named R1 to R26 are
the project's own, from the design review (doc/design_review.rst). A missed row stands in signoff/pending
with its attempts.

| Row | Limit | Worst (where) | Range over corners | Status | View |
|---|---|---|---|---|---|
| Static max error: each input swept -FS to +FS, other seven at 10 uA, +-1 uA around the tie excluded, no trim | at most 0.4 uA | 0.082684 (ff_hot) | 0.025714 to 0.082684 | met | extracted core |
| Envelope ripple, peak-to-peak over mean, 20 uA 100 kHz I/Q tone (ideal 7.8) | at most 12 % | 8.8117 (ff_hot) | 8.7277 to 8.8117 | met | extracted core |
| Envelope linearity 2 to 20 uA: ripple-period mean, pedestal subtracted, gain normalised at 10 uA, worst \|error\| | at most 1 dB | 0.62946 (ff_hot) | 0.45342 to 0.62946 | met | extracted core |
| Envelope linearity 2 to 20 uA under mismatch, every fixed-seed sample | at most 1 dB | 1.1546 (tt sample 7) | 0.5479 to 1.1546 | missed | extracted core |
| Max-path small-signal -3 dB bandwidth, selected input at 10 uA DC, others at zero | at least 20 MHz | 50.417 (ss_cold) | 50.417 | met | extracted core |
| Output settling to within 2% of final, DC input steps 2 to 20 uA and back, worst of both | at most 1000 ns | 912.5 (ff_hot) | 862.5 to 912.5 | met | extracted core |
| Supply power with the 20 uA tone, reference current included | at most 1.5 mW | 1.3677 (tt) | 1.3677 | met | extracted core |
| Model against transistors: worst static-transfer difference over the static sweep, same corner | at most 0.3 uA | 0.15372 (ss_cold) | 0.041105 to 0.15372 | met | model against the extracted core |
| Chain tracks a 100 kHz I/Q tone stepped 0, 5, 20 uA: rise of the pedestal-subtracted mean, 12.04 +- 1 dB | at least 11.04, at most 13.04 dB | 12.224 (tt) | 12.224 | met | extracted core |
| Chain tracks a 100 kHz I/Q tone stepped 0, 5, 20 uA, every corner: 12.04 +- 1 dB | at least 11.04, at most 13.04 dB | 12.268 (ff_hot) | 12.125 to 12.268 | met | extracted core |
| Phase margin of each selector loop (max and minimum cell), at 2, 10 and 20 uA on the winning input | at least 45 deg | 52.462 (ff_hot) | 52.462 to 79.416 | met | extracted core |
| From power-down release to the output within 2% of final, 10 uA DC input | at most 2000 ns | 1525.5 (ss_cold) | 1370.1 to 1525.5 | met | extracted core |
| Envelope linearity over 30 dB, 0.63 to 20 uA | at most 1 dB | 1.8257 (ff_hot) | 1.4465 to 1.8257 | missed (stretch) | extracted core |
| Max-path small-signal bandwidth, stretch | at least 40 MHz | 50.417 (ss_cold) | 50.417 | met (stretch) | extracted core |
| R17: envelope ripple over one tone period, every fixed-seed sample | at most 12 % | 17.031 (tt sample 4) | 11.696 to 17.031 | missed | extracted core |
| Chain gain at 25 uA over gain at 10 uA, I driven at fixed voltages over the typical Gm: the corner spread of Gm at 1.25 FS does not clip | at least -1, at most 1 dB | -0.17818 (ss_cold) | -0.17818 to -0.089251 | met | extracted core |
| R1: output lag behind the ideal max at a winner change, 20 and 2 uA tone slopes (2 deg of 100 kHz) | at most 56 ns | 321.91 (ff_hot) | 42.243 to 321.91 | missed | extracted core |
| R2: winner node voltage at +FS, so the combiner's P outputs keep their window | at most 1.25 V | 1.4182 (ss_cold) | 1.1741 to 1.4182 | missed | extracted core |
| R2: least V_DS - V_dsat of the combiner output copies that drive the core, input 0 at +FS | at least 50 mV | 75.945 (ss_cold) | 75.945 to 174.81 | met | extracted core |
| R3: least V_DS - V_dsat in the transconductor over +-1.25 FS at its common mode | at least 50 mV | 53.897 (ff_hot) | 53.897 to 74.419 | met | schematic |
| R3: every transconductor device saturated with the input common mode 0.1 V low | at least 0 mV | 53.535 (ff_hot) | 53.535 to 73.991 | met | schematic |
| R3: every transconductor device saturated with the input common mode 0.1 V high | at least 0 mV | 54.2 (ff_hot) | 54.2 to 74.766 | met | schematic |
| R10: core output against the max with every other input at -FS, input swept -FS..+FS, ties +-1 uA excluded, node A loaded by the out mirror and a 30 uA standing sink | at most 0.4 uA | 0.15336 (ff_hot) | 0.020975 to 0.15336 | met | extracted core |
| R13: largest M4 limiter current in max mode on the negative sweep | at most 1 uA | 0.57272 (ff_hot) | 0.53365 to 0.57272 | met | extracted core |
| R8, R16: largest distance of a wake-up switch's gate from its off rail 3 to 7 us after power-down ends | at most 100 mV | 0.95679 (ff_hot) | 0.19128 to 0.95679 | met | extracted core |
| R4: drain of the winner's M1 against Mc's, input 0 at +FS | at least -20, at most 20 mV | -3.4728 (ff_hot) | -3.4728 to 2.0856 | met | extracted core |
| R5: mean offset of the axis inputs against the diagonal inputs, zero tone | at most 0.1 uA | 0.040218 (ss_cold) | 0.017369 to 0.040218 | met | schematic |
| R6: worst core-input offset at zero tone, every fixed-seed sample (2.2 sigma of 0.05 uA) | at most 0.11 uA | 0.27673 (tt sample 7) | 0.16275 to 0.27673 | missed | schematic |
| R7: linearity errors from windows half a tone period apart agree, every fixed-seed sample | at most 0.05 dB | 0.00067584 (tt sample 8) | 0.00010482 to 0.00067584 | met | extracted core |
| The out mirror's pedestal as the model's fit takes it from the out mirror alone, held to the datasheet's window of 2.3 -+ 0.5 uA | at least 1.8, at most 2.8 uA | 2.2656 (ss_cold) | 2.2656 to 2.3022 | met | model fit of the schematic out mirror |
| R19: the static sweep's ramp error, 1% of the static_error limit | at most 0.004 uA | 2.0895e-05 (ff_hot) | 1.2349e-05 to 2.0895e-05 | met | extracted core |
| R19: the negative sweep's ramp error, 1% of the min_mode_error limit | at most 0.004 uA | 0.00021293 (ff_hot) | 9.4717e-05 to 0.00021293 | met | extracted core |
| R17: envelope ripple over one tone period with the ripple limit's margin of 1.2, every corner | at most 10 % | 8.8117 (ff_hot) | 8.7277 to 8.8117 | met | extracted core |
| R20: charge lost at a change of winner at the 20 uA tone's slope, fast run minus slow run, axis and diagonal new winners | at most 0.035 pC | 0.03244 (ff_hot) | 0.029068 to 0.03244 | met | extracted core |
| R25: current into an input with all eight tied at 0.63 uA above the same input as a lone winner, drivers' part and the core's own excess together | at most 0.02 uA | 0.093061 (ff_hot) | 0.061007 to 0.093061 | missed | extracted core |
| R22: settling with the limit's margin of 1.2 | at most 830 ns | 912.5 (ff_hot) | 862.5 to 912.5 | missed | extracted core |
| R22: supply power with the limit's margin of 1.2 | at most 1.25 mW | 1.3677 (tt) | 1.3677 | missed | extracted core |
| R26: supply current in power-down beyond IREF, from a transient 14 to 19 us after PD rises | at most 1 uA | 0.63171 (ff_hot) | 0.07826 to 0.63171 | met | extracted core |

Linearity under mismatch is missed: in one sample of ten with whole-tone-period means, in most samples with
single ripple-period means.

## Curves

The plots are made by `make datasheet` (doc/figures.py) from `signoff sim` runs of the model, tone,
linearity and bandwidth benches at tt, ss_cold and ff_hot on commit 318a923, with the max core extracted.
The model plot shows the model's replay of the static sweep beside the transistors' at three phases
between the axis and the diagonal.

![Static transfer](fig_static.png)

![Model against transistors](fig_model.png)

![Envelope of a 20 uA tone](fig_tone.png)

![Linearity](fig_linearity.png)

![Max-path response](fig_bandwidth.png)

![The drawn max core](kpm_maxcore.png)

## Model

model/kokphasemax.sv is a real-number model of the chain for long records in Icarus. It reads like the
circuit: each transconductor is x = XS tanh(GM v / XS), the combiner gives each input a gain and an offset,
the core is a soft max of corner width W (a hard max in practice), taken LAG_NS late for the hand-over, and
the out mirror adds its gain, its pedestal and one output pole. The model bench (model/bench.py) fits these
parameters to each block at each corner from ammeters between the blocks, then replays the chain's static
sweep in the model and compares it with the transistors (the model_agreement row: 0.053, 0.154 and
0.041 uA at tt, ss_cold and ff_hot against 0.3 uA). LAG_NS is not fitted. It defaults to 180 ns, the
handover bench's lag at a 20 uA tone at tt before the cells were steered (68 ns since); the model does not
yet gather the hand-over charge (R18, R23, open). doc/records.md holds the model's long records.
