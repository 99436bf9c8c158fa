Design review
=============

The design review of the plan ('Design review of the plan', findings 1 to 11
and its closing note on Table 4) worked the first DDA sizing through the
IHP SG13G2 models before any design work was done. We keep one row here for
each finding, with the failing case, the fix we adopted, and what covers the
finding in the repository today. Where nothing covers it yet, the row says
'not built yet' and names the part of the design that will hold it.

The loop figures of ``make check-sizing`` come from Middlebrook's double
injection between ``out`` and ``vnp``, on the unlaid netlist of the sizes. They
cover a row as a measured margin of that netlist, not as a signed-off figure,
unless a row names the schematic's benches, which signoff runs on the DDA
schematic (the layout is not drawn yet).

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
     - Loop model of ``sizing/dda_sizing.tcl``, whose UGF and phase margin
       ``make check-sizing`` compares with the transistor netlist at every
       corner (20% and 5 degrees). The Tian loop bench of the schematic
       meets the ugf row at every corner, at least 22.33 MHz (ss_hot,
       ``make signoff`` at 96b087d, ``doc/dda.md``); not yet after extraction.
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
     - The model's gm against a DC sweep of one transconductor at tt and
       ss_hot, within 15% (``make check-sizing``). The schematic's loop
       bench meets the ugf row at every corner (96b087d).
   * - 3
     - The first sizing has a systematic offset of 3.4 mV to 3.6 mV.
     - high
     - The mirror diode sits at 1.0 V to 1.3 V while the second-stage gate
       needs 0.67 V, so the mirror output sinks 0.2 uA less and the quad
       devices on that node source more. The 0.3 uA of imbalance over 88 uS
       is 3.4 mV of one sign, and offset_mean fails with no mismatch at all.
     - A cascoded or wide-swing mirror holds both mirror drains at the same
       voltage. The sizing script prints the mirror drain difference.
     - The sizing script does not print the mirror drain difference. It
       prints the systematic offset of its model at every corner
       (``vos_sys_mv`` in ``sizing/dda_figures.txt``), and
       ``make check-sizing`` holds the transistor Monte Carlo mean at tt to
       it within 0.5 mV. The offset_mean row is not built yet.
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
     - ``doc/sizing_study.md`` with its table of choices, each a recorded
       attempt. The supply current of the transistor run is printed by
       ``make check-sizing`` but not compared with anything. The
       supply_current, ugf and phase_margin rows are not built yet.
   * - 5
     - Halving the width of device a or b is not caught.
     - high
     - At 66 uA delta is zero, so a and b carry only 0.2 uA of 33 uA.
       Halving a moves the offset by 0.13 mV to 1.3 mV, which stays inside
       the 2 mV limit.
     - The fault patch halves a high-current input device instead (c with a
       PMOS quad, a with an NMOS quad), which gives about 230 mV of offset.
     - Fault halved_input_width (``tests/faults/halved_input_width.patch``),
       caught by signoff. With two PMOS shifters an input on the PMOS quad,
       a and b carry the larger current (43.3 uA against 6.2 uA at tt), so
       the patch halves a of transconductor 1, and the offset mean moves to
       213 mV.
   * - 6
     - The offset budget is 2.7 mV, not 1.5 mV.
     - high
     - The budget counted one transconductor, weighted c and d at 1.1
       instead of 1.37 and left out the follower sinks. A 200-sample run
       gives 1.56 mV for one transconductor and 1.51 mV for the mirror, and
       ``sqrt(2 x 1.56^2 + 1.51^2) = 2.68 mV``.
     - The design target is 1.6 mV, taken from a Monte Carlo of each term in
       the sizing flow with both transconductors counted.
     - 2000-sample Monte Carlo of the sizing model, which
       ``make check-sizing`` compares with a 200-sample transistor Monte
       Carlo at tt on the kit's mismatch models (20%), and 40 samples at the
       other corners. The chosen sizing misses the target (2.351 mV at tt,
       finding T2). On the schematic, signoff's 40 samples give 2.195 mV to
       2.267 mV over the corners (96b087d), and the offset_sigma row stays
       pending.
   * - 7
     - The planned pole positions leave 40 to 54 degrees.
     - high
     - At 28 MHz the follower pole at 3 UGF costs 18 degrees, the pole left
       after cancellation at 2.5 UGF costs 22 degrees and the doublet 10
       degrees. With C1 = 0.29 pF the model gives 42 to 51 degrees at
       ff_cold and ff_hot.
     - Every non-dominant pole is placed for ff_cold, with the follower at
       6 UGF or more. Rz is chosen by a sweep over all seven corners.
     - The Rz sweep over the seven corners in ``sizing/dda_sizing.tcl``, and
       the phase margin compared at every corner by ``make check-sizing``
       (one listed miss at ss_cold, in ``tests/misses.txt``). The
       schematic's loop bench meets the phase_margin row at every corner,
       at least 59.3 degrees (ff_hot, 96b087d); the fault
       halved_compensation takes it to 15.7 degrees.
   * - 8
     - A true sigma near 2 mV can pass by chance.
     - medium
     - Forty samples estimate sigma to about 11%. A true 2.0 mV reads over
       2 mV in about half the seeds and a true 1.84 mV in 20% of them.
     - We design for 1.6 mV or less, so the 40-sample estimate has room.
     - The sizing script designs for 1.6 mV (``sigma_goal``). The
       offset_sigma row and the new-seed score are not built yet.
   * - 9
     - A met row can be put back on the pending list.
     - medium
     - The lock accepts any project row that appears on the locked list, so
       a row that was dropped can come back and hide a miss.
     - The locked list is narrowed to the items still open each time it is
       renewed, so a dropped row is no longer on it.
     - signoff's lock check (``signoff lock``, and ``signoff run`` wherever
       the locked files lie beside the project).
   * - 10
     - Mirror lengths chosen for offset leave the model's range.
     - low
     - 1000 um2 at a Vov of 0.5 V needs L = 10.5 um and 2500 um2 needs
       16.6 um, while sg13_hv_nmos is modelled only up to 10 um.
     - The sizing script refuses any L over 10 um, and long devices are
       drawn as series stacks.
     - ``tests/test_dda_sizing.tcl``, in which a quad L of 10.005 um is
       refused by the sizing script, and ``tests/test_sizing_check.tcl``, in
       which the netlist writer refuses it. Series units pass signoff's LVS
       in the demo cell ``quad_nmos_ns2``.
   * - 11
     - The CI budget left out the installs.
     - low
     - Debian packages and the Python environment take minutes on a fresh
       machine.
     - 5 min is budgeted for the installs, which brings the plan to 53 min
       against the 60 min limit.
     - ``.ci/run`` prints its own running time on its last line.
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
     - Not built yet (filter design code, with its ripple search against
       Table 4 and ``make check-filter``).

