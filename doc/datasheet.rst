.. ============================================================================
.. datasheet.rst            TONAL two-range 0.6 V nanopower LDO
.. ============================================================================

======================================================
TONAL: two-range 0.6 V nanopower low-dropout regulator
======================================================

1. Description
==============

TONAL regulates 0.600 V from a 1.08 to 1.32 V supply for the always-on
domain of a wearable biosignal chip. It is built on IHP SG13G2 with sg13_lv
devices only and draws 67 nA in its low range at tt (section 4). The low
range holds loads of 40 to 100 nA, the high range 0.5 to 5 uA and the burst
range 5 to 50 uA for a radio. Two select pins, which accept a high of
``vout`` or ``vdd``, choose the range, and the macro needs no clock.

The loop is a two-stage Miller loop. A weak-inversion NMOS pair with a PMOS
mirror load drives the gate of a PMOS pass device, Rz and Cc run from the
output to that gate, and a 5/6 rhigh divider closes the loop against a 0.5 V
reference from outside. The range pin scales the amplifier's tail current
with the load, so the crossover keeps its place below the output pole in
each range. In the high and burst ranges the switched part of the tail
follows the square root of the pass current, so light loads cross like the
low range, and in the burst range a ceiling of about 1 uA limits it. A hold keeps the pass gate at ``vdd``
until the supply is above about 0.95 V and for about 200 us after, which
covers supply ramps of 10 us to 5 ms and supply dips.

The block diagram below shows the cells. ``tonal_core`` is drawn and
extracted; the bias, divider and output capacitor are simulated from their
schematics.

::

                       vdd to every block
  +------------+  ib  +--------------------- tonal_core ---------------------+
  | tonal_bias |----->| tonal_tail ----> tonal_ea ---- gate ----> tonal_pass  |--+--> vout
  | reference, |      |   ^  ^  ^ boost  (vref, vfb)   |                     |  |
  | start-up   |      |   |  |  +----- bal ------+     +-- tonal_miller -----|--+
  +------------+      | range_hi, gate replica         (Rz, Cc)             |  |
                      | hold: vdd/2 against vref, release timer, pull-up    |  |
                      +-----------------------------------------------------+  |
                                ^ vfb                                          |
                                +---- fb ---- tonal_divider (5 M over 25 M) ---+
                                              tonal_cout (50 pF) --------------+

2. Pins
=======

The macro has six pins, listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - input supply
   * - ``vss``
     - ground
     - 0 V
     - ground and substrate
   * - ``vref``
     - input
     - 0.5 V
     - reference, loaded by MOS gates only
   * - ``vout``
     - output
     - 0.600 V
     - regulated output, 50 pF on chip
   * - ``range_hi``
     - input
     - high of ``vout`` or ``vdd``
     - 0 selects the low range, 1 the high range
   * - ``burst``
     - input
     - high of ``vout`` or ``vdd``
     - 1 selects the burst range (5 to 50 uA), whatever ``range_hi`` is

3. Operating conditions
=======================

3.1 Absolute limits
-------------------

Every pin is limited by the sg13_lv devices' ratings in the kit's process
specification. No stress beyond the recommended conditions below has been
simulated or characterised for this macro, apart from the supply ramps and
dips of section 3.3.

3.2 Recommended conditions
--------------------------

The figures of section 4 hold over the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Maximum
     - Note
   * - Supply ``vdd``
     - 1.08 V
     - 1.32 V
     -
   * - Temperature
     - 0 C
     - 70 C
     -
   * - Reference ``vref``
     - 0.5 V
     - 0.5 V
     - benched through 100 kOhm
   * - Load, low range
     - 40 nA
     - 100 nA
     - no load reported, see section 7.2
   * - Load, high range
     - 0.5 uA
     - 5 uA
     - margin held down to 40 nA, see section 7.2
   * - Capacitance outside at ``vout``
     - 0
     - 20 pF
     - beyond the 50 pF on chip
   * - ``range_hi``, ``burst``
     - 0 V
     - ``vdd``
     - a high of 0.57 V or more and a low at vss (a low of 0.1 V can read as high at ff and 70 C)

3.3 Supply ramps and dips
-------------------------

The supply events below are covered by the ``startup`` and ``brownout``
benches in both ranges at every corner, with ``range_hi`` driven from the
``vout`` domain as on the chip.

.. list-table::
   :header-rows: 1

   * - Event
     - Cases
     - Loads
   * - Supply ramp from 0 V to ``vdd``
     - 10 us (also with 20 pF outside), 100 us, 300 us, 500 us, 1 ms, 5 ms
     - 40 nA low range, 500 nA high range
   * - Supply dip from ``vdd``: 10 us fall, 100 us held, 10 us rise
     - to 0.5 V and to 0 V
     - 100 nA low range, 5 uA high range

