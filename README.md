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
| low | 40 to 100 nA | 40 nA (45 degrees) | 47.2 degrees, ff_wcs |
| low | none outside | reported | 27.9 degrees, ss_cold |
| high | 0.5 to 5 uA | 40 nA (30 degrees) | 36.1 degrees, ff_wcs |

## 2. Results

The burst range, the range receivers and the square-root follower were
added after the run below. The sign-off run of that change (fresh clone,
`.ci/run`, extracted core) ended SIGNOFF FAIL only on rows that are now on
`signoff/pending`: the burst sequence's deviation (180 to 197 mV), settling
(231 to 296 us) and leaving (131 to 157 mV), `iq_step` (14.5 to 34.4 nA),
the three `line_step` rows, and runs that stopped with "timestep too small"
or found no open-loop point (one accuracy sample, startup at ff_hot, ten
model samples at ss_cold). In that run the locked phase margin was 47.7
degrees worst (ff_wcs), the burst output 0.591 to 0.598 V with 2.6 mV of
line change, the burst range's margin at least 92.8 degrees at 5 and 50 uA
and 33.9 degrees at its light loads, and the low range drew 67.1 nA at tt
and 133.2 nA at ff_hot. Its figures replace the tables below once the open
rows are closed.

The figures below come from the sign-off run of `signoff/tonal.toml` at
commit 83e0759 (signoff 1.6c), which ended SIGNOFF PASS. `tonal_core` was
drawn and extracted with its wiring capacitance, and the bias, divider and
output capacitor were simulated from their schematics. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ff_hot (1.32 V, 70 C,
bcs passives) and ff_wcs (1.32 V, 70 C, wcs passives); the accuracy rows use
the three locked corners. Each figure is the worst over the corners unless
the row is typical only. The datasheet, `doc/datasheet.rst`, carries the
same figures with their conditions and typical values.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output error, both ranges, min and max load | at most 30 mV | 3.99 mV | ff_hot | extracted |
| Lowest output, mean - 3 sigma of 30 samples | at least 0.570 V | 0.588 V | ff_hot, 70 C, 1.08 V | extracted |
| Highest output, mean + 3 sigma of 30 samples | at most 0.630 V | 0.605 V | ss_cold, 70 C, 1.08 V | extracted |
| Line regulation, 1.08 to 1.32 V, 100 nA | at most 10 mV | 2.23 mV | ff_hot | extracted |
| Low-range step deviation, 50 to 100 nA | at most 100 mV | 14.4 mV | ff_wcs | extracted |
| Low-range settling to 5 mV | at most 500 us | 120 us | ss_cold | extracted |
| High-range step deviation, 2.5 to 5 uA | at most 100 mV | 6.13 mV | ss_cold | extracted |
| Range change at 100 nA | at most 30 mV | 3.34 mV | ff_hot | extracted |
| Quiescent current, low range, typical | at most 150 nA | 67.1 nA | tt | extracted |
| Quiescent current, high range, typical | at most 500 nA | 127.4 nA | tt | extracted |
| Phase margin at the four locked loads | at least 45 deg | 47.2 deg | ff_wcs | extracted |
| Time to regulation, 10 us supply ramp | at most 1000 us | 514 us | ss_cold | extracted |
| Reference start-up | at most 500 us | 85.5 us | ss_cold | schematic |
| Model line agreement | at most 1 | 0.374 | ff_wcs | model and extracted |
| Supply rejection at 10 kHz (stretch) | at least 20 dB | 0.50 dB, missed | ff_hot | extracted |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uV | 66.5 uV | ff_hot | model |
| Core area (reported) | none | 15,487 um2 | | drawn core |

The project's own rows were met in the same run.

| Own row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Quiescent step, low to high range | at least 50 nA | 56.2 nA | ss_cold | extracted |
| Low-range quiescent current, every corner | at most 150 nA | 132.9 nA | ff_hot | extracted |
| Crossover over output pole, low range, 40 nA | at most 0.87 | 0.65 | ff_wcs | extracted |
| Crossover over output pole, high range, 500 nA | at most 0.87 | 0.36 | ff_wcs | extracted |
| Output peak, supply ramps of 10 us to 5 ms | at most 0.66 V | 0.618 V | ff_hot | extracted |
| Regulation after vdd reaches 1.08 V | at most 1000 us | 383 us | ss_cold | extracted |
| Output peak through a dip to 0.5 V or 0 V | at most 0.66 V | 0.601 V | ss_cold | extracted |
| Regulation after vdd returns to 1.08 V | at most 1000 us | 460 us | ss_cold | extracted |
| Phase margin, high range at 100 nA | at least 30 deg | 46.8 deg | ff_hot | extracted |
| Phase margin, high range at 40 nA | at least 30 deg | 36.1 deg | ff_wcs | extracted |
| Phase margin, low range, no load outside (reported) | none | 27.9 deg | ss_cold | extracted |
| Model line figure over the transistors' | 0.5 to 2 | 0.99 to 1.17 | ss_cold, ff_wcs | model and extracted |
| Model's lowest output, mean - 3 sigma of 30 samples | at least 0.570 V | 0.591 V | ff_hot | model |
| Model's highest output, mean + 3 sigma of 30 samples | at most 0.630 V | 0.604 V | tt | model |

The loop, load-step, range and start-up figures are the worse of two runs,
with no capacitance outside the macro and with 20 pF. All three planted
faults of the configuration were caught. The run notes that several benches
reached their operating points only through ngspice's transient fallback.

Every row simulates `tonal_core` from its extracted layout, and
`tonal_bias`, `tonal_divider` and `tonal_cout` from their schematics,
because only the core is drawn. signoff labels a row of a configuration of
kind models "on the schematic" whenever one of its cells has no layout, and
its note names those three cells and the kit's inverter that drives
`range_hi` in the testbenches. The label therefore marks the blocks that are
not drawn, and it is the command's wording, not a fault.

`signoff run signoff/tonal_core.toml` ends SIGNOFF PASS: DRC with the kit's
decks, LVS (70 devices and 7 ports), extraction (511 fF of wiring), the
core's own operating-point row at the three locked corners, and its planted
layout fault. The corner crossings are recorded in `doc/crossings.rst`, the
model's long records in `doc/model_record.rst`, and the design failures met
in `doc/design_notes.rst`.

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
it took 32 minutes on 8 cores in a fresh clone of the commit that added the
burst range (over the 25 minute aim, design note 8).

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
