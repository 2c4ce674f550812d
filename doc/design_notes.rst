.. ============================================================================
.. design_notes.rst         Design failures met, with cause and fix
.. ============================================================================

=====================
1. TONAL design notes
=====================

Each failure met while the first circuit was built is listed with its cause
and its fix. Figures come from plain ngspice runs of prototype netlists or
from ``signoff sim`` on the schematic at tt, as each note says.

1.1 Low-range margin with a 16 to 20 nA tail
============================================

A prototype netlist with a 20 nA low-range tail crossed at 0.69 times the
output pole and gave 50.6 degrees at 40 nA (tt, plain ngspice). That leaves
nothing for a tail 1.3 times high or for capacitance in the user's domain.
The cause is the ratio itself: the specification's two-thirds point leaves
about 5 degrees for the right-half-plane zero and the other poles. The tail
was lowered to 12 nA (three units), which puts the ratio at 0.54 at tt and
0.73 at ff_hot, and keeps 48.5 degrees at ff_hot with 20 pF outside the macro
(sign-off run on the schematic). The budget of 50 degrees before extraction
is therefore missed by 1.5 degrees at ff_hot, and the layout must be watched
for added gate and output capacitance.

1.2 Start-up slewing at ss_cold
===============================

With an ideal 3 nA reference at ss_cold, the prototype netlist reached
0.57 V after 1.03 ms (plain ngspice), because the output can only rise at I_tail / Cc once the gate has
left vdd. A start-up boost was added: a replica of the mirror diode current
is compared with a 2 nA sink, and the high-range units are switched in while
the amplifier slews. The same prototype case then reached 0.57 V at 225 us
(plain ngspice). The schematic reaches regulation in 258 us at ss_cold in the
sign-off run.

1.3 Boost detector stuck between its rails
==========================================

The first detector used a half-size replica (3 nA at the 12 nA tail) against
a full 4 nA unit. In regulation the replica was weaker than the sink, so the
boost turned on, the mirror current rose, the boost turned off again, and the
detector node settled near mid-rail with 3.5 uA through its inverter (plain
ngspice operating point of the prototype netlist at tt). The
replica is now 1:1 and the sink is two stacked units (about 2 nA), which
leaves a margin of three in regulation.

1.4 Pass gate released during the supply ramp
=============================================

With an ideal 4 nA stand-in for the reference, on from time zero, the release
node rose with vdd, the pull-up let go during the ramp and the output went to
1.0 V (``regulate`` bench on the schematic core at tt, through
``signoff sim``). Cc had
held the gate near vout, so the pass device turned on as the supply rose. A
0.5 pF capacitor on the release node now delays the release by about 100 us
at 4 nA, so the gate follows vdd through a 10 us ramp. The output peak is
0.62 V at ff_hot (sign-off run on the schematic). Supply ramps much slower
than 100 us are not covered by this delay.

1.5 Time step too small at the end of the boost
===============================================

ngspice stopped with "timestep too small" at node vref when the boost turned
off, about 72 us into start-up (``regulate`` bench on the schematic at tt,
through ``signoff sim``). With currents of a few nA, the default
absolute tolerance of 1 pA is too coarse. ``abstol=1e-14`` was added to the
simulator options in the sign-off configuration.

1.6 Bench load at power-up
==========================

An ideal 40 nA sink on vout pulls the output negative before the pass device
conducts, and a load made with max() has a kink at 0 V that stalled the time
step. The fixture's load now fades in smoothly with tanh above 0.1 V and is
at its full value at 0.6 V.

1.7 Amplifier gain below its target
===================================

The amplifier gain is 41 (32 dB) at tt in the ``openloop`` bench
(``signoff sim`` on the schematic), against a target of 150 (43.5 dB). The
L=2u NMOS pair has gm/gds of about 40 at 3.5 nA a side, and longer channels
help little (49 at 4u, 73 at 8u, plain ngspice on single devices at tt).
Every locked row is met with this gain (line regulation 0.14 mV worst, sign-off run), so the gap is
kept on the pending list until a cascode is weighed against the headroom.

1.8 NMOS core in the reference
==============================

The first reference kept its core in NMOS. In weak inversion the LV NMOS
current rose 20 to 30 % over 0.6 V of drain voltage even at L=20u, and a
diode at a few nA sat below 4 kT/q at ff and 70 C (plain ngspice runs of
single devices and of that first core). The core was moved to a
PMOS self-cascode with NMOS mirrors of a short device over an 80u one.

1.9 Netlists without .subckt
============================

xschem ignored ``set top_is_subckt 1`` when it was passed with ``--tcl``
beside a second ``--tcl``, and wrote the top as comments. The Makefile now
passes it with ``--preinit`` and checks each netlist for its ``.subckt``.

1.10 Planted reference fault voided instead of failing
======================================================

With the start-up removed, ``bias_start`` first made its measure fail on
purpose. signoff counts a voided run as an error, not as a caught fault. The
bench now reports the whole record (700 us) as the start-up time of a
reference that never started, which fails the row. The sign-off run catches
the fault with 700 us at tt.

1.11 Time step failures at switch edges
=======================================

After the bench fixture was split into a stimulus file and the regulator,
with no change to any element, ``startup`` and ``regulate`` stopped with
"timestep too small" at ff_hot when the boost switch closed 8 us into the
ramp, and with the charge tolerance tightened alone ``range`` stopped at tt
when the range switch closed. The switched units' node sits at 0 V while it
is open, so closing a switch shares charge with the tail node within a few
nanoseconds, while every current around it is a few nA. Newton failed at
that edge with the default charge and voltage tolerances, and which case
failed depended on the element order. The simulator options are now
``abstol=1e-14 chgtol=1e-16 vntol=1e-7``, which ran every bench at every
corner and sample of the sign-off run. A shunt resistance to ground also
cleared the failures but was not used, because a 1 pA shunt is comparable
to the leakage that holds the reference's start-up nodes.

2. Repairs of the first circuit
===============================

Figures in this section come from ``signoff sim`` on the schematic, one
bench at one corner, unless a note says otherwise.

2.1 Output overshoot on slow ramps and supply dips
==================================================

