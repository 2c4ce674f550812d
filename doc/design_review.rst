.. ============================================================================
.. design_review.rst        Review findings and the runs that cover them
.. ============================================================================

======================
1. TONAL design review
======================

The plan was reviewed before circuit work, a second review of the plan
followed, and a third review measured the drawn core and read the plan of the
burst range and the supply flag. A fourth review measured the burst range as
landed, and a fifth read the plan for the high-range tail and the fast gate
paths. Both worked concrete cases by hand and with small-signal models. No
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
     - Own rows ``iq_step`` (at least 50 nA at 500 nA, on
       ``signoff/pending`` since the follower of R18) and ``iq_step_full``
       (at least 60 nA at 50 uA), and ``iq_step_burst`` for the burst
       switch. The planted faults ``range_switch_inverted`` and
       ``burst_switch_inverted`` (each switch driven by the wrong phase, in
       the schematic and the layout alike) now pull the parked tail to vss,
       so they are aimed at the core's own ``core_vout`` (design note 9.6).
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
   * - R17
     - A supply step between 1.08 and 1.32 V with 10 us edges carries the
       output to about 0.79 V on the rise and below 0.4 V after the fall,
       because above the crossover Cc holds the gate to ``vout``.
     - Serious
     - Open. Switched paths that sense ``vdd`` and drive the gate were built
       and drawn and held 0.543 to 0.682 V on the schematic, but the drawn
       core's DC operating point and the model's open-loop point failed with
       them, so they were withdrawn (design notes 6.1 to 6.4). The hold
       pull-up MPU is 1u/1u, so it no longer pushes the gate while the
       release node lags a rising supply.
     - ``line_step`` with own rows ``line_step_min``, ``line_step_max`` and
       ``line_step_settle``, listed on ``signoff/pending``.
   * - R18
     - The pass-current follower's local loop outgrows the main loop in the
       high range at 200 to 300 nA, so the loop gain at 1 mHz has the wrong
       sign.
     - Serious
     - The follower grows as the square root of the pass current through a
       translinear loop, so its local loop gain stays near one half (design
       note 7.2). The high range then carries 25 nA of tail at 500 nA, and
       ``iq_step`` misses its 50 nA.
     - ``loop`` from 1 mHz, whose margin measurement refuses a loop gain of
       the wrong sign, with own rows ``pm_follow`` (200 and 300 nA) and the
       burst range's light loads; ``iq_step`` on ``signoff/pending``.
   * - R19
     - A range pin driven high from the 0.6 V domain draws microamperes
       through the core's input inverter.
     - Serious
     - Each select enters through a starved stage, a stacked short NMOS
       against a 1 nA PMOS source from the release mirror, then an inverter
       on ``vdd``. The pin tables allow a high of ``vout`` or ``vdd``.
     - Every bench drives the selects from an sg13g2_inv_1 on ``vout``;
       ``iq`` and ``range`` also run with the drivers on ``vdd``.
   * - R20
     - The supply flag has no current budget beside a low range near its
       limit.
     - Serious
     - Open: the flag is not built.
     - ``brownout_flag`` on ``signoff/pending``.
   * - R21
     - A copy of the hold's comparator cannot fit the flag's thresholds.
     - Serious
     - Open: the flag is not built.
     - ``brownout_flag`` on ``signoff/pending``.
   * - R22
     - An internal sink for the burst range costs its own budget and droops
       when it switches.
     - Serious
     - Struck. The burst tail follows the pass current up to a ceiling of
       about 1 uA (MBC), and no sink is built.
     - ``burst`` (entering burst at the sleep load) and ``iq_burst_sleep``.
   * - R23
     - CI time has no room for the burst and flag rows, because the divider
       fault reruns a 30-sample row at four corners.
     - Serious
     - The divider fault is aimed at the model's nominal-sample row
       ``model_vout_nom_max``, ``accuracy`` is one transient, and the
       transient operating point runs 2 ms (design note 8).
     - The CI time that the README records.
   * - R24
     - The burst tail cannot be sized from the crossover over output pole
       alone, because the loop gain flattens above the Rz zero.
     - Minor
     - The burst tail was sized with ``loop`` at the burst loads, which
       includes the gate and mirror poles.
     - ``loop`` with own rows ``pm_burst`` (5 and 50 uA) and
       ``pm_burst_light`` (40 nA, 300 nA, 1 uA).
   * - R25
     - Locked rows were moved onto the pending list after one accuracy run
       and one start-up run stopped with "timestep too small".
     - Serious
     - The rows left the list. The stops came from the reference's 80u
       mirror devices and from the boost inverter's fast edge, and both were
       mended in the circuit (design notes 9.1 and 9.4). Marginal stops
       that moved with unrelated changes remained; ``accuracy`` now powers
       up each range on its own with the startup bench's 2 us step limit,
       and the model's starts have a power-up fallback (design notes 9.8
       and 9.9).
     - ``signoff run signoff/tonal.toml``: ``vout_min``, ``vout_max``,
       ``startup`` and the model's 3-sigma rows with every run giving a
       value.
   * - R26
     - Nodes held only by leakage in the low range, and DC operating points
       that need the transient fallback.
     - Serious
     - Ten switches hold ``rst``, ``bst``, ``ha``, ``hb``, ``hbs`` and
       ``qs`` in every range, and ``qc`` and ``hs`` are held by devices in
       weak conduction, for the reasons of design note 9.2. The ss_cold
       cause is the hold's 115 pA supply divider (design note 9.5).
     - The sign-off run's notes; the ss_cold benches on
       ``signoff/pending`` as ``ss_cold_op``.
   * - R27
     - The high range crosses at 0.07 to 0.16 of its output pole at 0.5 uA.
     - Serious
     - Open: the stepped high-range tail is not built.
     - ``iq_step`` on ``signoff/pending``; ``loop_ratio_hi`` has no lower
       bound yet.
   * - R28
     - The follower's minimum-size devices set the light-load margins by
       mismatch.
     - Serious
     - Open: the follower is not resized.
     - Not covered yet: the light-load margin rows judge the nominal sample.
   * - R29
     - The supply-step post voids all three figures at a corner that has
       not settled before the falling edge.
     - Serious
     - The post prints the extremes first and gives an unsettled edge its
       whole 600 us window as a settling time (design note 9.7).
     - ``line_step`` rows with a value at every corner, listed on
       ``signoff/pending``.
   * - R30
     - The burst sequence needs about 1 uA at the gate, which the tail never
       gives.
     - Serious
     - Open: the gate boost and supply-edge path are not built.
     - ``burst_dev``, ``burst_settle`` and ``burst_leave`` on
       ``signoff/pending``.
   * - R31
     - Leaving burst is measured on the sleep ramp's decay.
     - Moderate
     - Open.
     - ``burst_leave`` on ``signoff/pending``.
   * - R32
     - No follower law both holds the light-load margin and keeps its local
       loop below one.
     - Serious
     - Open: the plan's stepped tail is not built.
     - ``iq_step`` on ``signoff/pending``.
   * - R33
     - A ``vout``-sensing gate path cannot be biased within its budgets.
     - Serious
     - Struck from the plan; nothing was built.
     - The burst rows on ``signoff/pending`` until the pair-driven boost is
       built.
   * - R34
     - A ``vout``-sensing path cannot meet the supply-step row even when
       lossless.
     - Serious
     - Open: the ``vdd``-sensing path is not built.
     - ``line_step`` rows on ``signoff/pending``.
   * - R35
     - Class-B sense nodes are held only by leakage.
     - Serious
     - Open: the paths are not built. Their nodes must follow note 9.2.
     - The sign-off run's fallback notes, once the paths exist.
   * - R36
     - The flag and the new paths share the low range's last nanoamperes.
     - Moderate
     - Open. Note 9.2 spends 1.1 nA of that margin at ff_hot.
     - ``iq_lo_all`` at every corner.
   * - R19b
     - Lesser findings of the third review: a pending row that named a tool
       fault, a check named for the tail although it senses ``ib``, a
       no-load margin called stable, floating nets at the ends of Rz, a
       singular matrix and an r3_cmc vmax warning, and figures that pointed
       to the plan.
     - Minor
     - The row was removed and the README says which cells are extracted;
       the check is named for the bias and the hold; the margin is given as
       measured; the floating nets are the rhigh bodies (design note 3.1);
       the warnings come from runaway Newton iterates (design note 3.2); the
       figures are stated.
     - ``tests/test_measure.py`` and the documents.
