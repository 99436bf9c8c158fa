Design review
=============

The design review of the plan ('Design review of the plan', findings 1 to 11
and its closing note on Table 4) worked the first DDA sizing through the
IHP SG13G2 models before any design work was done. We keep one row here for
each finding, with the failing case, the fix we adopted or the reason for
none, and the test or run that holds it, naming the part of the work in which
that test lands.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 28 24 21

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix (or reason for none)
     - Covered by
   * - 1
     - The load-mirror doublet halves gm at the crossover.
     - high
     - A 1000 um2 NMOS mirror at 82 uA to 102 uA has a gm of 324 uS to
       425 uS and 3 pF of gate on each side, which puts its pole at 5 MHz to
       11 MHz. The loop model then gives 14.7 MHz to 17.9 MHz at tt and
       8.5 MHz to 12 MHz at the hot corners, against 20 MHz.
     - The sizing study models the doublet and places it either above 3 UGF
       with a small mirror or below UGF/5 with the mirror sized for gm/2. It
       also compares a PMOS mirror with an NMOS quad.
     - Loop model of ``sizing/dda_sizing.tcl`` (DDA sizing study). Loop
       bench and ugf row at seven corners (DDA schematic and benches).
   * - 2
     - gm falls 34% to 41% at 125 C, not 20%.
     - high
     - The followers run near threshold, so Vb falls from 0.826 V to
       0.762 V while K' of sg13_hv_pmos falls 28%. A quad sized for 88 uS at
       tt gives 52 uS at tt_hot, and the UGF is 15.5 MHz to 18 MHz at the
       hot corners before the doublet is counted.
     - Sizes are set at the worst corner from simulated device tables. A
       constant-gm bias on rppd is tried, which brings the spread to about
       1.5 times.
     - gm table of the sizing script against a DC sweep of one
       transconductor at tt and ss_hot, within 15% (DDA sizing study). Loop
       bench and ugf row (DDA schematic and benches).
   * - 3
     - The first sizing has a systematic offset of 3.4 mV to 3.6 mV.
     - high
     - The mirror diode sits at 1.0 V to 1.3 V while the second-stage gate
       needs 0.67 V, so the mirror output sinks 0.2 uA less and the quad
       devices on that node source more. The 0.3 uA of imbalance over 88 uS
       is 3.4 mV of one sign, and offset_mean fails with no mismatch at all.
     - A cascoded or wide-swing mirror holds both mirror drains at the same
       voltage. The sizing script prints the mirror drain difference.
     - Drain difference printed by the sizing script (DDA sizing study).
       offset_mean row over 40 samples (DDA schematic and benches).
   * - 4
     - The supply budget does not close.
     - high
     - ``I = beta[(Vb + delta)^2 + delta^2]`` gives a tail of 0.93 V times gm
       rather than 0.75 V, and real devices need 1.15 V. At 88 uS that is
       about 102 uA a transconductor and 414 uA in all at tt. No point of Cc,
       second-stage current and Rz under 400 uA reached 20 MHz at ss_hot with
       55 degrees at ss_hot and ff_cold.
     - The sizing study tries constant-gm bias, indirect compensation and
       the mirror choices. Every rejected choice is written up with its
       figures as a recorded attempt.
     - Sizing study report (DDA sizing study). supply_current, ugf and
       phase_margin rows at seven corners on extracted netlists (DDA
       schematic and benches, DDA layout).
   * - 5
     - Halving the width of device a or b is not caught.
     - high
     - At 66 uA delta is zero, so a and b carry only 0.2 uA of 33 uA.
       Halving a moves the offset by 0.13 mV to 1.3 mV, which stays inside
       the 2 mV limit.
     - The fault patch halves a high-current input device instead (c with a
       PMOS quad, a with an NMOS quad), which gives about 230 mV of offset.
     - Fault halved_input_width, which must fail spec:offset_mean (DDA
       schematic and benches).
   * - 6
     - The offset budget is 2.7 mV, not 1.5 mV.
     - high
     - The budget counted one transconductor, weighted c and d at 1.1
       instead of 1.37 and left out the follower sinks. A 200-sample run
       gives 1.56 mV for one transconductor and 1.51 mV for the mirror, and
       ``sqrt(2 x 1.56^2 + 1.51^2) = 2.68 mV``.
     - The design target is 1.6 mV, taken from a Monte Carlo of each term in
       the sizing flow with both transconductors counted.
     - 200-sample Monte Carlo of the sizing script (DDA sizing study).
       offset_sigma row over 40 samples (DDA schematic and benches).
   * - 7
     - The planned pole positions leave 40 to 54 degrees.
     - high
     - At 28 MHz the follower pole at 3 UGF costs 18 degrees, the pole left
       after cancellation at 2.5 UGF costs 22 degrees and the doublet 10
       degrees. With C1 = 0.29 pF the model gives 42 to 51 degrees at
       ff_cold and ff_hot.
     - Every non-dominant pole is placed for ff_cold, with the follower at
       6 UGF or more. Rz is chosen by a sweep over all seven corners.
     - Loop bench and phase_margin row at seven corners (DDA schematic and
       benches).
   * - 8
     - A true sigma near 2 mV can pass by chance.
     - medium
     - Forty samples estimate sigma to about 11%. A true 2.0 mV reads over
       2 mV in about half the seeds and a true 1.84 mV in 20% of them.
     - We design for 1.6 mV or less, so the 40-sample estimate has room.
     - offset_sigma row (DDA schematic and benches), plus a run on a new
       seed that is reported as a score and not as a gate.
   * - 9
     - A met row can be put back on the pending list.
     - medium
     - The lock accepts any project row that appears on the locked list, so
       a row that was dropped can come back and hide a miss.
     - The locked list is narrowed to the items still open each time it is
       renewed, so a dropped row is no longer on it.
     - The lock check of signoff, at this landing and at every landing
       after it.
   * - 10
     - Mirror lengths chosen for offset leave the model's range.
     - low
     - 1000 um2 at a Vov of 0.5 V needs L = 10.5 um and 2500 um2 needs
       16.6 um, while sg13_hv_nmos is modelled only up to 10 um.
     - The sizing script refuses any L over 10 um, and long devices are
       drawn as series stacks.
     - Test of the sizing script in which an L of 10.005 um is refused (DDA
       sizing study). LVS of the stacked devices (DDA layout).
   * - 11
     - The CI budget left out the installs.
     - low
     - Debian packages and the Python environment take minutes on a fresh
       machine.
     - 5 min is budgeted for the installs, which brings the plan to 53 min
       against the 60 min limit.
     - Time of the whole ``.ci/run``, measured in the closing note of the
       first landing.
   * - 12
     - The ladder of Table 4 does not come from 1.0 dB of ripple.
     - not graded
     - At 1.0 dB ripple, n = 5 and a stopband edge at twice the cutoff, the
       ladder has the zeros of 'Design of Analog Filter for Cellular Phone
       Using CMOS DDA', Table 4, and equal terminations. Its end capacitors
       are about 25% larger (106 pF and 96 pF against 82.4 pF and 72.1 pF at
       630 kHz and 3 kohm), so a check held to Table 4 at 1.0 dB would fail a
       correct synthesis.
     - The code searches for the ripple that reproduces Table 4 and reports
       it with the largest element error. The leapfrog filter realises that
       ladder.
     - Ripple search against Table 4 and ``make check-filter`` (filter
       design code).