With a 0.5 ms supply ramp the output peaked at 0.80 V, and after a dip to
0.5 V it peaked at 0.87 V (``startup`` and ``brownout`` at tt). The release
node was timed from the tail current alone, so the hold let go in the middle
of a slow ramp, and a dip to 0.5 V never discharged it. During the dip the
amplifier pulled the gate down to 0.26 V, and the returning supply then drove
the pass device hard. The hold is now tied to the supply level. Four equal
PMOS diodes, each in its own well, divide ``vdd`` by two at any corner, and a
comparator against ``vref`` holds the release node down while ``vdd`` is
below about 0.95 V. The release timer was lengthened to about 200 us (1 pF
charged by a third of the sensing unit's current) so that ramps up to about
1 ms end before the loop takes the gate. On the extracted core the worst
peak over ramps of 10 us to 5 ms is 0.618 V (ff_hot) and the worst dip peak
0.601 V (ss_cold), in the sign-off run of section 3.

2.2 A second boost for a rising gate
====================================

A detector that compared a replica of the output-side pair current with a
share of the mirror current was tried, so that the boost would also fire
while the gate must rise. With a CMOS inverter behind it, the detector node
sat at 0.6 V in regulation and the inverter drew 5.8 uA. With a threshold of
1.6 between the two currents it cut the start-up peak at tt, but at ff_hot it
toggled in regulation and the tail limit-cycled, and a run stalled in time
steps. The detector was removed; the longer hold of note 2.1 covers the same
ramps without a loop of its own.

2.3 Threshold-referenced supply detector
========================================

The first detector compared two stacked PMOS diodes and an NMOS threshold
with a tail unit. Its trip point on a 2 ms ramp was 0.64 V at ff_hot, 1.03 V
at tt with three diodes, and above 1.08 V at ss_cold, so no stack fitted both
the 0.5 V dip and the 1.08 V supply. The ratio divider of note 2.1 trips at
1.000 to 1.008 V at the three corners.

2.4 Divider tap pulled down by gate leakage
===========================================

With 0.5u/20u divider diodes and an 8u/2u comparator input, the tap sat at
0.43 V instead of 0.54 V at ss_cold and 1.08 V, and the hold never released
in a DC sweep. The diodes carry only picoamperes there, and the gate current
of the 16 um2 input device was comparable. The diodes are now 1u/10u and the
comparator input 2u/1u, and the tap reads 0.531 V at ss_cold.

2.5 Comparator residue against the release current
==================================================

At 1.08 V the tap is only 40 mV above ``vref``, so the comparator's ``vref``
side still carried a share of its tail that matched the weakened release
current. The ``tap`` device is four times as wide as the ``vref`` device,
which moves the trip point to about 0.95 V and leaves that side under 7 % of
its 8 nA tail at ss_cold. The 8 nA tail also discharges the 1 pF release node
within a 100 us dip.

2.6 Operating point left the hold unsettled
===========================================

In the high range at 5 uA and ss_cold, the DC operating point failed to
converge and ngspice fell back to its transient operating point, which runs
for 10 us by default. The 200 us hold had not released by then, so the loop
bench found the output at 0.07 V. Small changes to unrelated devices made
the DC solution converge or fail, so the circuit was not changed for it. The
sign-off configuration sets ``optran 1 1 1 1u 5m 0``, so a fallback operating
point is the state that the circuit reaches 5 ms after power-up.

2.7 High range below its minimum load
=====================================

A high-range tail proportional to the pass current put the crossover at
26 degrees at 40 nA and tt, because the always-on units add to it. A bleed
of two stacked tail units now takes the first 2 nA of the 1/100 pass
replica, so the high range carries the low-range tail below about 200 nA of
pass current and reaches its full 100 nA near 500 nA. The limiting device was
first 15u/2u and leaked 69 nA with its gate at 0 V at ff_hot, which left
20 degrees at 40 nA. Note 2.10 gives its final length. The high range now
keeps 36.1 degrees at 40 nA (ff_wcs) and 46.8 degrees at 100 nA (ff_hot) on
the extracted core (``loop`` in the sign-off run of section 3).

2.8 Range switch charge sharing
===============================

The switched units' common drain sat at 0 V while the switch was open, so
closing it shared charge with the tail node and stopped the simulator. The
switch now sits at the units' sources, whose drains stay on the tail node,
and the open source node floats up to the tail voltage. ``range``,
``regulate``, ``load_lo`` and ``brownout`` then ran at all four corners
with only ``method=gear reltol=1e-4``. ``startup`` still stopped with
"timestep too small" at node ``vref`` at ff_hot and ff_wcs during the 10 us
ramp, and with ``abstol=1e-14`` alone at every corner, so the tolerances of
note 1.11 stay for the power-up transients.

2.9 Open-loop figures on the extracted core
===========================================

The open-loop bench read device operating points, which the extracted core
renumbers. It now breaks the loop at ``fb`` as the loop bench does and reads
only ports and the labelled ``gate`` net. The output stage gain
``v(vout)/v(gate)`` falls as gm2 / (w (C_L + Cc)) between the load pole and
the Miller zero, so the ratio of crossover to output pole is taken as
1 / ((1 + Cc / C_L) |v(vout)/v(gate)|) at the measured crossover. Because
the measured crossover lies below the asymptotic one, this ratio reads lower
than the hand estimate of the first circuit (0.46 against 0.55 in the low
range at tt).

2.10 Positive DC loop gain at the corner crossings
==================================================

With the limiting device at 9u/0.13u, the loop bench at ff, 70 C and 1.08 V
found a loop gain of -5,600 at DC in the high range at 100 nA, so the phase
started near -180 degrees and the margin could not be measured. At light
load and ff the pass gate sits within about 20 mV of ``vdd``, the mirror
output device leaves saturation, and the amplifier's output current then
depends on its tail. The gate then moves the tail through the pass replica
and the limiting device's leakage, and that local loop outgrew the main one.
Two stacked 9u/0.13u devices moved the fault to ff_hot at 500 nA, and a
9u/0.5u device removed it but leaked enough to leave 25.6 degrees at 40 nA
at ff_hot. A 9u/0.25u device with a 0.3u/0.25u diode keeps every locked
corner negative at DC. With the extracted core every crossing then met its
rows (``doc/crossings.rst``), but the schematic still showed the positive DC
gain at ff, 0 C and 1.32 V, so the margin against this loop is small and the
case stays on ``signoff/pending``.

2.11 Planted range fault invisible to the extracted core
========================================================

Once ``signoff/tonal.toml`` simulated the extracted core, the planted fault
that opened the range switch in the schematic was no longer caught: ``iq``
ran on the unpatched layout, and ``iq_step`` still passed (sign-off run of
the drawn core before section 3). A slip in the core must be made in both
views, so the fault now drives the range switch from ``range_b`` in the
schematic and in the layout script alike, and its build redraws the core.
``iq_step`` then fails and the fault is caught.

3. Sign-off run of the drawn core
=================================

``signoff run signoff/tonal.toml`` on the extracted core met every locked row
at the four corners apart from the model's row, which is not built. The
benches warn that their operating points converged only through ngspice's
transient fallback, which note 2.6 sets to 5 ms. ``signoff run
signoff/tonal_core.toml`` passed DRC, LVS, extraction and its own row.

3.1 Floating nodes at the ends of Rz
====================================

The extracted core (``signoff extract signoff/tonal_core.toml``) holds two
nets that reach only capacitors, ``net_123_35_78`` and ``net_124_95_78``.
Magic names a net after its lowest corner, here the lower end of each of
Rz's two units, but the nets are no metal. Magic extracts the body of each
rhigh unit as a node of its own with its capacitance to the substrate
(3.6 fF) and to the wires beside it (0.03 to 0.33 fF), and the resistor's
card leaves that node unconnected. The drawn core has no metal near Rz that
is off ``gate``, ``xmiller_rc`` or the node between the units (every shape
of the GDS there was checked). The kit's rhigh model already places each
unit's capacitance to the substrate at its two ends, so the floating copies
only couple the nets beside them through series capacitors below 0.1 fF,
and the DC solution is the same without them (note 3.2). Nothing was
removed from the layout.

3.2 Singular matrix and vmax warnings at the operating point
============================================================

At ss_cold every operating point of ``loop`` (``signoff sim
signoff/tonal.toml loop --corner ss_cold``, extracted core) fails in Newton,
gmin stepping and source stepping, and ngspice takes its transient operating
point, which gives 0.600 V at ``vout`` with ``release`` at ``vdd``. On the
way the log reports a singular matrix at a node between two rhigh units, and
the r3_cmc model warns that V(i1,c) or V(i2,c) exceeds vmax. The model
bench's closed-loop start decks show the same at every corner, at the
divider's inner nodes, at the two nodes of Rz (``xmiller_rc`` and the node
between its two units) and at the model's own contact nodes.