Row 12 was found after the eleven findings, when the figures of the review
were compared with an independent synthesis of the modified elliptic ladder.

Found sound
-----------

The review found these parts of the plan sound. They are the reviewers'
findings, and we keep them as planned. None of them is a run of ours unless
the line says so.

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
- The dropped_omega fault, which the reviewers expect the 0 dB and R1 = R2
  asserts to catch. The ladder-to-numpy comparison alone would miss it,
  because both sides call the patched function. The filter code is not
  written yet, so nothing catches this fault today.

Second review
-------------

A second reading of the plan raised cases 1 to 4. Each was run on the
smallest circuit that can show it, because neither the DDA nor the filter
existed. Case 5 came later, from the start-up bench of the DDA schematic. The decks
of cases 1 to 4, the figures and the partial circuits behind them are in
``sizing/review/`` (``make review``, about six minutes). The rule that each
case gives is a row of the rules table below, where it stays after the part
is built.

.. list-table::
   :header-rows: 1
   :widths: 4 18 36 20 22

   * - Case
     - Finding
     - What the run showed
     - Rules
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
     - R1, R2
     - R1 by the sizes and the netlist writer. R2 not built yet.
   * - 2
     - The untuned filter cannot meet its rows at the wcs and bcs passive
       corners.
     - Holds, and by more than the case argued. The kit's RC product spans
       0.803 (ff_cold) to 1.234 (ss_hot). The Table 4 ladder loses 8.6 dB to
       10.7 dB at 630 kHz at the ss corners and keeps only 30 dB to 32 dB
       from 1.26 MHz at the ff corners. Moving the cutoff up only moves the
       miss to the ff corners (17 dB to 19 dB). The ladder holds both rows
       only within about 3% of its nominal RC.
     - R6, R7
     - Not built yet.
   * - 3
     - The filter is tested only by AC analysis, so an oscillating filter
       can pass.
     - Holds. With a two-pole DDA model (20 MHz, 55 degrees), the
       differentiators of Table 4 have 5 and 23 degrees in their own loops.
       One more pole at 60 MHz makes a 2 MHz differentiator oscillate while
       AC analysis still prints a finite response. Damping near 0.8 R brings
       the slower branch to 56 degrees but the faster one only to 39 degrees,
       and it costs the ladder 6.4 dB of attenuation.
     - R8, R9
     - Not built yet. The damping that the case asked for was dropped when
       the plan moved to integrator-only mapping (L5 below).
   * - 4
     - The crossings run only the shortest bench, so the phase margin at
       slow MOS with fast passives is never measured.
     - Cannot be shown before the DDA exists. A first-order estimate gives
       47 to 53 degrees from 58 degrees at ss_hot, but the locked ff corners
       already carry the bcs passives, so the loss beyond them comes only
       from what a constant-gm bias does not track.
     - R10
     - Not built yet.
   * - 5
     - The follower with PMOS shifters also latches.
     - Holds with the input at vcm - 0.45 V: a2 in triode under quad drains
       on the ibias line.
     - R2
     - Quad cascode gates on nc1. The start-up bench covers the swing.