4. Electrical characteristics
=============================

Every figure below comes from the sign-off run of ``signoff/tonal.toml`` in
``.ci/run`` in a fresh clone of commit c2757fe (signoff 1.6c), which ended
SIGNOFF OPEN: every locked row is met, and the rows it missed stand on
``signoff/pending`` (section 8). The burst range's own figures are given in
the README's results section from the same run.
"Extracted" means that ``tonal_core`` was simulated from its drawn layout
with its wiring capacitance, and the bias, divider and output capacitor from
their schematics; "schematic" means a block simulated from its schematic
alone; "model" means a figure of ``tonal/model.py`` fed by that run's block
simulations. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs
passives), ff_hot (1.32 V, 70 C, bcs passives) and ff_wcs (1.32 V, 70 C, wcs
passives). The accuracy rows add 30 mismatch samples at each of the three
locked corners over 1.08 and 1.32 V and 0 and 70 C. Worst is over every
corner unless the condition says typical; for the 3-sigma rows the tt
column gives the worst of the tt grid.

The specification's limits and the figures against them are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 26 24 12 9 9 12 8

   * - Parameter
     - Condition
     - Limit
     - tt
     - Worst
     - Where
     - Source
   * - Output error
     - both ranges at minimum and maximum load
     - at most 30 mV
     - 3.67 mV
     - 4.07 mV
     - ss_cold
     - extracted
   * - Output, lowest
     - loads, supply and temperature, mean - 3 sigma of 30 samples
     - at least 0.570 V
     - 0.590 V
     - 0.589 V
     - ss_cold, 70 C, 1.08 V
     - extracted
   * - Output, highest
     - loads, supply and temperature, mean + 3 sigma of 30 samples
     - at most 0.630 V
     - 0.605 V
     - 0.605 V
     - ss_cold, 70 C, 1.08 V
     - extracted
   * - Line regulation
     - 1.08 to 1.32 V, low range, 100 nA
     - at most 10 mV
     - 0.14 mV
     - 0.35 mV
     - ff_hot
     - extracted
   * - Load step, low range
     - 50 to 100 to 50 nA, 1 us edges, deviation
     - at most 100 mV
     - 13.1 mV
     - 13.9 mV
     - ff_wcs
     - extracted
   * - Settling, low range
     - same step, to within 5 mV
     - at most 500 us
     - 111 us
     - 123 us
     - ss_cold
     - extracted
   * - Load step, high range
     - 2.5 to 5 to 2.5 uA, 50 us ramps, deviation
     - at most 100 mV
     - 13.6 mV
     - 15.1 mV
     - ss_cold
     - extracted
   * - Range change
     - at 100 nA, both directions
     - at most 30 mV
     - 4.28 mV
     - 12.8 mV
     - ff_hot
     - extracted
   * - Quiescent current, low range
     - typical, 1.2 V, 27 C, 40 nA load
     - at most 150 nA
     - 65.6 nA
     - 65.6 nA
     - tt
     - extracted
   * - Quiescent current, high range
     - typical, 1.2 V, 27 C, 0.5 uA load
     - at most 500 nA
     - 86.2 nA
     - 86.2 nA
     - tt
     - extracted
   * - Phase margin
     - low range 40 and 100 nA, high range 0.5 and 5 uA
     - at least 45 deg
     - 55.8 deg
     - 47.9 deg
     - ff_wcs
     - extracted
   * - Time to regulation
     - 10 us supply ramp
     - at most 1000 us
     - 479 us
     - 577 us
     - ss_cold
     - extracted
   * - Reference start-up
     - 10 us supply ramp
     - at most 500 us
     - 81.5 us
     - 85.5 us
     - ss_cold
     - schematic
   * - Model line agreement
     - model against transistors, 1 is the 25 % or 1 mV bound
     - at most 1
     - 0.003
     - 0.074
     - ff_wcs
     - model and extracted
   * - Supply rejection (stretch)
     - 10 kHz, low range
     - at least 20 dB
     - 1.12 dB
     - 0.29 dB, missed
     - ff_hot
     - extracted
   * - Output noise (stretch)
     - 10 Hz to 100 kHz
     - at most 100 uV
     - 56.8 uV
     - 61.9 uV
     - ff_hot
     - model
   * - Core area
     - drawn ``tonal_core``
     - reported
     - 15,487 um2
     -
     -
     - drawn