Both messages come from Newton iterates that run away during the failed DC
solve, not from the circuit. The kit's card leaves vmax at its default of
9.9e9 V, so the warning appears only on such iterates. Far above its rating
a rhigh unit saturates in velocity (a 30 um unit with wcs passives carries
at most about 0.12 A, so at 10 GV its conductance is about 7e5 times below
its small-signal value). A node that is reached only through rhigh units is
then left with almost no conductance, which ngspice reports as a singular
pivot.

The runaway itself was traced in plain ngspice on scratch copies of the loop
deck's first case (low range, 40 nA, ss_cold). With linear resistors in
place of the rhigh units the singular matrix is gone but the DC solve still
fails, and it also fails with an ideal 4 nA source in place of the
reference, without the two floating nodes of note 3.1, without the
extracted capacitors and without the extracted junction areas. The same
deck with the schematic core converges by gmin stepping in 3 s. With a
nodeset on every node the extracted core converges at once with neither
message, which is how the model's open-loop decks avoid the fallback (note
4.2). Nodesets on ``vout``, ``fb``, ``ib``, ``gate`` and ``release`` alone,
or on the reference's or the core's nodes alone, do not suffice. The part of
the circuit that starts the runaway was not isolated further.

Nothing in the circuit needs to change for these messages. The point that
the fallback returns is the regulating one. The post scripts refuse a point
with ``release`` low or ``vout`` out of band, and the model bench refuses an
open-loop point with ``release`` low. A bench that must avoid the fallback
needs a nodeset on every node, as the model bench passes from its
closed-loop start.

4. The model
============

The notes below were met while the model's command bench was built. Its
figures come from ``signoff sim signoff/tonal.toml model`` on the extracted
core unless a note says otherwise.

4.1 Loop break that lost its precision
======================================

The first break was a 1 TH inductor from fb to vfb and a 1 kF capacitor from
vfb to the injection source. At tt the ratios were sound, but at ff_hot and
ff_wcs every ratio above about 5 Hz was wrong (a divider ratio above 1, an
integrated noise of 4e13 uV), because the capacitor's admittance of up to
6e8 S sat beside nanosiemens on the same node. vfb now follows fb through a
1e9 s low-pass (1 TOhm and 1 mF on a side node) and a unity voltage source
adds the injection, so the large admittance stays on a node of its own. The
bench checks that vfb holds below 1e-4 of fb in the supply and output
impedance runs.

4.2 Transient fallback through the break
========================================

At ss_cold the DC operating point fails and ngspice falls back to its
transient operating point. That transient cannot see through a 1e9 s break,
so it returned vout at 1.08 V with the loop open, and the bench only caught
it by the loop gain's check. A closed-loop start deck now finds the
operating point, and over the line sweep, and every node voltage is passed
to the open deck as a nodeset, with vfb and the low-pass node set to fb.
The open deck then converges in DC at every corner, and a run that still
needs the fallback fails. This also cut a run from 25 s to 10 s at tt
(55 s at ss_cold).

4.3 Output stage noise from two densities
=========================================

The first noise model took the amplifier's density at the gate and the
output stage's as the rest of the density at vout. At tt the output held
less noise than G times the gate's at high frequency, because Cc carries
vout's noise back to the gate, so the two are correlated and the difference
was negative. The model now takes the open loop's whole density at vout,
referred to vfb by ngspice as an input density, and adds the divider's
density at fb. Both pass A G / (1 + T) to the output. On transistors the
closed regulator's ``.noise`` gives 52.6 and 61.8 uV at tt in the low and
high range against the model's 52.6 and 61.6 uV (``make records``).

4.4 Thermal noise of the rhigh units
====================================

Every rhigh unit of the divider and of Rz contributes its thermal noise in
``.noise``. ``make rhigh-noise`` (tt, schematics, ``benches/rhigh_noise.sp``)
compares each unit's thermal density at the output node with 4kTR through
its share of the divider, with the units' resistance read from the
operating point.

.. list-table::
   :header-rows: 1

   * - Unit
     - Node
     - Resistance
     - 4kTR at the node
     - ``.noise``
   * - Divider top
     - fb
     - 5467 k
     - 250.87 nV
     - 250.87 nV
   * - Divider bottom, each of five
     - fb
     - 5467 k
     - 50.17 nV
     - 50.17 nV
   * - Rz, each of two
     - Cc side
     - 97.5 k
     - 40.19 nV
     - 40.19 nV

4.5 Supply rejection at 10 kHz
==============================