Review of the leapfrog mapping
------------------------------

When the plan moved the filter to integrator-only mapping, that part was
reviewed again ('Review of the leapfrog mapping', findings L1 to L5) with
numpy models of both mappings and an ngspice macromodel of the DDA. Nothing of
the filter is built, so no row is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 40 10 20

   * - No.
     - Finding
     - Fix in the plan
     - Rules
     - Covered by
   * - L1
     - Integrator excess phase breaks the 1 dB ripple (1.61 dB with a
       20 MHz, 55 degree DDA).
     - An rppd lead resistor in series with each integrating capacitor
       (about 6.4 ns), and a DDA whose UGF stays within about 20 MHz to
       30 MHz over the corners.
     - R11
     - Not built yet. The chosen sizing's model spans 23.8 MHz to 45.7 MHz
       (``sizing/dda_figures.txt``), wider than that window.
   * - L2
     - DDA outputs set the signal level, because every output drives a DDA
       input.
     - Bench amplitudes of 0.2 V peak for sines and 0.3 V for steps.
     - R12
     - Not built yet.
   * - L3
     - A DDA can start the wrong way at power-up with NMOS shifters on a
       PMOS quad.
     - Shifters of the quad's own polarity, and a power-up transient of the
       filter at every corner and on Monte Carlo samples.
     - R1, R9
     - R1 by the sizes and the netlist writer. R9 not built yet.
   * - L4
     - The trim window is narrow and must include the coupling capacitors.
     - Trim every capacitor in steps of 2% or less with switches on the vss
       side, keep the smallest coupling capacitor at 0.2 pF or more, and set
       each corner's code from its RC product.
     - R6, R7
     - Not built yet.
   * - L5
     - Damped differentiators cannot keep the ladder's response.
     - Integrator-only mapping, with the reference's mapping simulated once
       beside it as the comparison.
     - R8
     - Not built yet.

