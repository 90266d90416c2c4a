Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and
twice more as the first cut's runs and the amendment came in. Each finding below changed the plan. Cases
C1 to C4 were found later in our own runs and are kept here in the same form. Every finding has a bench
that shows it, and most have a row of the project's own in ``signoff/kokphasemax.toml``, so that
``signoff run`` judges them at every corner.

Unless a row says otherwise, figures come from the CI run of commit 403a3b3 (``signoff run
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
     - loser clamp M3 on every cell, its gate VB1 from a replica of the winner stack in kpm_bias
     - handover bench, row handover_lag (56 ns); ripple
     - 177 ns (20 uA), 320 ns (2 uA); open
     - 144, 310 ns
     - 193, 340 ns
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
     - 3.3 mV; 0.025 uA
     - 6.2 mV; 0.044 uA
     - 1.1 mV; 0.010 uA
   * - R5
     - Axis and diagonal inputs built differently
     - linearity
     - all eight inputs from the same unit devices in kpm_combiner
     - offsets bench, row offset_family (0.1 uA)
     - 0.031 uA
     - 0.043 uA
     - 0.019 uA
   * - R6
     - The offset budget did not fit beside the pole and power budgets
     - linearity under mismatch
     - one tail at the centre tap of R_S, unity N to P copies; sizes for matching (R12)
     - offsets bench with 10 samples, row offset_mismatch (0.11 uA, open); linearity_mismatch
     - 0.117 to 0.264 uA (open); linearity 0.54 to 0.80 dB
     - tt only
     - tt only
   * - R7
     - The linearity bench could not measure under mismatch, and ties had no budget
     - false linearity error
     - windows of one whole tone period from the same tone phase
     - linearity bench, row linearity_window (0.05 dB), 10 samples
     - 0.0006 dB worst of 10 samples
     - 0.0002 dB
     - 0.0001 dB
   * - R8
     - Start-up from power-down overruns its budget
     - start-up
     - self-terminating wake-up currents in kpm_bias and kpm_gm
     - startup bench, rows startup (2000 ns) and wake_off (100 mV)
     - 1452 ns; 0.41 mV
     - 1516 ns; 0.24 mV
     - 1364 ns; 0.94 mV
   * - R9
     - The minimum loop is live only with every input negative, and rings there
     - stability
     - stability points at both signs; IB2 at 60 uA
     - stability bench, row stability (45 deg), three points each loop
     - max loop 53.1 to 57.3 deg, min loop 56.7 to 78.2 deg
     - 54.9 to 73.3, 60.3 to 79.4 deg
     - 53.3 to 57.4, 55.8 to 76.5 deg
   * - R10
     - Min mode does not work beyond -3 uA
     - the core is not bidirectional
     - limiter sized for 1.25 FS at the VCM that the selector reaches; winner kept above the clamps
     - negative bench, row min_mode_error (0.4 uA)
     - 0.081 uA
     - 0.053 uA
     - 0.148 uA
   * - R11
     - The winner node leaves the P drivers no room at ss_cold
     - clipping at 1.25 FS
     - the combiner's P output is one long device fed from a diode whose cascode replica sits at a winner's level
     - static bench, row driver_window (50 mV); clip bench, row clip_125fs
     - 166.1 mV; clip -0.10 dB
     - 76.1 mV; -0.18 dB
     - 64.2 mV; -0.15 dB
   * - R12
     - The offset budget was spent in the standing currents
     - linearity under mismatch
     - class-A currents at their minimum, loads and copies in moderate to strong inversion with area
     - offsets bench (off_d_ua, off_e_ua, off_spread_ua), 10 samples; row linearity_mismatch (1 dB)
     - 0.54 to 0.80 dB (10 samples); nominal 0.51 dB
     - tt only
     - tt only
   * - R13
     - A follower-biased limiter carries tens of microamps in max mode
     - power and max-mode error
     - M5 steers IB2 between the highest input and VR into the VCM diode, which the limiters copy
     - negative bench, rows limiter_standing (1 uA) and min_mode_error
     - 0.56 uA
     - 0.53 uA
     - 0.58 uA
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
     - static error 0.025 uA; driver 166.1 mV
     - 0.044 uA; 76.1 mV
     - 0.010 uA; 64.2 mV
   * - R16
     - The matching areas set the bus poles, settling and start-up
     - settling and start-up
     - wake-up currents sized from the gates' charge, each ended by its own replica and off after wake-up
     - settling and startup benches at every corner, rows settling (1000 ns), startup, wake_off
     - settling 868 ns; startup 1452 ns
     - 853 ns; 1516 ns
     - 903 ns; 1364 ns
   * - C1
     - Chain benches applied A / Gm_tt, so the slow corner never saw 20 uA
     - every chain row
     - benches/gm_cal.ctl measures this corner's Gm and scales the drive; a fixed-voltage 1.25 FS run stays as its own bench
     - every chain bench prints gm_uav; clip bench, row clip_125fs (-+1 dB)
     - Gm 87.6 uA/V; clip -0.10 dB
     - 83.0 uA/V; -0.18 dB
     - 93.5 uA/V; -0.15 dB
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
     - ripple 11.42%; compression 0.15 dB
     - 11.09%; 0.14 dB
     - 11.75%; 0.18 dB
   * - C4
     - The driver copy in the core benches had drifted from kpm_gm's output stage (P diode cascode and its gate replica)
     - bench fidelity
     - drv in ``benches/drivers.inc`` rebuilt device for device from kpm_gm; the core benches run again
     - static, negative, stability, handover and bandwidth benches
     - stability 53.1 deg; static error 0.025 uA
     - 54.9 deg; 0.044 uA
     - 53.3 deg; 0.010 uA

Notes on the open rows
----------------------

R1 and R14, the hand-over lag. The lag is set by the charge that the new winner's input node needs to
climb from its clamp level to v_win, not by the max loop, so raising the v_a pole (M2 and Ma at four M1
units) made it worse. The three attempts and their figures are in the design notes. The ripple row, which
the lag feeds, is met at every corner. At a 0.63 uA tone the transistors lose about 0.1 pC a hand-over
more than the model, which is fitted to the DC sweeps, and this is why the 30 dB linearity stretch row is
missed (doc/records.md).

R2, R11 and R15, the winner node. v_win at +FS stays above 1.25 V at tt and ss_cold. The combiner's P
output is one long uncascoded device that fits the node, so driver_window and clip_125fs hold at every
corner; the winner_node row itself stays open with its best attempt.

R6 and R12, the offsets. The worst core-input offset of 10 samples stays above 0.11 uA. The part that
matters to the envelope, the linearity under mismatch, is met in every sample. Meeting 0.11 uA needs a
faster bus drive or more settling time, not area, because the bus poles are on the settling path (R16).