The stretch row asks for 20 dB at 10 kHz in the low range, and the extracted
core gives 0.5 dB at ff_hot and 1.1 dB at tt (sign-off run of section 5).
Above the crossover Cc holds the gate to vout, so a supply step reaches the
pass device as its full source-gate voltage and only the output capacitance
filters it:
|vout/vdd| = gm2 / |gm2 + j w C_L|. At 100 nA the pass device is in weak
inversion with gm2 near 4.4 uS, so gm2 / (w C_L) is 1.4 at 10 kHz with
50 pF. The loop cannot help there either: the output pole gm2 / C_L sits
near 14 kHz, and stability holds the crossover below 0.87 of it, so the loop
gain at 10 kHz is at most about 1.2 and buys at most 6 dB. These were tried
or worked out:

- A capacitor from the gate to vdd shares the gate between vdd and vout.
  Added to the extracted core's netlist of the section 3 run at tt (its
  ``psrr`` deck run by hand in plain ngspice), 10 pF gave 5.1 dB and 40 pF
  11.7 dB against 1.1 dB without. 20 dB needs about 130 pF, nine times the core's
  area, so none is fitted.
- A pass device in strong inversion would lower gm2 at a given current, but
  the high range's 5 uA at 1.08 V needs W/L of at least about 0.5, which
  leaves the device in weak or moderate inversion at 100 nA with gm2 within
  about 15 % of I / (n UT).
- 20 dB from the output capacitance alone needs gm2 / (w C_L) near 0.1, so
  about 700 pF on chip, which does not fit the macro.

The row stays printed as missed and on ``signoff/pending``.

4.6 Predicted-output rows at one corner only
============================================

The first sign-off run with the model judged ``model_vout_min`` and
``model_vout_max`` at tt alone, because a row with samples runs at the
typical corner unless it names its corners. Both rows now list all four
corners, like the accuracy rows. This raised the run's fault check from 132 s
to 1042 s, since the divider fault reruns the maximum row with 30 samples at
each corner, and ``make test`` from 8.5 to 27 minutes on 8 cores.

The divider fault now aims at two own rows on the nominal sample,
``model_vout_nom_min`` and ``model_vout_nom_max``, which judge the same
figures without samples at all four corners, so the fault reruns one model
run a corner instead of 30. The 30-sample rows are unchanged, and the full
run gains no simulation because the model bench already runs at every corner
for the locked model rows. The fault's rerun was timed on configurations
that held only the divider fault, on 8 cores shared with other runs. Aimed
at ``model_vout_max`` (``signoff run --only faults`` at commit 9118a4c), the
faulted copy's row took 743 s. Aimed at ``model_vout_nom_max`` (``signoff
run --only faults,spec`` with the model bench and the two nominal rows
alone), it took 98 s and failed at 0.699 V at tt, with all four corners
above 0.630 V. The clean rows read 0.596 to 0.600 V in that run.

4.7 Noise analysis that lost its operating point
================================================

``noise_closed`` first ran the low range, then ``reset`` to the high range.
The ``.noise`` analysis's own operating point then failed ("too many
iterations"), although the ``op`` just before had converged by source
stepping, and the reference source had lost its AC value with the reset.
The deck now runs the high range first, on a freshly loaded circuit, and sets
the AC value after each reset.

5. Sign-off run with the model
==============================

The sign-off run of ``signoff/tonal.toml`` at commit 83e0759 ended SIGNOFF
PASS: 28 rows met at the four corners on the extracted core, the stretch row
``psrr_10k`` missed (note 4.5), and all three planted faults caught.
``signoff/tonal_core.toml`` also passed. The datasheet and the README carry
this run's figures.

6. Fast supply steps
====================

The paths described in this section are not in the core as it stands (note
6.4). A supply step of 1.08 to 1.32 V with 10 us edges carried the output out
of the 5 % window. Above the crossover Cc holds the pass gate to ``vout``, so the
step appears across the pass device's source and gate, and the amplifier can
move the gate only at I_tail / Cc. The ``line_step`` bench runs the step up at
0.7 ms and down at 1.2 ms in both ranges (40 nA and 500 nA) with 0 and 20 pF
outside. Its figures below come from ``signoff sim signoff/tonal.toml
line_step --corner C --schematic`` unless a note says otherwise, and the
attempts were first tried as plain ngspice runs of prototype netlists of the
schematic core at tt, with the steps at 1.0 and 1.6 ms.

6.1 Supply-step paths
=====================

``tonal_step`` holds two paths on the pass gate. The rising path senses
``vdd`` with 0.6 pF from a PMOS diode to ``vss``. A rising supply charges the
capacitor through the diode, and an output device of sixteen fingers, each
the size of the diode, sources sixteen times that current into the gate, so
the gate gains about 16 x 0.6 pF of coupling to ``vdd`` against the 10 pF of
Cc. The falling path senses ``vdd`` with 0.3 pF on the source of a
common-gate NMOS biased from ``ib``. A falling supply pulls that source down,
and the common-gate current is mirrored into 21 NMOS copies that sink from
the gate. The rising output's fingers are 1u/1u like its diode, because a
single wide finger mirrors with a much larger ratio than its width in weak
inversion and overdrove the gate. Each path has a detector, a copy of its
sense diode against two stacked tail units, and its output flows only
through a switch that the detector closes. At rest no current reaches the
gate, so the loop's small-signal path is unchanged apart from the two
switches' drain capacitance. Each sense diode carries about 0.5 nA from ten
stacked tail units, which sets how far the sensed node must move before the
output current grows. The detectors fire at about four times that bias.

The hold's pull-up MPU was 1u/0.13u. The hold's release node lags a rising
supply by up to the full step and recovers at about 1.3 mV/us, and during
that time MPU conducted about 0.2 uA into the gate at ff_hot. It also leaked
1.3 nA into the gate at rest at ff_hot. MPU is now 1u/1u. This alone raised
the high range's lowest output after the rising step at ff_hot from 0.510 V
to 0.586 V and its low-range output at ff_hot from 0.595 V to 0.601 V
(prototype netlist, plain ngspice). Start-up still holds the gate, with a
peak of 0.614 V and 535 us to regulation at ss_cold. The hold is not
re-armed by the falling step, because ``tap`` stays at 0.54 V above ``vref``.
Its release node briefly sits up to 82 mV above ``vdd`` on the way down,
which only turns MPU further off.

6.2 Attempts
============

Each attempt is given with its figures at tt, in the low range, from the
prototype netlist in plain ngspice, against 0.793 V and 0.487 V for the
unchanged schematic.

- A capacitor of 5 pF from ``vdd`` to the gate gave 0.778 V and 0.490 V. It
  tracks only Cff / (Cff + Cc) of a step and lowers the output pole, so it
  was dropped.
