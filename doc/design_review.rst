Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and
twice more as the first cut's runs and the amendment came in. Each finding below changed the plan. Cases
C1 to C3 were found later in our own runs and are kept here in the same form. Every finding has a bench
that shows it, and most have a row of the project's own in ``signoff/kokphasemax.toml``, so that
``signoff run`` judges them at every corner.

Unless a row says otherwise, figures come from the CI run of ``signoff run signoff/kokphasemax.toml`` on
commit {COMMIT}: tt is 1.8 V and 27 C, ss_cold is ss at 1.62 V and -40 C with high resistors and
capacitors, ff_hot is ff at 1.98 V and 85 C with low ones, and mismatch is 10 fixed-seed samples at tt.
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
{ROWS}

Notes on the open rows
----------------------

R1 and R14, the hand-over lag. The lag is set by the charge that the new winner's input node needs to
climb from its clamp level to v_win, not by the max loop, so raising the v_a pole (M2 and Ma at four M1
units) made it worse. The three attempts and their figures are in the design notes. The ripple row, which
the lag feeds, is met at every corner.

R2, R11 and R15, the winner node. v_win at +FS stays above 1.25 V at tt and ss_cold. The combiner's P
output is one long uncascoded device that fits the node, so driver_window and clip_125fs hold at every
corner; the winner_node row itself stays open with its best attempt.

R6 and R12, the offsets. The worst core-input offset of 10 samples stays above 0.11 uA. The part that
matters to the envelope, the linearity under mismatch, is met in every sample. Meeting 0.11 uA needs a
faster bus drive or more settling time, not area, because the bus poles are on the settling path (R16).
