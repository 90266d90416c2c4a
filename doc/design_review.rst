Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and
twice more as the first cut's runs and the amendment came in. Each finding below changed the plan. Cases
C1 to C4 were found later in our own runs and are kept here in the same form. Every finding has a bench
that shows it, and most have a row of the project's own in ``signoff/kokphasemax.toml``, so that
``signoff run`` judges them at every corner.

Unless a row says otherwise, figures come from the CI run of commit 318a923 (``signoff run
signoff/kokphasemax.toml`` on a clean clone): tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and -40 C with
high resistors and capacitors, ff_hot is ff at 1.98 V and 85 C with low ones, and mismatch is 10 fixed-seed samples at tt.
The max core is its C-only extraction (drawn by ``layout/maxcore.py``), the other blocks are schematics
with estimated wire loads. "Open" means the row stands in ``signoff/pending`` with its reason, after the
three attempts recorded in ``doc/design-notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 20 14 12 12 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - tt
     - ss_cold
     - ff_hot
   * - R1
     - Losing inputs fall to the rail and each winner change recharges a node from zero current
     - ripple and linearity
     - a loser's M1 current steered from VDD through M7, so its node stays just below the winner (R20); the clamp M3, its gate VB1 from a replica of the winner stack in kpm_bias, catches negative inputs
     - handover bench, row handover_lag (56 ns); ripple
     - 68 ns (20 uA), 313 ns (2 uA); open
     - 42, 288 ns
     - 70, 322 ns
   * - R2
     - The winner node stack does not fit at ss_cold
     - clipping at 1.25 FS
     - M2, M3 and M5 in isolated p-wells with body at source; the static bench drives each input through a copy of the combiner's output stage
     - static bench, rows winner_node (1.25 V, open) and driver_window (50 mV)
     - v_win 1.286 V (open)
     - 1.418 V
     - 1.174 V
   * - R3
     - The transconductor has no common-mode window at ss_cold
     - tone peaks clip
     - folded transconductor with PMOS current-source loads, no PMOS diode above the pair, input common mode 1.40 V
     - gm_window bench, rows gm_window (50 mV), gm_cm_window_low and _high (common mode -+0.1 V)
     - 66.6 mV; -+0.1 V: 66.2, 66.9
     - 74.4 mV; 74.0, 74.8
     - 53.9 mV; 53.5, 54.2
   * - R4
     - Mc copies the winner's M1 across up to 1 V of V_DS difference
     - static error
     - NMOS cascodes on every M1 and on Mc from one gate VC1; low-voltage cascode out mirror
     - static bench, rows cascode_match (-+20 mV) and static_error (0.4 uA)
     - -1.0 mV; 0.051 uA
     - 2.1 mV; 0.026 uA
     - -3.5 mV; 0.083 uA
   * - R5
     - Axis and diagonal inputs built differently
     - linearity
     - all eight inputs from the same unit devices in kpm_combiner
     - offsets bench, row offset_family (0.1 uA)
     - 0.030 uA
     - 0.040 uA
     - 0.017 uA
   * - R6
     - The offset budget did not fit beside the pole and power budgets
     - linearity under mismatch
     - one tail at the centre tap of R_S, unity N to P copies; sizes for matching (R12)
     - offsets bench with 10 samples, row offset_mismatch (0.11 uA, open); linearity_mismatch
     - 0.163 to 0.277 uA (open); linearity 0.55 to 1.15 dB (open)
     - tt only
     - tt only
   * - R7
     - The linearity bench could not measure under mismatch, and ties had no budget
     - false linearity error
     - windows of one whole tone period from the same tone phase
     - linearity bench, row linearity_window (0.05 dB), 10 samples
     - 0.0007 dB worst of 10 samples
     - 0.0001 dB
     - 0.0002 dB
   * - R8
     - Start-up from power-down overruns its budget
     - start-up
     - self-terminating wake-up currents in kpm_bias and kpm_gm
     - startup bench, rows startup (2000 ns) and wake_off (100 mV)
     - 1424 ns; 0.40 mV
     - 1525 ns; 0.19 mV
     - 1370 ns; 0.96 mV
   * - R9
     - The minimum loop is live only with every input negative, and rings there
     - stability
     - stability points at both signs; IB2 at 60 uA
     - stability bench, row stability (45 deg), three points each loop
     - max loop 54.0 to 55.7 deg, min loop 58.9 to 79.0 deg
     - 56.3 to 76.6, 61.4 to 79.4 deg
     - 52.5 to 55.0, 60.2 to 79.2 deg
   * - R10
     - Min mode does not work beyond -3 uA
     - the core is not bidirectional
     - limiter sized for 1.25 FS at the VCM that the selector reaches; winner kept above the clamps
     - negative bench, node A loaded by the out mirror and a 30 uA standing sink, row min_mode_error (0.4 uA)
     - 0.083 uA
     - 0.021 uA
     - 0.153 uA
   * - R11
     - The winner node leaves the P drivers no room at ss_cold
     - clipping at 1.25 FS
     - the combiner's P output is one long device fed from a diode whose cascode replica sits at a winner's level
     - static bench, row driver_window (50 mV); clip bench, row clip_125fs
     - 168.5 mV; clip -0.09 dB
     - 75.9 mV; -0.18 dB
     - 174.8 mV; -0.12 dB
   * - R12
     - The offset budget was spent in the standing currents
     - linearity under mismatch
     - class-A currents at their minimum, loads and copies in moderate to strong inversion with area
     - offsets bench (off_d_ua, off_e_ua, off_spread_ua), 10 samples; row linearity_mismatch (1 dB)
     - 0.55 to 1.15 dB (10 samples, open); nominal 0.54 dB
     - tt only
     - tt only
   * - R13
     - A follower-biased limiter carries tens of microamps in max mode
     - power and max-mode error
     - M5 steers IB2 between the highest input and VR into the VCM diode, which the limiters copy
     - negative bench, rows limiter_standing (1 uA) and min_mode_error
     - 0.56 uA
     - 0.53 uA
     - 0.57 uA
   * - R14
     - The hand-over budget is below what the max loop's phase margin allows
     - ripple
     - Ma at two M1 units raises the v_a pole; no input capacitor. Four units made the lag worse (design notes)
     - handover and stability benches
     - see R1 and R9
     - see tt
     - see tt
   * - R15
     - v_win at or below 1.2 V at ss_cold has no route that keeps the ripple
     - clipping at 1.25 FS
     - Ma, M1 and M2 kept in moderate inversion; the P driver fitted to the node (R11)
     - static bench (driver_window, static_error); clip bench
     - static error 0.051 uA; driver 168.5 mV
     - 0.026 uA; 75.9 mV
     - 0.083 uA; 174.8 mV
   * - R16
     - The matching areas set the bus poles, settling and start-up
     - settling and start-up
     - wake-up currents sized from the gates' charge, each ended by its own replica and off after wake-up
     - settling and startup benches at every corner, rows settling (1000 ns), startup, wake_off
     - settling 878 ns; startup 1424 ns
     - 863 ns; 1525 ns
     - 913 ns; 1370 ns
   * - R17
     - Ripple over 12% at a crossing (12.20% at fs, 1.62 V, 85 C) and in every one of six mismatch samples; the bench saw three of eight sectors
     - ripple
     - hand-over charge cut (R20); the tone bench reads one whole tone period. Under mismatch none: the M1 copies' matching against Mc sets the floor (three attempts, design notes)
     - tone bench at every corner and the crossings (doc/crossings.md); rows ripple_margin (10%) and ripple_mismatch (12%, 10 samples, open)
     - 8.79%; 10 samples 11.70 to 17.03% (open)
     - 8.73%
     - 8.81%
   * - R18
     - The model's hand-over is a fixed lag; the transistors' is a charge
     - records
     - not built yet (signoff/pending, R18)
     - none yet
     - not built
     - not built
     - not built
   * - R19
     - CI took 46 to 49 minutes: ngspice's HSPICE mode solved every DC point of the static and negative sweeps from a cold start
     - CI time
     - the static and negative sweeps and the model bench's sweeps run as slow transient ramps, each ramp's own error printed; the planted model fault aims at a short out-mirror bench (model_mirror); the longest rows start first
     - ``.ci/run`` on a clean clone, its time printed; rows static_ramp and negative_ramp (0.004 uA)
     - CI 12.1 min on 8 cores (727 s, commit ce8de9e); ramp errors 0.00002, 0.00016 uA
     - 0.00001, 0.00009 uA
     - 0.00002, 0.00021 uA
   * - R20
     - A new winner's node climbs about 0.5 V on its own capacitance at the crossing; 0.12 pC lost a hand-over at 20 uA
     - ripple and linearity
     - each cell steers its M1 current from VDD through M7 once its input loses, so a loser's node stays just below the winner; ledger of C_in on the handover bench
     - handover bench, axis and diagonal new winners at 20 and 2 uA, row handover_charge (0.035 pC)
     - 0.032 pC; node 1.10 V against v_win 1.25 V at the crossing; C_in 458 fF (diagonal), 401 fF (axis)
     - 0.029 pC
     - 0.032 pC
   * - R21
     - A clamp that follows v_a has no room at ss_cold and closes the min-mode gap
     - hand-over at ss_cold, min mode
     - the steering level VRF is referred to S5 through a diode fed with a copy of the M1 current; VB1 stays a fixed, decoupled replica and M3 catches only negative inputs
     - handover bench at ss_cold; negative bench, row min_mode_error, and its gap between the min-mode winner and a clamped loser
     - min mode 0.083 uA, gap 305 mV
     - hand-over 0.029 pC; 0.021 uA, 289 mV
     - 0.153 uA, 348 mV
   * - R22
     - Faster buses cost the P drivers their headroom
     - clipping at 1.25 FS, settling
     - no faster bus adopted (three settling attempts, design notes); driver_window and clip_125fs judge every change of the unit devices
     - static and clip benches; settling bench, rows settling_margin (830 ns, open) and power_margin (1.25 mW, tt, open)
     - driver 168.5 mV; clip -0.09 dB; settling 877.5 ns; power 1.368 mW
     - 75.9 mV; -0.18 dB; 862.5 ns
     - 174.8 mV; -0.12 dB; 912.5 ns
   * - R23
     - One fitted charge per corner cannot reproduce the transistors' hand-over
     - records
     - not built yet (signoff/pending, R23)
     - none yet
     - not built
     - not built
     - not built
   * - R24
     - A second channel cannot power down on shared bias lines
     - second channel
     - not built yet (signoff/pending, R24)
     - none yet
     - not built
     - not built
     - not built
   * - R25
     - An input carries about 0.06 uA more at the 8-way tie than as a lone winner: the uncascoded P copies' output conductance
     - small-amplitude linearity
     - none adopted: a cascode on the P copies does not fit under the winner node at ss_cold (three attempts, design notes)
     - tie bench at 0.3, 0.63, 1 and 2 uA, row tie_excess (0.02 uA, open); the linearity bench's 0.63 uA point (stretch row linearity_30db)
     - 0.065 uA (open): drivers 0.059, core 0.005; 30 dB 1.62 dB
     - 0.061 uA; 1.45 dB
     - 0.093 uA; 1.83 dB
   * - R26
     - In power-down the transconductors' cascode-gate branches stayed on and the core's inputs floated up
     - power-down current
     - a PMOS switch on each kpm_gm branch; the combiner parks every core input at VSS
     - pd bench (a transient into power-down), row pd_current (1 uA beyond IREF); startup and wake_off
     - 0.098 uA
     - 0.078 uA
     - 0.632 uA
   * - C1
     - Chain benches applied A / Gm_tt, so the slow corner never saw 20 uA
     - every chain row
     - benches/gm_cal.ctl measures this corner's Gm and scales the drive; a fixed-voltage 1.25 FS run stays as its own bench
     - every chain bench prints gm_uav; clip bench, row clip_125fs (-+1 dB)
     - Gm 87.6 uA/V; clip -0.09 dB
     - 83.0 uA/V; -0.18 dB
     - 93.5 uA/V; -0.12 dB
   * - C2
     - Wake-up detectors at their lines' own levels: NC relaxed every 150 ns, VB1's stayed half on at ss_cold
     - ripple, hand-over, supply
     - detector thresholds moved clear of the lines' levels
     - startup bench, row wake_off (100 mV)
     - see R8
     - see tt
     - see tt
   * - C3
     - Transconductor compression gave axis and diagonal inputs different gains at the tone's peaks
     - ripple
     - tail at 50 uA, so the pair swings at most half its current
     - tone bench, row ripple (12%); gm_window's compression_db
     - ripple 8.79%; compression 0.15 dB
     - 8.73%; 0.14 dB
     - 8.81%; 0.18 dB
   * - C4
     - The driver copy in the core benches had drifted from kpm_gm's output stage (P diode cascode and its gate replica)
     - bench fidelity
     - drv in ``benches/drivers.inc`` rebuilt device for device from kpm_gm; the core benches run again
     - static, negative, stability, handover and bandwidth benches
     - stability 54.0 deg; static error 0.051 uA
     - 56.3 deg; 0.026 uA
     - 52.5 deg; 0.083 uA