- A sense diode with 0.3 pF to ``vss`` and ten copies into the gate, with no
  switch, cut the rising peak to 0.626 V, but its 5 nA of rest current into
  the gate moved the low-range output to 0.559 V. A matched sink from ``ib``
  restored the output (peak 0.667 V) at 7.7 nA of added supply current.
- A falling path sensed through a PMOS diode whose source was ``vout`` made
  a positive loop through the output, and the output latched at 1.08 V after
  the falling step.
- The switched paths of note 6.1 with detectors at twice the bias gave
  0.663 V at tt, but at ff_hot the gate was driven past its new level after
  each step (0.42 V in the high range after the rise, 0.80 V in the low range
  after the fall). Part of that was MPU, and the detectors now fire at four
  times the bias.
- Raising the tail through the start-up boost while the rising detector
  fires gave 0.688 V and 0.528 V, because the extra charge arrives after the
  peak.
- A second 0.3 pF from the rising sense node to the gate, so that the path
  answers the gate's lag rather than the supply, gave 0.679 V.
- Twenty stacked units for each bias brought the added current to 2.0 nA at
  ff_hot, but the high range then fell to 0.483 V after the falling step
  at tt.

An attempt to move the rising path's charge earlier followed. Each variant
was tried first at tt, ff_hot and ss_cold in plain ngspice on a copy of the
schematic netlist, in the cases without external capacitance.

- Less sense capacitance with more gain (0.15 pF with 80 copies, 0.1 pF with
  120) made the sensed current too small beside the bias. The detector fired
  later and the peak rose to 0.70 to 0.80 V at tt.
- More sense capacitance with less gain fired the detector sooner. At
  0.6 pF the low range's peak at tt fell from 0.678 to 0.668 V with twenty
  fingers and to 0.671 V with sixteen, and 1.2 pF with ten fingers gave
  0.673 V.
- Detectors at about three and 2.5 times the bias (three and four stacked
  sink units) brought the peak at tt to 0.666 and 0.664 V, but after the
  rising step the gate was driven past its level, and the high range fell
  to 0.50 and 0.49 V at ff_hot. Twenty fingers at 0.6 pF did the same
  (0.528 V).
- A 1 pF capacitor from ``vdd`` to the gate beside the paths lowered the
  peak by 3 mV only.
- Twenty stacked bias units on each path cut the added current by 1.6 nA at
  ff_hot but raised the low range's peak there from 0.674 to 0.688 V.
- On the falling side, 26 fingers raised the lowest output at ss_cold from
  0.537 to 0.556 V but drove the gate too far at ff_hot (0.714 V after the
  falling step). With 22 and 23 fingers in one device the sign-off run at
  ss_cold stopped at the falling step with a time step too small at
  ``vref``. With 21 fingers, and with both output devices fingered, the
  ``line_step`` and ``brownout`` runs at ss_cold stopped the same way near
  16 us, as the supply comes up. The falling side is therefore kept as 21
  separate copies, and every run listed below completes.

The kept version has 0.6 pF with one output device of sixteen fingers on
the rising side and 21 copies on the falling side. Its device count falls
from 104 to 66.

The rise of the output has a floor that no gate drive removes. For the gate
to follow a rising supply it must rise by the full 240 mV, and through Cc
that lifts the output by about Cc / (Cc + CL), some 40 mV with no external
capacitance. In the low range the 40 nA load then pulls the output down at
0.8 mV/us at most. Any delay of the gate adds pass current on top, and any
overshoot of the gate lifts the output further through Cc.

6.3 Results
===========

The following table compares the output through the steps before and after
the repair, over all four cases of each corner. The figures after the repair
are from the kept version of note 6.2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, before
     - Highest, before
     - Lowest, after
     - Highest, after
     - Settling, after
   * - tt
     - 0.415 V
     - 0.793 V
     - 0.552 V
     - 0.674 V
     - 278 us
   * - ss_cold
     - 0.418 V
     - 0.803 V
     - 0.543 V
     - 0.663 V
     - 294 us
   * - ff_hot
     - 0.435 V
     - 0.720 V
     - 0.548 V
     - 0.682 V
     - 254 us
   * - ff_wcs
     - 0.440 V
     - 0.708 V
     - 0.559 V
     - 0.669 V
     - 324 us

The figures before the repair at tt and ss_cold come from the same steps
0.6 ms apart with no external capacitance, because with 0.5 ms between the
edges the output at tt and ss_cold had not settled before the falling edge
and the bench's measurement fails. The figures after the repair come from
``signoff sim signoff/tonal.toml line_step --corner C --schematic`` at each
corner. ``line_step_max`` is still missed at every corner, by the low
range's rising step, and ``line_step_min`` is now met at every corner, by
2.8 mV at ss_cold. The first cut of note 6.1, with 0.3 pF, forty copies and
twenty sink copies, peaked at 0.678, 0.666, 0.694 and 0.674 V and fell to
0.538 V at ss_cold. The rising path delivers most of its charge only after
its sense node has moved by the logarithm of its current over the bias, about 100 mV
at 0.5 nA, while the pass current grows by e for every 33 mV of lost
source-gate voltage. A larger bias or a second gain stage would shorten that
lag but costs more static current than the low range has left.

Steps of 50 mV and less do not fire the detectors, so their outputs were
the same before and after the first cut. The largest step with 10 us edges
that keeps the output within 0.570 to 0.630 V is 40 mV, before and after
the first cut (0.628 V at tt and 0.627 V at ff_hot in the low range at
40 nA, against 0.635 V for 50 mV at tt and 0.636 V at ss_cold). These small
steps were not run again for the kept version.

The paths add 1.7 nA to the low range's quiescent current at tt (67.2 to
68.9 nA) and 3.7 nA at ff_hot (133.0 to 136.7 nA), from ``signoff sim
signoff/tonal.toml iq --corner C --schematic`` at 1.32 V. That is still
about twice the 2 nA planned for them at ff_hot, because the stacked bias
units carry about 50 % more at ff_hot and 1.32 V. The other rows were run
again for the kept version with ``signoff sim signoff/tonal.toml BENCH
--corner C --schematic`` and held. The worst locked phase margin is 46.9
degrees at ff_wcs (47.2 before the paths), with ``pm_hi40`` 31.4 and
``pm_edge`` 43.6 degrees there, and 48.5, 31.5 and 41.3 degrees at ff_hot.
The start-up peak is 0.615 V with 535 us to regulation at ss_cold, and the
brown-out return is 499 us at ss_cold (479 before the paths). The loop
ratio 0.66 (0.66 before) and the supply rejection at 10 kHz, 1.08 dB at tt
and 0.36 dB at ff_hot (0.50 before), are from the first cut. The paths are
off in small signal, so the change at ff_hot comes from the resized MPU.