The project's own rows guard the range switch, the loop's place below the
output pole, power-up, supply dips, light loads and the model. The table
below gives them from the same run; the row marked open stands on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 14 8

   * - Own row
     - Limit
     - tt
     - Worst
     - Where
     - Source
   * - Quiescent step, low to high range, 500 nA (open)
     - at least 50 nA
     - 20.6 nA
     - 14.3 nA
     - ss_cold
     - extracted
   * - Quiescent step, low to high range, 50 uA
     - at least 60 nA
     - 95.1 nA
     - 71.9 nA
     - ss_cold
     - extracted
   * - Quiescent step, high range to burst, 50 uA
     - at least 50 nA
     - 121.7 nA
     - 80.7 nA
     - ss_cold
     - extracted
   * - Low-range quiescent current, every corner
     - at most 150 nA
     - 65.6 nA
     - 131.8 nA
     - ff_hot
     - extracted
   * - Crossover over output pole, low range, 40 nA
     - at most 0.87
     - 0.45
     - 0.63
     - ff_wcs
     - extracted
   * - Crossover over output pole, high range, 500 nA
     - at most 0.87
     - 0.09
     - 0.16
     - ff_wcs
     - extracted
   * - Output peak, supply ramps of 10 us to 5 ms
     - at most 0.66 V
     - 0.628 V
     - 0.636 V
     - ff_hot
     - extracted
   * - Regulation after vdd reaches 1.08 V, ramps of 10 us to 5 ms
     - at most 1000 us
     - 348 us
     - 432 us
     - ss_cold
     - extracted
   * - Output peak through a dip to 0.5 V or 0 V
     - at most 0.66 V
     - 0.612 V
     - 0.623 V
     - ff_hot
     - extracted
   * - Regulation after vdd returns to 1.08 V
     - at most 1000 us
     - 438 us
     - 513 us
     - ss_cold
     - extracted
   * - Phase margin, high range at 100 nA
     - at least 30 deg
     - 65.3 deg
     - 54.6 deg
     - ff_hot
     - extracted
   * - Phase margin, high range at 40 nA
     - at least 30 deg
     - 50.9 deg
     - 41.3 deg
     - ff_wcs
     - extracted
   * - Phase margin, low range with no load outside (reported)
     - none
     - 30.1 deg
     - 28.2 deg
     - ss_cold
     - extracted
   * - Model line figure over the transistors'
     - 0.5 to 2
     - 1.02
     - 1.00 to 1.24
     - ss_cold, ff_wcs
     - model and extracted
   * - Model's lowest output, mean - 3 sigma of 30 samples
     - at least 0.570 V
     - 0.588 V
     - 0.587 V
     - ss_cold
     - model
   * - Model's highest output, mean + 3 sigma of 30 samples
     - at most 0.630 V
     - 0.605 V
     - 0.605 V
     - ff_wcs
     - model

The loop, load-step, range and 10 us start-up figures are the worse of the
runs with 1 fF and with 20 pF outside. Over the supply and temperature grid
the model's window stays within 0.590 to 0.605 V with 3 sigma at every
corner, and its noise agrees with the closed regulator's ``.noise`` within
0.5 % (``doc/model_record.rst``, made by ``make records`` at commit
14e3b54, before the burst range; it was not made again for this run).

5. Typical curves
=================

The curves below are generated by ``tonal/curves.py`` (``make curves``)
from the tables of the sign-off run of ``signoff/tonal.toml`` at commit
83e0759, on the extracted core, before the burst range. They were not made
again for the run of section 4. Each figure names its run in its footer.

.. figure:: curves/load_steps.png

   Load steps at tt: low range 50 to 100 to 50 nA with 1 us edges, and high
   range 2.5 to 5 to 2.5 uA with 50 us ramps, with 1 fF and 20 pF outside.

.. figure:: curves/loop_gain.png

   Loop gain and phase at tt at the four locked loads, with 1 fF outside
   (solid) and 20 pF (dashed).

.. figure:: curves/supply_rejection.png

   Supply rejection in the low range at 40 and 100 nA at the four corners.

.. figure:: curves/startup.png

   Start-up at tt from supply ramps of 10 us to 5 ms, low range at 40 nA and
   high range at 500 nA.

.. figure:: curves/output_over_load.png

   Output over load in both ranges: mean and spread of the 30 mismatch
   samples over the supply and temperature grid at each locked corner.

.. figure:: curves/noise_density.png

   Output noise density at tt from the model, low range at 100 nA and high
   range at 5 uA.

6. Layout and area
==================

``tonal_core`` is drawn by a Magic script (``layout/tonal_core.tcl``) in
three bands. The amplifier band holds the input pair as a two-dimensional
common centroid with end dummies and the interdigitated mirror in one
n-well. The tail band holds the 28 tail units in rows of equal pitch with
the diode at the centre. The output band holds the pass device, the hold and
the Miller network with Cc's bottom plate on ``vout``. Every N+ area lies
within 20 um of a substrate tie, and wide metal keeps the kit's spacing,
both measured in full by ``layout/check_rules.py``.