Notes on the open rows
----------------------

R1 and R14, the hand-over lag. The lag is set by the charge that the new winner's input node needs to
climb to v_win, not by the max loop, so raising the v_a pole (M2 and Ma at four M1 units) made it worse.
The steered cells (R20) cut the climb and the lost charge to about a quarter, 0.029 to 0.032 pC at 20 uA,
which the handover_charge row holds, and the lag at 20 uA to 42 to 70 ns; at 2 uA it stays near 300 ns.
The three attempts on the lag are in the design notes. The ripple row, which the lag and the charge feed,
is met with margin at every corner and crossing (8.55 to 9.49%).

R2, R11 and R15, the winner node. v_win at +FS stays above 1.25 V at tt and ss_cold. The combiner's P
output is one long uncascoded device that fits the node, so driver_window and clip_125fs hold at every
corner; the winner_node row itself stays open with its best attempt. The same 0.2 V between VDD and the
winner node at ss_cold is what keeps a cascode off the P copies (R25).

R6 and R12, the offsets and the linearity under mismatch. The worst core-input offset of 10 samples stays
above 0.11 uA, and with the present draws one sample (sample 7, 0.277 uA of offset) puts linearity_mismatch
at 1.15 dB; the design before the steered core reads 1.02 dB on the same draws. These are whole-tone-period
means; single ripple-period means miss in most samples. The max reads the largest offset in full at zero tone
but hardly at 2 uA, so the row rests on the offsets' spread. Meeting it needs the transconductors' bus-level
offsets lower, which needs area on the buses that settling rests on (R16); the attempts are in the design
notes.

R17, the ripple under mismatch. Without mismatch the ripple is 8.55 to 9.49% at every corner and
crossing. Under mismatch each sector's level is its input's current times Mc over its own M1, so M1's
matching sets the spread: 11.70 to 17.03% over 10 samples. M1, Ma and Mc at 16 times the area meet the row
on the schematic core but leave the max loop 23.4 deg at ss_cold.

R22, settling and power margins. Settling holds its 1000 ns at every corner and crossing (997.5 ns at fs,
1.62 V, 85 C) but not the 830 ns margin, and power holds 1.5 mW but not 1.25 mW; both rows stay open with
the attempts of the design notes.

R25, the tie excess. The drivers' part, 0.06 uA at every corner, is the P copies' output conductance; a
cascode removes it (tie_excess 0.008 uA) and the matching bus-diode cascode removes the common offset too
(0.018 uA worst offset), but at ss_cold the two devices need about 0.07 V more than VDD leaves above the
winner node. Most of the 30 dB stretch row's loss is this static excess: 1.62 dB at 100 kHz and 1.28 dB at
25 kHz.