6.4 Step paths withdrawn from the core
======================================

The paths were drawn as a band under the core, and the core passed DRC and
LVS with them. On the extracted core the regulator's DC operating points
then failed at ss_cold in every bench, and the simulator's transient
fallback took far longer than before. ``signoff sim signoff/tonal.toml loop
--corner ss_cold`` ran 15.4 minutes with the paths and 8.9 minutes without
them, and ``accuracy`` on the schematic at ss_cold ran 42 s against 27 s.
The model's open-loop deck found no DC point at ss_cold with the paths (the
run ends "open_low: no DC operating point with the loop open"), and 65 s
after it did without them. The paths hold nodes that only leakage sets (for
example the source of the falling path's switch), and those nodes keep
Newton from converging. The paths were therefore taken out of the core, its
schematic and its layout, and finding R17 stays open with the three
``line_step`` rows on ``signoff/pending``. Their cell, layout band and the
attempts above remain in the project's history. MPU stays at 1u/1u, for the
reason given in note 6.1.

7. Range pins and the burst range
=================================

Figures in this section come from ``signoff sim signoff/tonal.toml BENCH
--corner C --schematic``, or, where a note says plain ngspice, from the
schematic netlists run with the corner's model sections. The corners ss_hot
(ss, 1.08 V, 70 C), ff_hot_low (ff, 1.08 V, 70 C) and ff_cold_high (ff,
1.32 V, 0 C) are those of the corner crossings.

7.1 Range pins driven from the output domain
============================================

The range decision is made in the domain that ``vout`` feeds, so a select
is high at 0.6 V, where the core's minimum inverter on ``vdd`` has both
devices on. Each select now enters through a starved stage: a stacked pair
of 0.15u/0.13u NMOS (0.5 V threshold) against a 1u/16u PMOS source of about
1 nA from the release mirror's diode, then a normal inverter on ``vdd``. The
stage trips at 0.40 V at ss_cold, 0.27 V at tt and 0.13 V at ff_hot (plain
ngspice sweep of the tail cell). These trips predate the stack keepers MKR
and MKB of note 9.2, which hold the stack's middle node at vss while the
select is low and so lower them. With the selects driven from an
sg13g2_inv_1 on ``vout`` and from one on a ``vdd`` supply, ``iq`` differs by
0.001 nA at tt and 0.05 nA at ff_hot in the low range, and by 0.07 nA at
ff_hot in the high range. The drivers' own draw from ``vout`` is metered in
the deck and counted with the load.

7.2 Local loop through the pass-current follower
================================================

With the loop opened at fb, the high range at 200 nA gave a loop gain of
-1821 at 1 mHz at ss_hot (plain ngspice). Holding the replica's gate at its
operating point gave +4325, so the follower's local loop had a gain of
about 3.4. Its mechanism is the amplifier itself: at a fixed input the
output of the five-transistor amplifier follows its mirror diode, which
moves by about n kT/q (37 mV) for each e-fold of tail current (DC sweep at
ss_hot). The replica turns that gate movement back into tail current, so
the local loop gain is close to d ln(I_tail) / d ln(I_pass). The bleed made
the tail start steeply, and that slope reached 3.45 at 220 nA.

A tail that grows in proportion to the pass current therefore sits at the
edge of this loop, and the follower now grows as a square root. The 1/100
replica feeds a translinear loop (MAD, MQ2, MQ4, MQ3) with a reference of
about 0.8 nA, so the follower diode carries about
sqrt(I_ref (I_replica + I_ref)). Four copies of it set the high range's
switched current and six more the burst range's, and a 1 nA bleed off the
follower diode keeps its floor low while ten copies of it stay under the
12 nA base, so the slope never exceeds one half. The largest slope is now
0.29 in the high range and 0.65 in the burst range at 50 uA, where the pass
device is in moderate inversion (plain ngspice sweeps at ss_hot, ss_cold
and ff_hot). Every ``loop`` case of the high range (40 nA to 5 uA) and of the
burst range (40 nA to 50 uA) has a positive loop gain at 1 mHz at tt,
ss_cold, ff_hot, ff_wcs, ss_hot, ff_hot_low and ff_cold_high, including
the high range at 100 nA and ff_cold_high that failed before (plain ngspice
with 20 pF outside).

The cost is a smaller high-range tail at 500 nA: 25 nA at tt against 100 nA,
so the crossover at 500 nA falls to 0.07 to 0.16 of the output pole
(``openloop`` at tt, ss_cold and ff_hot) and ``iq_step`` reads 21 nA at tt.

7.3 Translinear devices at ff and 70 C
======================================

With 1u/2u devices in the translinear loop, the tail at 40 nA was 44 nA in
the high range and 83 nA in the burst range at ff_hot, and the burst range
kept 19 to 21 degrees there. A 1u/2u diode at 1 nA sits at 0.01 V at ff_hot,
below kT/q, so the diodes were not saturated (plain ngspice on single
devices). The loop devices are now 0.3u/0.13u, whose diode holds 0.10 V at
1 nA at ff_hot. A single 10u/2u follower device also carried twice its
ratio against a 1u/2u diode, so every follower device is a copy of the
diode. The burst range then keeps at least 33.2 degrees at 40 nA (ff_wcs)
and the high range 41.1 degrees (plain ngspice with 20 pF outside).

7.4 Burst sequence deviation
============================

The burst sequence misses its deviation row. At tt the wake ramp droops by
187 mV, the sleep ramp overshoots by about 180 mV (plain ngspice) and the output is still
50 mV high when burst falls, so leaving burst reads 153 mV and the settling
293 us (``burst`` at tt, 1 fF and 20 pF outside). Entering burst moves the
output by 0.8 mV, and the 50 to 5 to 50 uA steps stay below 95 mV at tt and
ss_cold (plain ngspice of the same sequence). On the wake ramp the pass device's source-gate voltage must rise
by about 0.27 V. Cc carries the droop to the gate, and the amplifier must
supply the rest, about 1.7 pC for a 100 mV droop, from a tail that starts
near 30 nA and grows only with the pass current. The boost does not fire,
because the rising tail keeps the mirror diode current above the detector's
2 nA. On the sleep ramp the tail falls with the pass current while the gate
must rise, and the excess charge then leaves ``vout`` through the 100 nA
load alone. A fixed tail large enough for the ramps would leave the burst
range unstable at 40 nA. A boost that fires on a relative imbalance of the
pair in both directions, with its detector scaled to the follower so that
it cannot hold itself on, is the next step and is not built.

7.5 Static current of the added devices
=======================================

The low range at ff_hot reads 133.17 nA against 133.01 nA before the burst
range (``iq`` on the schematic, selects from ``vdd``). The added inputs are
stacked, and the off PMOS in the select logic and the reference switches
are 0.5 um long, which leaks 0.07 nA at ff_hot against 0.4 nA at minimum
length (plain ngspice on single devices). The range driver MI2P was
lengthened and the range receiver's input stacked for the same reason.

8. Simulation time of the drawn core
====================================

With the new tail drawn, the DC operating point of the extracted core fails
at most corners and samples and the simulator falls back to its transient
operating point. ``accuracy`` swept the load in DC twice a run, and each
sweep paid for that fallback, so a run took about 100 s at ss_cold (sign-off
run of this change, stopped after 144 of its 360 runs). The bench now takes
the output at both ranges' load ends from one transient that starts at
power-up, which gave 0.5959 V and 0.6002 V at ss_cold against 0.5960 V and
0.6003 V from the DC sweeps in 19 s (``signoff sim signoff/tonal.toml
accuracy --corner ss_cold --samples 0``). The fallback's transient was
shortened from 5 ms to 2 ms, which gave the same sweep within 0.2 uV on one
extracted sample at ss_cold (plain ngspice) in about half the time. The
model's closed-loop starts pass each point's node voltages to the next as
nodesets and run the line sweep only in the low range, which cut the model
run at tt on the schematic from 189 s to 46 s.
With these changes ``.ci/run`` took 32 minutes on 8 cores in a fresh clone
of commit 39dcd92, over the 25 minute aim, so the CI time stays on
``signoff/pending``.

9. Defined nodes and converging operating points
================================================

9.1 Reference sink nodes lifted past the supply
===============================================

One accuracy run (ss_cold, 1.32 V, 0 C, sample 5) stopped 7.7 us into the
power-up ramp with "timestep too small" at ``vref``. In that run the nodes
between the reference's short and long mirror devices, ``sink_a`` to
``sink_d``, rose to 2.68 V at 7.1 us while ``vdd`` was 0.94 V and the
mirror gate 0.28 V (plain ngspice on that run's deck). The same rise
appeared with trap integration and with a 10 ns step limit, so it was not
the integrator. A lone 0.2u/3u over 0.2u/80u NMOS stack, its gate ramped
from 0.1 to 0.3 V in 2 us, lifted its middle node to 2.46 V at ss and
2.40 V at tt, and the 80u device alone, its drain reached only through
1e15 Ohm, lifted it to 3.0 V. With a 20u bottom device the node stayed at
46 mV. The
quasi-static charge model hands part of the 80u channel's inversion charge
to the drain as the channel forms, and the middle node holds a few tenths
of a femtofarad and conducts only picoamperes, so it is driven far past any
rail before the devices drain it. No real node does this, but the deck
stops on it.

Each long device is now four 0.2u/20u units in series. The stack's middle
nodes stay below 0.16 V at ss, tt and ff in the same ramp, and all 30
samples of that accuracy case run, giving 0.5914 and 0.6056 V as mean and
3 sigma (``signoff sim signoff/tonal.toml accuracy --corner ss_cold
--samples 30 --at vdd=1.32 --at temp=0``, with the core as it was before
note 9.2). ``ib`` reads 3.96 nA at tt (``bias_start``).

9.2 Nodes held by leakage in the tail
=====================================

In the low range with burst off, the receivers' input stacks left ``rst``
and ``bst`` between two off devices, the high range's foot ``ha`` sat
between the limiting devices and the open range switches, the burst path's
``hb`` and ``hbs`` floated above its open foot, and the follower's supply
``qs`` floated between its two open PMOS switches. Their levels came from
leakage, and they differed between the schematic and the extracted core.
The DC operating point of the extracted core then failed in gmin and source
stepping at 8 of 39 points at tt, ff_hot and ff_wcs (plain ngspice, one
``op`` a point: low range at 0, 40 and 100 nA, high range at 40 nA to 5 uA,
burst at 40 nA to 50 uA, each at the corner's supply).

Ten small NMOS devices now hold these nodes in every range:

- ``rst`` and ``bst`` go to vss while their select is low (MKR, MKB).
- ``hb`` and ``hbs`` are parked on ``tail`` outside burst (MKHB, MKHBS),
  so the burst path's devices have no voltage across them and the boost
  switch between them changes nothing.
- ``ha`` is parked on ``tail`` in the low range through two series
  switches on ``burst_b`` and ``range_b`` (MKHA1, MKHA2). Their middle node
  ``hm`` goes to ``ha`` in the high range and to ``tail`` through MKHA3 on
  ``burst_on`` in burst, so it has a driven level in every range.
- ``qs`` goes to vss in the low range through MKQS1 and MKQS2, with the
  middle node ``qsm`` held in the same way by MKQS3.

All 39 points then converge in DC at tt, ff_hot and ff_wcs on the redrawn
core. The cost in the low range is given with the sign-off run in the
README. The core alone with its 40 nA load (``core_op``, ideal 4 nA bias)
draws 125.9 nA at ff_hot against 124.8 nA before (``signoff run
signoff/tonal_core.toml`` and ``signoff sim`` of the previous core).

Four other forms were tried and dropped:

- A NOR of ``range_on`` and ``burst_on`` driving single parking switches.
  Its own middle node was held by a third NMOS, but at tt all three
  low-range points and the high range at 5 uA fell back. With ``gshunt``
  stepped by hand, the solution had a turning point near 6.6e-10 S, where
  the receivers' 1 nA pull-ups sit near the NOR's threshold.
- A keeper on ``qc`` beside the one on ``qs``. The burst range at 50 uA then
  fell back at ff_hot and ff_wcs.
- Parks of 0.3u/2u, to limit what flows while a park overlaps its foot
  switch at a range change. With a 2u ``qs`` keeper as well, ``qs`` rose
  under the switches' leakage and the core drew 495 nA at ff_hot in
  ``core_op``. With the ``qs`` keeper short, ``core_op`` drew 159 nA at
  ff_hot and its DC point at ss_cold fell back to a state with the hold
  still engaged.
- The same long parks without the keepers on ``rst`` and ``bst``: the core
  drew 126 nA, but the high range at 100 nA, 200 nA and 5 uA fell back at
  tt, and the loop bench took the fallback four times at tt in the
  sign-off run.

``qc`` and ``hs`` are left without a switch. In the low range ``qc`` sits
within a few millivolts of ``ad`` through the follower's diode, and ``hs``
a little below ``tail`` through the 22 high-range units, each held by a
device in weak conduction at about 1e10 Ohm. ``hs`` cannot be parked on
``tail``, because the start-up boost pulls it to vss in the low range, and
a park there would short the tail.

9.3 First point of a DC sweep
=============================

``burst_dc`` at tt fell back at 5 uA and 1.08 V, and its fallback then
stopped too, so ngspice wrote no table for that load. The post read the
50 uA table alone and printed its figures. An operating point at the same
supply and load converged through gmin stepping, and so did the sweep with
100 iterations for its first point. ngspice gives an operating point 100
Newton iterations (itl1) but the first point of a DC sweep only 50 (itl2),
so ``signoff/tonal.toml`` now sets itl2 to 100. On the final core the
same first point still takes the fallback at tt, which now finds it. That
point converged as an operating point and as the first point of a
downward sweep, so the failure is marginal, and it stands on
``signoff/pending``. The posts now also demand exactly the tables that
each deck writes, so a case that writes none fails its bench.

9.4 Time step too small at the end of the boost
===============================================

With the nodes of note 9.2 held, the sign-off run at ss_cold still stopped
with "timestep too small" at ``vref`` in one accuracy sample (1.32 V, 0 C,
sample 5, 516 us), in ``startup`` on the 5 ms ramp (4.88 ms), in
``line_step`` 110 us after the falling edge, and in three of 30 model
samples, whose transient fallback stopped the same way. In the accuracy
run ``bal`` rose from 0.07 to 0.50 V over the last 1.5 us before the stop,
as the boost was about to end (plain ngspice on the run's deck with every
node saved). The boost inverter was a minimum inverter on ``bal``, so its
output fell within the solver's step once ``bal`` crossed its threshold,
and the switches it drives release ``hs`` and ``hb`` at once.

The inverter's NMOS now sinks through one 1u/10u unit on ``ib`` (MBNS), so
``boost`` falls at about 4 nA into its gate load, in about a microsecond.
The rising edge, which starts the boost, is unchanged. All six stopped
decks then ran to their end, on the extracted netlist with the sink added.
The sink also bounds the inverter's current to 4 nA while ``bal`` sits near
its threshold, the failure of note 1.3.

9.5 Operating points at ss_cold
===============================

At ss_cold the DC operating point still fails at every load and range, and
the simulator's transient fallback finds it. The hold's supply divider
causes most of it. Its four 1u/10u PMOS diodes carry 115 pA at ss, 0 C and
1.08 V, against 3.4 nA at tt and 38 nA at ff_hot (plain ngspice on the
stack alone), so ``tap``, ``sv1`` and ``sv3`` are held at about 3e8 Ohm.
During gmin and source stepping ``tap`` is dragged below ``vref`` and
crosses it again late in the stepping, and there the hold's comparator
switches the pass gate between its hold and the loop, a step in the
solution that neither method follows. With ``gshunt`` stepped by hand the
solution was dead (``vout`` near 0 V) down to 3e-10 S and regulating at
1e-10 S. With ``tap`` driven by an ideal half of ``vdd``, 10 of the 13
points converged in DC. Larger divider devices would raise the ff_hot
current in proportion, so the divider was kept, and the benches that need
the fallback at ss_cold are listed on ``signoff/pending`` with this cause.

9.6 Select-switch faults moved to the core's own row
=====================================================

The planted faults that drive the range switch from ``range_b`` and the
burst foot from ``burst_b`` were aimed at ``iq_step_full`` and
``iq_step_burst``. With the parks of note 9.2, each slip closes a foot
whose node is parked on ``tail`` in the low range, so the tail is pulled to
vss and the output leaves its window (0.642 V at tt in ``iq``). Every
regulator bench then refuses the point and prints no figure, which signoff
counts as an error, not as a caught fault. Both faults are now aimed at
``core_vout`` in ``signoff/tonal_core.toml``, which reads the core's
output in one operating point a corner and prints it whatever its level.
They are caught with 0.708 and 0.865 V at ff_hot.

9.7 Supply-step figures voided at an unsettled corner
=====================================================

The ``line_step`` post judged settling before it printed anything, and it
raised when the low range had not settled before the falling edge, so the
corner printed no figure at all. It now prints the output's extremes
first. An edge after which the output is still outside the band or still
moving at the next edge gets the whole window as its settling time, and
the edges are 600 us apart, so such a case reads as a failing number above
the 500 us limit.

9.8 Range change inside the accuracy run
========================================

With the nodes of note 9.2 held, accuracy runs still stopped with
"timestep too small" 30 ns into the change from the low to the high range
(one of 360 at tt, 0 C, 1.08 V, sample 6, and three at ff_hot). Every node
of the core was still at that instant, and the step had just dropped from
10 us to 10 ns at the select edge. Lengthening any one of the parks, or the
``qs`` keeper alone, removed the stop in that sample, so it is marginal and
its cause was not found. ``accuracy`` now powers up each range on its own
(1.3 ms each), because the output level is its figure. The range change
itself is judged by ``range``, with 100 ns edges, at every corner.

The power-up transients then stopped in one of 360 runs at ss_cold (0 C,
1.08 V, 613 us into the low range's record, with every node moving
smoothly), and in two with a 5 us step limit. With a 2 us step limit, the
startup bench's own, all 360 runs end (``signoff sim signoff/tonal.toml
accuracy --corner C --samples 30`` at tt, ss_cold and ff_hot).

A 1 pF capacitance on the bench's reference line was tried first, since
every stop names ``vref``. In the sign-off run of that change it moved the
stops to ``loop`` and the model at ss_cold, so it was not kept.

9.9 Model starts at ss_cold
===========================

In 3 or 4 of the 30 model samples at ss_cold a closed-loop start failed:
its DC point failed, and the transient fallback from a supply step then
stopped with "timestep too small". A fallback that ramps the supplies
(``optran`` with a 10 us ramp) passed in those samples, but in a DC sweep
it left every point after the first at zero supply, and in the open-loop
benches it returned states that do not regulate, so it was not kept. The
transistors' line case now starts its sweep from the low range's
closed-loop point at 1.08 V and 100 nA, passed as nodesets. A closed-loop
start whose DC point and fallback both fail is taken from a power-up
transient instead (``benches/model_power.sp``, the startup bench's 10 us
ramp and time step). Its state is only a start: the open-loop deck must
still converge from it in DC, with the release node high and a real loop
gain at 1 mHz, or the run fails.

