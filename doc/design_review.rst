.. ============================================================================
.. design_review.rst        Review findings and the runs that cover them
.. ============================================================================

======================
1. TONAL design review
======================

The plan was reviewed before circuit work, and a second review of the plan
followed. Both worked concrete cases by hand and with small-signal models. No
finding was simulated before the fix was chosen, so each one is covered by a
run of the sign-off configuration (``signoff/tonal.toml``) or by a test.

1.1 Findings
============

The table gives each finding with its failing case, its severity, the fix and
the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - High range at 5 uA, ss_cold. A 580 k rhigh nulling resistor grows to
       about 770 k, its zero falls below the crossover and the loop gain
       flattens at 1.2 to 2.2, leaving 26 to 47 degrees.
     - Serious
     - Rz is 178 k (two 89 k rhigh segments), so beta * gm1,high * Rz is 0.28
       at tt (``openloop`` crossover on the schematic). A hand estimate with
       the wcs resistor, 0 C and a tail 1.3 times high gives 0.53.
     - ``phase_margin`` at 5 uA on every corner, with the crossover printed
       as ``loop.fc_khz``.
   * - R2
     - The loop table assumed a pass device in weak inversion and left out
       C1 * C_L / Cc, so the planned tails gave a crossover of 0.83 to 1.31
       times the output pole.
     - Serious
     - The tails are set from the simulated gm2 (1.84 uS at 60 nA and
       15.7 uS at 520 nA, from device probes in the first ``openloop`` bench
       on the schematic at tt). The pass device (40u / 1u) stays in weak
       inversion at 520 nA. Tails of 12 nA and 100 nA gave a crossover of
       0.54 and 0.51 times the output pole in that bench.
     - ``openloop`` prints the crossover, the output pole estimated from
       ``v(vout)/v(gate)`` and their ratio at both minimum loads, held
       by the own rows ``loop_ratio`` and ``loop_ratio_hi`` (at most 0.87),
       and ``phase_margin``.
   * - R3
     - At power-up nothing drives the pass gate, Cc holds it near vout and
       the output charges to 0.86 to 1.1 V.
     - Serious
     - The pull-up MPU holds the gate at vdd until a replica of a tail unit
       lifts the release node. A 0.5 pF capacitor on release delays this by
       about 100 us, so a reference that starts during the supply ramp
       cannot release the gate early.
     - ``startup`` at every corner, with ``startup.vout_peak`` held by the
       own row ``startup_peak`` (at most 0.66 V).
   * - R4
     - With the reference stuck at zero, vout sits at 0.95 V and a settling
       measurement against its own final value passes, as does a quiescent
       current of divider plus leakage.
     - Serious
     - ``startup`` runs 2.2 ms. The time to regulation is the last time vout
       is outside 0.570 to 0.630 V or more than 5 mV from its final mean,
       and it fails when vout ends outside the band or still moves. Every
       bench checks vout and the tail indicator at its operating points.
     - The dead-reference cases of ``tests/test_measure.py`` and the planted
       fault ``bias_no_startup``.
   * - R5
     - With ``range_hi`` cut from the tail, every locked row passes.
     - Serious
     - ``iq`` prints the step from low to high range.
     - Own row ``iq_step`` (at least 50 nA) and the planted fault
       ``range_switch_inverted`` (the range switch driven by the wrong phase,
       in the schematic and the layout alike).
   * - R6
     - A range change at 100 nA runs the high range below its design load,
       with 22 to 33 degrees, which must not be judged as a locked load.
     - Moderate
     - ``loop`` prints it as ``pm_edge_deg``, reported only.
     - Stretch row ``pm_edge``, and ``range_dev`` on every corner.
   * - S1
     - ss_cold, low range, tail 12 nA. The gate starts at vdd and Cc must
       move by about 0.95 V at I_tail / Cc, which takes 790 us and more than
       1 ms in total. The plan's fallback boost had no detector and ended at
       an absolute 0.57 V.
     - Serious
     - A start-up boost is built. A 1:1 replica of the amplifier's mirror
       diode current (``bal``) is compared with a sink of two stacked tail
       units (about 2 nA). While the mirror carries less, the amplifier is
       slewing and the high-range units are switched in. The boost ends when
       the amplifier stops slewing, not at a fixed output level.
     - ``startup`` at every corner, and the own row ``iq_lo_all`` (at most
       150 nA at every corner), which fails if the boost never ends.
   * - S2
     - No load capacitance was specified. 50 pF in the user's domain puts
       the low-range crossover at 1.3 times the output pole and the margin
       near 40 degrees.
     - Serious
     - The largest external capacitance on ``vout`` is stated as 20 pF, and
       the low-range tail was lowered to 12 nA for it.
     - ``loop``, ``load_lo``, ``load_hi``, ``range`` and ``startup`` run with
       none and with 20 pF, and print the worse figure. A copy of the loop
       bench with 50 pF, run once on the schematic, gave 48.6 degrees at tt
       and 42.4 degrees at ff_hot, so the case held.
   * - R7
     - tt, low range, 40 nA: supply ramps of 0.3, 0.5 and 1 ms peak at
       0.73, 0.80 and 0.69 V, because the timed hold lets go mid-ramp and
       the amplifier raises the gate at only I_tail / Cc.
     - Serious
     - The hold is tied to the supply level: a comparator holds the
       release node down while vdd / 2, from four equal PMOS diodes, is
       below ``vref``, and the release timer is about 200 us.
     - ``startup`` with ramps of 10 us to 5 ms in both ranges at every
       corner, own rows ``startup_peak`` (at most 0.66 V) and
       ``startup_supply`` (in the window within 1 ms of vdd reaching
       1.08 V).
   * - R8
     - A dip to 0.5 V for 100 us returns with the output at 0.87 to 0.92 V,
       because the hold is re-armed only by a full collapse.
     - Serious
     - The supply-level comparator of R7 discharges the release node in
       any dip below about 0.95 V, so the pull-up holds the gate at vdd as
       the supply returns.
     - ``brownout``: dips to 0.5 V and 0 V in both ranges at every corner,
       own rows ``brownout_peak`` (at most 0.66 V) and ``brownout_return``
       (regulation within 1 ms of vdd returning to 1.08 V).
   * - R9
     - High range at 40 nA: 10.7 degrees at ff_hot; at 100 nA, 21.6 degrees.
     - Serious
     - The 22 high-range units pass through a limiter that follows a 1/100
       replica of the pass current less a 2 nA bleed, so below about 200 nA
       of pass current the high range has the low range's tail.
     - ``loop`` prints ``pm_hi40_deg`` and ``pm_edge_deg``, held by the own
       rows ``pm_hi40`` and ``pm_edge`` (at least 30 degrees) at every
       corner; ``loop_ratio_hi`` at 500 nA.
   * - R10
     - ff with wcs passives (1.32 V, 70 C) holds the least margin, 46.8
       degrees with 20 pF outside.
     - Moderate
     - That crossing is the fourth corner ``ff_wcs`` of
       ``signoff/tonal.toml``.
     - Every row of ``signoff run signoff/tonal.toml`` at ``ff_wcs``.
   * - R11
     - The open-loop bench instantiates ``tonal_miller`` and reads device
       operating points, which the extracted core does not hold.
     - Serious
     - ``openloop`` breaks the loop at ``fb`` and reads only ports and the
       labelled ``gate`` net.
     - ``loop_ratio`` and ``loop_ratio_hi`` on the extracted core in
       ``signoff run signoff/tonal.toml``.
   * - R12
     - The model cannot take its parameters from the extracted core, and
       its agreement row cannot tell a wrong model.
     - Serious
     - The model's command bench opens the loop at fb for AC only (a 1e9 s
       low-pass and a unity source adding the injection) and reads A, the
       output stage and the supply coupling as ratios on ports and the
       labelled gate net, one method for schematic and extracted core. Each
       mismatch sample's output is predicted from its own offset and divider
       ratio. Own rows hold the line figure to the transistors' sign and a
       factor of 2, and the predicted output to 0.570-0.630 V as 3 sigma of
       30 samples. The planted fault doubles the divider's top unit.
     - ``model_line``, ``model_line_ratio``, ``model_vout_min`` and
       ``model_vout_max``, and the fault ``divider_top_doubled``, in
       ``signoff run signoff/tonal.toml``; ``tests/test_model.py``.
   * - R13
     - The core schematic holds ideal wire loads that LVS refuses, and the
       output capacitor's 8,317 um2 units break MIM.g.
     - Serious
     - The core schematic has no wire loads, Cc is two 3,329 um2 devices,
       and ``tonal_cout`` is six 74.5 um squares (5,550 um2 each).
     - ``signoff run signoff/tonal_core.toml`` (drc, lvs) and the regulator
       runs with the extracted core.
   * - R14
     - Low range with no load outside: 26 degrees at ss and 70 C with
       20 pF.
     - Moderate
     - The pin table states the minimum load of each range.
     - ``loop`` prints ``pm_noload_deg``, reported by the stretch row
       ``pm_noload``.
   * - R15
     - Range changes with 100 ns select edges stop the simulator, because
       the open switch leaves the units' node at 0 V.
     - Moderate
     - The range and boost switches sit at the units' sources, whose drains
       stay on the tail node.
     - ``range`` with 100 ns select edges at every corner; it also runs
       without the tightened tolerances (design note 2.8).
   * - R16
     - The kit's deck flags LU.b only for an N+ area with no part within
       20 um of a tie, and M1.e and Mx.e only for a wide line beside a
       narrow one.
     - Serious
     - The layout meets both rules by construction, and
       ``layout/check_rules.py`` measures them in full.
     - ``make layout`` runs the rule script on the drawn core;
       ``tests/test_check_rules.py`` holds the cases the deck passes.
