# TONAL

TONAL is a two-range 0.6 V nanopower low-dropout regulator macro for the
always-on domain of a wearable biosignal chip, on IHP SG13G2 with sg13_lv
devices. The low range holds 40 to 100 nA, the high range 0.5 to 5 uA and
the burst range 5 to 50 uA for a radio, from a 1.08 to 1.32 V supply over 0
to 70 C, with a 0.5 V reference from outside.

The error amplifier is a single-stage NMOS pair with a PMOS mirror load, all
in weak inversion, so its gain does not depend on its tail current. The range
pin scales that tail. In the high and burst ranges the switched part of the
tail follows the square root of the pass current, so the light loads cross
like the low range and the follower's own loop stays below one, and in the
burst range a 1 uA ceiling limits it. The selects accept a high of `vout` or
`vdd`. A hold
keeps the pass gate at `vdd` until the supply is above about 0.95 V and for
about 200 us after, which covers supply ramps of 10 us to 5 ms and dips.

## 1. Block diagram

```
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
```

The macro has six pins, listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | input supply |
| `vss` | ground | 0 V | ground and substrate |
| `vref` | input | 0.5 V | reference, loaded by gates only |
| `vout` | output | 0.600 V | regulated output, 50 pF on chip, at most 20 pF more outside |
| `range_hi` | input | high of `vout` or `vdd` | 0 selects the low range, 1 the high range |
| `burst` | input | high of `vout` or `vdd` | 1 selects the burst range (5 to 50 uA), whatever `range_hi` is |

The loads that the loop bench covers are given below, with the margins of
the extracted core in the sign-off run of section 2. The low range is
specified from 40 nA. With no load outside its margin is reported only, and
the ss_hot crossing (ss, 1.08 V, 70 C, wcs passives, extracted core,
`make crossings`) gives 26.0 degrees there. The high range is specified from
0.5 uA, and it is held to at least 30 degrees down to 40 nA, so `range_hi`
may rise before the active load starts.

| Range | Specified load | Least load with a margin held by a row | Worst margin there |
|---|---|---|---|
| low | 40 to 100 nA | 40 nA (45 degrees) | 47.9 degrees, ff_wcs |
| low | none outside | reported | 28.2 degrees, ss_cold |
| high | 0.5 to 5 uA | 40 nA (30 degrees) | 41.3 degrees, ff_wcs |

## 2. Results