The sizes of the drawn core and of the cells that are not drawn are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Source
   * - ``tonal_core``
     - 127.3 x 121.7 um, 15,487 um2
     - drawn, DRC clean with the kit's decks, LVS match (108 devices, 8
       ports), 694 fF of extracted wiring
   * - ``tonal_cout``
     - six MIM squares of 74.5 um, 33,300 um2 of MIM
     - schematic, not drawn
   * - ``tonal_divider``
     - six rhigh units of 0.5 um by 34 runs of 49 um
     - schematic, not drawn
   * - ``tonal_bias``
     - 34 MOS devices, the longest 0.3 um by 54 um
     - schematic, not drawn

.. figure:: tonal_core_layout.png

   The drawn ``tonal_core`` (``make plots``).

7. Application notes
====================

The figures in these notes come from the sign-off run of section 4, on the
extracted core.

7.1 Range sequencing
--------------------

Raise ``range_hi`` before the load rises above 100 nA, and lower it only
after the load has fallen to 100 nA or less. A change of range at 100 nA
moves the output by at most 12.8 mV. The high range keeps at least
41.3 degrees of phase margin down to 40 nA, so ``range_hi`` may rise before
the active load starts. The high range adds 14.3 nA or more of
quiescent current.

7.2 Light loads
---------------

With the divider as its only load, the low range has a phase margin of
28.2 degrees at worst over the sign-off corners (ss_cold, extracted core,
sign-off run of section 4) and 26.0 degrees at the ss_hot crossing (ss,
1.08 V, 70 C, wcs passives, extracted core, ``make crossings``). That case
is reported and not specified. Below 0.5 uA the high range's tail follows a
1/100 replica of the pass current through a square-root follower: 54.6
degrees at 100 nA and 41.3 degrees at 40 nA.

7.3 Start-up and brown-out
--------------------------

The pass gate is held at ``vdd`` until the supply passes about 0.95 V and
for about 200 us after. From a 10 us ramp the output is in regulation within
577 us, and for ramps of 10 us to 5 ms within 432 us of the supply
reaching 1.08 V, with a peak of at most 0.636 V. After a 100 us dip to
0.5 V or 0 V the output returns within 513 us of the supply reaching
1.08 V again, with a peak of 0.623 V. Below about 0.95 V the output is
not regulated, and the macro has no brown-out flag.

7.4 Output capacitance
----------------------

The macro holds 50 pF at ``vout``. At most 20 pF more may be placed in the
user's domain; every loop, load-step, range-change and 10 us start-up
figure above is the worse of the runs with 1 fF and with 20 pF outside.

7.5 Reference and supply
------------------------

``vref`` drives MOS gates only and was benched through 100 kOhm. The output
is 1.2 times ``vref``, and the reference's own noise reaches the output at
that gain. Supply ripple above a few kilohertz passes to the output almost
unattenuated (section 5), so a supply with ripple near 10 kHz needs its own
filter.

8. Verification status
======================

In the CI run of section 4, ``signoff/tonal.toml`` ends SIGNOFF OPEN: every
locked row is met at every corner and sample, its two planted faults are
caught (the reference's start-up injector left out, and the divider's top
unit at twice its length), and every row it misses stands on
``signoff/pending``. ``signoff/tonal_core.toml`` ends SIGNOFF PASS with
DRC, LVS, extraction, its own row and three planted faults (a missing via
on the pass gate, and the range and burst foot switches driven from the
wrong phase).

The items below are open and listed on ``signoff/pending``.

- Supply rejection at 10 kHz, a stretch row, is 0.29 dB against 20 dB.
  Above the crossover Cc holds the gate to ``vout``, and 20 dB would need
  about 130 pF from the gate to ``vdd`` or 700 pF at ``vout``.
- The amplifier's gain is 23.6 to 34.4 dB against a target of 43.5 dB. Every
  row is met with it.
- The kit's DRC deck checks LU.b and the wide-metal spacing only in part,
  so ``layout/check_rules.py`` measures both in full.
- At ff, 0 C and 1.32 V the schematic core shows a DC loop gain of the wrong
  sign in the high range at 100 nA; the extracted core does not.
- The burst range is built and regulates, but its sequence misses its
  deviation, settling and leaving rows, so the third range is not
  finished. The brown-out flag is not built.
- Fast supply steps carry the output to 0.389 and 0.808 V against 0.540 to
  0.660 V.
- The high range's quiescent step at 500 nA is 14.3 nA against 50 nA,
  because the square-root follower puts little tail into it.
- At ss_cold most benches reach their DC point only through the simulator's
  transient fallback, because the hold's supply divider carries 115 pA
  there, and so does the first point of ``burst_dc`` at tt.

signoff labels every row of ``signoff/tonal.toml`` "on the schematic" because
``tonal_bias``, ``tonal_divider`` and ``tonal_cout`` have no layout, and its
note names those three cells and the kit's inverter that drives ``range_hi``
in the testbenches. ``tonal_core`` is simulated from its extracted layout in
every row.