Row 12 was found after the eleven findings, when the figures of the review
were compared with an independent synthesis of the modified elliptic ladder.

Found sound
-----------

The review found these parts of the plan sound, and we keep them as planned:

- The relation ``gm = beta * Vb`` for the stated wiring of the cross-coupled
  pairs.
- The saturation margin of c and d at vcm = 1.65 V at tt, ss_cold and
  ff_hot.
- A DC gain near 69 dB, from the output conductances of the kit.
- Both CMRR set-ups and the Tian probe, which all close negative feedback.
- The order formula, which gives 4.43 and so n = 5. The zeros of Table 4
  (2.15 and 4.9 times the cutoff) fit it.
- Bias start-up when every current is mirrored from ``ibias``.
- A slew rate near 13 V/us.
- The halved_compensation fault, which brings the phase margin down to 28 to
  44 degrees.
- The swapped_fingers fault.
- The dropped_omega fault. It is caught by the 0 dB and R1 = R2 asserts. The
  ladder-to-numpy comparison alone would miss it, because both sides call the
  patched function.

Second review
-------------

A second reading of the plan raised four cases. Each was run on the
smallest circuit that can show it, because neither the DDA nor the filter
is built yet. The decks, the figures and the partial circuits behind them
are in ``sizing/review/`` (``make review``, about six minutes). Every case
below belongs to a part that is not built, so its rule is carried by that
part's row in ``signoff/pending`` until the part lands with it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 28 22

   * - Case
     - Finding
     - What the run showed
     - Rule for the part
     - Covered by
   * - 1
     - With a PMOS quad and NMOS level shifters, the unity-gain follower
       can latch with its output near ground.
     - Holds. With vnn = 1.65 V at tt, T2 of the first sizing gives
       +0.5 uA at vnp = 0, because the shifter on c is cut off. A rough
       follower released from ground stays at 0.12 V to 0.29 V at all seven
       corners for vpp = 1.15 V, and at four or five corners for 1.25 V and
       1.35 V. PMOS shifters settle in all 12 benches at every corner, but
       leave the tail 0.21 V at vcm = 1.65 V, so vcm moves near 1.1 V.
     - Level shifters of the quad's own polarity. A start-up bench of our
       own (supply ramp, release from either rail) that must settle at every
       corner, binding once the DDA exists.
     - Start-up bench and its row (DDA schematic and benches). Pending row
       ``dda:spec:offset_mean*`` until then.
   * - 2
     - The untuned filter cannot meet its rows at the wcs and bcs passive
       corners.
     - Holds, and by more than the case argued. The kit's RC product spans
       0.803 (ff_cold) to 1.234 (ss_hot). The Table 4 ladder loses 8.6 dB to
       10.7 dB at 630 kHz at the ss corners and keeps only 30 dB to 32 dB
       from 1.26 MHz at the ff corners. Moving the cutoff up only moves the
       miss to the ff corners (17 dB to 19 dB). The ladder holds both rows
       only within about 3% of its nominal RC.
     - Trimmable R or C units and a code set at each corner go into
       leapfrog5 in this release, and the filter rows run with that code.
     - Filter rows with the trim code (leapfrog filter). Pending rows
       ``stretch:filter_ripple`` and ``stretch:filter_attenuation`` until
       then.
   * - 3
     - The filter is tested only by AC analysis, so an oscillating filter
       can pass.
     - Holds. With a two-pole DDA model (20 MHz, 55 degrees), the
       differentiators of Table 4 have 5 and 23 degrees in their own loops.
       One more pole at 60 MHz makes a 2 MHz differentiator oscillate while
       AC analysis still prints a finite response. Damping near 0.8 R brings
       the slower branch to 56 degrees but the faster one only to 39 degrees,
       and it costs the ladder 6.4 dB of attenuation.
     - Damping designed into the synthesis (or a faster DDA), the loop
       margin of each DDA checked in its filter connection, and a filter
       transient from power-up and after a step that must settle at every
       corner.
     - Filter transient and margin benches (leapfrog filter). Pending row
       ``filter:leapfrog_dda`` until then.
   * - 4
     - The crossings run only the shortest bench, so the phase margin at
       slow MOS with fast passives is never measured.
     - Cannot be shown before the DDA exists. A first-order estimate gives
       47 to 53 degrees from 58 degrees at ss_hot, but the locked ff corners
       already carry the bcs passives, so the loss beyond them comes only
       from what a constant-gm bias does not track.
     - ``make crossings`` runs the loop bench as well as the DC benches,
       for both opposite passive pairings, hot and cold, and at 3.0 V, on
       the specification's limits.
     - ``make crossings`` (crossings and datasheet). Pending row
       ``corners:crossings`` until then.