Review of the linear transconductor
-----------------------------------

The first sizing study met its figures with quad devices c and d nearly off,
so its transconductor was a plain differential pair. The plan now requires
all four devices to conduct, and one reviewer priced that with one
transconductor on the kit's models ('Review of the linear transconductor',
findings T1 to T3). The sizing in ``sizing/dda_sizes.tcl`` now keeps all four
devices conducting with two PMOS shifters an input (``doc/sizing_study.md``).
Each finding below names the run that answers it, or that shows it out of
reach.

.. list-table::
   :header-rows: 1
   :widths: 5 25 40 10 20

   * - No.
     - Finding
     - Fix in the plan
     - Rules
     - Covered by
   * - T1
     - Both followers sit in the signal path, so gm lags 20 degrees and falls
       to 0.72 of DC at 42 MHz at ff_cold.
     - Study real followers in the loop, with about 1 pF from each input to
       its follower's output.
     - R3, R4
     - Answered. Follower a is bypassed by 1.31 pF and follower c is not, so
       c's share falls away above follower c's pole and gm holds up at the
       crossover. ``make check-sizing`` (commit 91a4aa1, double injection at
       seven corners, real followers in the loop) gives at least 22.32 MHz
       and 59.3 degrees. Both followers bypassed gives 14.03 MHz at ss_hot
       (``make attempt-two_shifters_both_bypassed``, same commit).
   * - T2
     - Offset does not close at 1.6 mV with all four devices conducting (1.9
       mV to 2.2 mV).
     - Carry the conduction weights into the offset model and size the quad,
       followers and sources for offset first, or record the row as out of
       reach.
     - R3
     - Out of reach. The model carries each quad device's own gm and the
       followers' share of Vb. ``make check-sizing`` (91a4aa1) gives 2.351 mV
       at tt (200 samples) and 2.503 mV at ss_hot, the greatest of the
       corners, and ``make offset-shares`` (12d91f7) splits it into 1.369 mV
       from the quads and 1.260 mV from the mirror. The recorded attempts
       ``offset_first`` (1.933 mV, c at 8.66%), ``large_followers`` (2.223 mV
       at 17.29 MHz) and ``first_choice`` (2.548 mV) did not meet 2 mV with
       the other rows. The offset rows stay in ``signoff/pending``.
   * - T3
     - Headroom fails at 3.0 V, where the tail falls from 104 uA to 58 uA at
       ss_cold.
     - vcm near 0.7 V, first-stage drains at or below 1.2 V at ff_hot, and an
       input range of vcm +- 0.45 V.
     - R5
     - Answered at 3.3 V, out of reach at 3.0 V. vcm is 0.9 V.
       ``make check-conduction`` (91a4aa1) gives an input range of 0.105 V to
       1.395 V at ss_cold and 0.235 V to 1.850 V at ff_hot, and c keeps
       10.72% at ss_cold and 3.0 V, but the range at ss_cold and 3.0 V ends
       at 1.105 V, a listed miss. The loop at 3.0 V gives 24.13 MHz and 67.4
       degrees at ss_cold (``make check-sizing``, 91a4aa1).

Rules
-----

These rules come out of the reviews above and bind the parts named in them.
They stay here when a part is built and its pending row is dropped, so a
later change can be checked against them.