The figures below come from the sign-off run of `signoff/tonal.toml` in
`.ci/run` in a fresh clone of commit c2757fe with an empty HOME (signoff
1.6c), which took 20.7 minutes on 8 cores. That run ended SIGNOFF OPEN:
every locked row is met at every corner and sample, and every row it
missed stands on `signoff/pending` with its figure (the burst sequence,
the supply steps and the high range's quiescent step). `tonal_core` was
drawn and extracted with its wiring capacitance, and the bias, divider and
output capacitor were simulated from their schematics. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ff_hot (1.32 V, 70 C,
bcs passives) and ff_wcs (1.32 V, 70 C, wcs passives); the accuracy rows use
the three locked corners. Each figure is the worst over the corners unless
the row is typical only.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output error, both ranges, min and max load | at most 30 mV | 4.07 mV | ss_cold | extracted |
| Lowest output, mean - 3 sigma of 30 samples | at least 0.570 V | 0.589 V | ss_cold, 70 C, 1.08 V | extracted |
| Highest output, mean + 3 sigma of 30 samples | at most 0.630 V | 0.605 V | ss_cold, 70 C, 1.08 V | extracted |
| Line regulation, 1.08 to 1.32 V, 100 nA | at most 10 mV | 0.35 mV | ff_hot | extracted |
| Low-range step deviation, 50 to 100 nA | at most 100 mV | 13.9 mV | ff_wcs | extracted |
| Low-range settling to 5 mV | at most 500 us | 123 us | ss_cold | extracted |
| High-range step deviation, 2.5 to 5 uA | at most 100 mV | 15.1 mV | ss_cold | extracted |
| Range change at 100 nA | at most 30 mV | 12.8 mV | ff_hot | extracted |
| Quiescent current, low range, typical, 40 nA load | at most 150 nA | 65.6 nA | tt | extracted |
| Quiescent current, high range, typical, 0.5 uA load | at most 500 nA | 86.2 nA | tt | extracted |
| Phase margin at the four locked loads | at least 45 deg | 47.9 deg | ff_wcs | extracted |
| Time to regulation, 10 us supply ramp | at most 1000 us | 577 us | ss_cold | extracted |
| Reference start-up | at most 500 us | 85.5 us | ss_cold | schematic |
| Model line agreement | at most 1 | 0.074 | ff_wcs | model and extracted |
| Supply rejection at 10 kHz (stretch) | at least 20 dB | 0.29 dB, missed | ff_hot | extracted |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uV | 61.9 uV | ff_hot | model |
| Core area (reported) | none | 15,487 um2 | | drawn core |

The project's own rows are given in the following table from the same run.
The rows marked open stand on `signoff/pending`.

| Own row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Quiescent step, low to high range, 500 nA (open) | at least 50 nA | 14.3 nA | ss_cold | extracted |
| Quiescent step, low to high range, 50 uA | at least 60 nA | 71.9 nA | ss_cold | extracted |
| Quiescent step, high range to burst, 50 uA | at least 50 nA | 80.7 nA | ss_cold | extracted |
| Low-range quiescent current, every corner | at most 150 nA | 131.8 nA | ff_hot | extracted |
| Crossover over output pole, low range, 40 nA | at most 0.87 | 0.63 | ff_wcs | extracted |
| Crossover over output pole, high range, 500 nA | at most 0.87 | 0.16 | ff_wcs | extracted |
| Output peak, supply ramps of 10 us to 5 ms | at most 0.66 V | 0.636 V | ff_hot | extracted |
| Regulation after vdd reaches 1.08 V | at most 1000 us | 432 us | ss_cold | extracted |
| Output peak through a dip to 0.5 V or 0 V | at most 0.66 V | 0.623 V | ff_hot | extracted |
| Regulation after vdd returns to 1.08 V | at most 1000 us | 513 us | ss_cold | extracted |
| Lowest output, 10 us supply steps (open) | at least 0.540 V | 0.389 V | ss_cold | extracted |
| Highest output, 10 us supply steps (open) | at most 0.660 V | 0.808 V | ss_cold | extracted |
| Settling after a supply step (open) | at most 500 us | 600 us, unsettled | ss_cold | extracted |
| Phase margin, high range at 100 nA | at least 30 deg | 54.6 deg | ff_hot | extracted |
| Phase margin, high range at 40 nA | at least 30 deg | 41.3 deg | ff_wcs | extracted |
| Phase margin, high range at 200 and 300 nA | at least 30 deg | 65.4 deg | ff_hot | extracted |
| Phase margin, burst at 5 and 50 uA | at least 45 deg | 92.7 deg | ff_hot | extracted |
| Phase margin, burst at 40 nA, 300 nA and 1 uA | at least 30 deg | 34.4 deg | ff_wcs | extracted |
| Phase margin, low range, no load outside (reported) | none | 28.2 deg | ss_cold | extracted |
| Burst output, 5 and 50 uA, 1.08 to 1.32 V | 0.570 to 0.630 V | 0.591 to 0.598 V | ff_wcs, ss_cold | extracted |
| Burst line change at 50 uA | at most 10 mV | 2.58 mV | ff_hot | extracted |
| Entering burst at the sleep load | at most 30 mV | 4.84 mV | ff_hot | extracted |
| Burst sequence deviation (open) | at most 100 mV | 197 mV | ss_cold | extracted |
| Burst sequence settling (open) | at most 200 us | 353 us | ss_cold | extracted |
| Leaving burst (open) | at most 30 mV | 215 mV | tt | extracted |
| Ground current in burst at 50 uA, typical | at most 2500 nA | 914 nA | tt | extracted |
| Ground current, burst high at 100 nA, typical | at most 300 nA | 83.1 nA | tt | extracted |
| Model line figure over the transistors' | 0.5 to 2 | 1.00 to 1.24 | ss_cold, ff_wcs | model and extracted |
| Model's lowest output, mean - 3 sigma of 30 samples | at least 0.570 V | 0.587 V | ss_cold | model |
| Model's highest output, mean + 3 sigma of 30 samples | at most 0.630 V | 0.605 V | ff_wcs | model |

The loop, load-step, range, start-up and supply-step figures are the worse
of two runs, with no capacitance outside the macro and with 20 pF. Both
planted faults of the configuration were caught. No bench reached its
operating point through ngspice's transient fallback at tt, ff_hot or
ff_wcs, except the first point of `burst_dc` at tt. At ss_cold most benches
with a DC point need it, because the hold's supply divider carries only
115 pA there (design note 9.5); both cases stand on `signoff/pending`.

The low range's current has 0.02 nA at tt and 1.1 nA at ff_hot of the
switches that hold the tail's unused stacks (65.61 to 65.63 nA and 130.75 to
131.81 nA, `iq` on the extracted core before and after them).

