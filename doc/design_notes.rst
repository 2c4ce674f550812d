.. ============================================================================
.. design_notes.rst         Design failures met, with cause and fix
.. ============================================================================

===================
1. TONAL design notes
===================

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
(sign-off run on the schematic). The plan's 50 degree budget for extraction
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

1.7 Amplifier gain below the plan
=================================

The amplifier gain is 41 (32 dB) at tt in the ``openloop`` bench, against the
plan's 150 (``signoff sim`` on the schematic). The L=2u NMOS pair has gm/gds
of about 40 at 3.5 nA a side, and longer channels help little (49 at 4u, 73
at 8u, plain ngspice on single devices at tt). Every locked row is met
with this gain (line regulation 0.14 mV worst, sign-off run), so the gap is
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