.. list-table::
   :header-rows: 1
   :widths: 5 45 15 35

   * - Rule
     - What must hold
     - From
     - Covered by
   * - R1
     - The level shifters of a quad have the quad's own polarity.
     - Case 1, L3
     - The chosen sizes (PMOS shifters on a PMOS quad, ``topology`` in
       ``sizing/dda_sizes.tcl``). ``sizing/check/netlist.tcl`` refuses any
       other topology, and ``tests/test_dda_schematic.py`` holds the
       schematic to that netlist.
   * - R2
     - A start-up bench of our own (slow and fast supply ramps, a late
       reference, and release of the output from either rail in the
       unity-gain connection, with the input across the swing) settles at
       every corner.
     - Case 1
     - The ``startup`` bench and row (ours, at most 1 mV 10 us after each
       event, with the input at vcm and at vcm +- 0.45 V), met on the
       schematic at every corner, at most 0.114 mV (ff_cold, ``make signoff``
       at 96b087d), which is the follower's error at rest against its input.
       Below the swing the latch remains. Not yet after extraction.
   * - R3
     - Every quad device keeps at least 10% of its balance current over
       +-0.2 V of differential input at every corner, so gm = beta * Vb
       holds.
     - T1, T2
     - ``sizing/check/conduction.sh`` (``make check-conduction``, run by
       ``make test``) fails when a quad device falls under 10% anywhere over
       +-0.2 V at any corner. The chosen sizing keeps at least 13.47%
       (ff_cold, commit 91a4aa1). The plain-pair sizing of commit 20d4cd8
       fails it at tt and the cold corners, but keeps about 14% at the hot
       corners, where its c and d sit in weak inversion, so the rule alone
       does not catch a device that is nearly off when hot (a listed miss of
       ``tests/test_conduction.py``).
       signoff's ``conduction`` row holds the same rule on the schematic's
       own bench, with both transconductors in the follower, at least
       13.47% (ff_cold, 96b087d); not yet after extraction.
   * - R4
     - A loop gain is measured by a Tian probe or double injection, never by
       one series injection alone.
     - Transconductor review
     - ``sizing/check/loop.cir`` measures the loop gain by Middlebrook's
       double injection, checked against two loops of known answer in
       ``tests/test_sizing_benches.tcl``. The series injection is printed
       beside it and judged nowhere. The DDA's loop bench (``bench/loop.sch``)
       uses a Tian probe; ``tests/test_dda_compare.py`` holds it to the
       double injection at ss_cold, and ``tests/test_dda_measures.py`` to
       loops of known answer, one with reverse transmission.
   * - R5
     - The input common-mode range (gm within 10%) covers vcm +- 0.45 V at
       ss_cold and ff_hot, and holds at 3.0 V.
     - T3, Headroom
     - ``make check-conduction`` fails on a range that misses vcm +- 0.45 V
       at ss_cold or ff_hot, at 3.3 V and at 3.0 V. Met at 3.3 V by the
       chosen sizing; at 3.0 V and ss_cold the range ends at 1.105 V, a
       listed miss (commit 91a4aa1).
   * - R6
     - Every capacitor of leapfrog5, the coupling capacitors included, is
       trimmable in steps of 2% or less over the RC span of 0.803 to 1.234,
       with the switches on the vss side. Each corner's code comes from its
       RC product, never from a search of the filter response.
     - Case 2, L4
     - Not built yet.
   * - R7
     - The impedance level keeps the smallest coupling capacitor at 0.2 pF
       or more.
     - L4
     - Not built yet.
   * - R8
     - leapfrog5 uses integrator-only mapping. The reference's
       differentiator mapping is simulated once beside it as the comparison
       and is not signed off.
     - Case 3, L5
     - Not built yet.
   * - R9
     - The loop margin of each DDA is checked in its filter connection, and
       the filter has a transient from power-up and after a step that
       settles at every corner and on Monte Carlo samples.
     - Case 3, L3
     - Not built yet.
   * - R10
     - ``make crossings`` runs the loop bench as well as the DC benches, for
       both opposite passive pairings, hot and cold, and at 3.0 V.
     - Case 4
     - Not built yet.
   * - R11
     - Each integrating capacitor has a fixed rppd lead resistor (about
       6.4 ns), and the DDA's UGF stays within about 20 MHz to 30 MHz over
       the corners.
     - L1
     - Not built yet.
   * - R12
     - Filter sine benches use 0.2 V peak and step benches 0.3 V.
     - L2
     - Not built yet.