Every row simulates `tonal_core` from its extracted layout, and
`tonal_bias`, `tonal_divider` and `tonal_cout` from their schematics,
because only the core is drawn. signoff labels a row of a configuration of
kind models "on the schematic" whenever one of its cells has no layout, and
its note names those three cells and the kit's inverter that drives
`range_hi` in the testbenches. The label therefore marks the blocks that are
not drawn, and it is the command's wording, not a fault.

`signoff run signoff/tonal_core.toml` ends SIGNOFF PASS in the same CI run:
DRC with the kit's decks, LVS (108 devices and 8 ports), extraction (694 fF
of wiring), the core's own operating-point row at the three locked corners,
its planted layout fault and the two select-switch faults. The corner
crossings are recorded in `doc/crossings.rst` (made before the burst
range), the model's long records in `doc/model_record.rst`, and the design
failures met in `doc/design_notes.rst`.

## 3. Model

`tonal/model.py` predicts the output from the reference, the amplifier's
offset and the divider's ratio, line and load regulation from the
amplifier's gain, the output stage and the amplifier's supply coupling, and
the output noise from the blocks' `.noise` densities shaped by the closed
loop. Its command bench, `tonal/model_bench.py`, measures those parameters
at each corner and mismatch sample with the loop opened at fb for AC only,
reading only ports and the labelled gate net, and runs the line bench's case
on transistors beside them. At ff_hot the model gives 2.60 mV of line
change against the transistors' 2.23 mV, and 66.5 uV of noise against the
closed regulator's 66.8 uV.

![Drawn tonal_core](doc/tonal_core_layout.png)

The picture of the drawn core is made by `make plots` from the mended GDS.

## 4. Use

`make` netlists the schematics, draws the core and runs every bench at tt
through `signoff sim`, then prints the results table. `make test` runs the
tests of the measurements and of the rule script, and then the whole
sign-off of each configuration in `signoff/`:

```
make
make test
```

`make layout` draws the core with Magic, mends its rhigh layers and checks
LU.b and the wide-metal spacing with `layout/check_rules.py`. The records
too long for CI are make targets whose results are committed, failures too:
`make crossings` runs the block benches at the corner crossings and writes
`doc/crossings.rst`, `make records` runs the model over the supply and
temperature grid and checks its noise against the transistors' in
`doc/model_record.rst`, and `make rhigh-noise` prints each rhigh unit's
thermal noise against 4kTR. After `make test`, `make curves` draws the
datasheet's curves in `doc/curves/` from that sign-off run. CI calls
`.ci/run`, which installs what the run needs and then calls `make test`;
it took 20.7 minutes on 8 cores in a fresh clone of commit c2757fe, and
21.5 and 24.2 minutes in fresh clones of commits 0c6cc05 and 55c7507,
which changed documents only, so the same work varies by about 3 minutes.

## 5. Tools

The project needs these tools on the path: xschem, ngspice 45, Magic, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and
the klayout module, and `signoff`. `signoff` is the project's sign-off tool. It judges
every row of the specification over the corners and the mismatch samples,
checks DRC and LVS of the drawn core, simulates its extracted netlist, and
plants the faults listed in the configurations. Only a run whose last line
is SIGNOFF PASS is signed off.

## 6. Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as schematics and symbols, and the script that types out `tonal_bias.sch` |
| `spice/` | the hand-written top, `tonal_ldo.spice` |
| `layout/` | the Magic script of the core, the rhigh mend, the rule script and the picture script |
| `benches/` | ngspice testbenches, the model's block decks, their shared fixture, and the configurations of the crossings and records |
| `tonal/` | the measurements (`measure.py`), the bench post-processing (`post.py`), the model (`model.py`) and its command bench (`model_bench.py`), the curves, and the runners of the crossings, records and rhigh noise check |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its curves, the design review, the design notes, the crossings, the model records and the core picture |
