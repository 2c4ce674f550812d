# TONAL

TONAL is a two-range 0.6 V nanopower low-dropout regulator macro for the
always-on domain of a wearable biosignal chip, on IHP SG13G2 with sg13_lv
devices. The low range holds 40 to 100 nA, the high range 0.5 to 5 uA, from a
1.08 to 1.32 V supply over 0 to 70 C, with a 0.5 V reference from outside.

The error amplifier is a single-stage NMOS pair with a PMOS mirror load, all
in weak inversion, so its gain does not depend on its tail current. The range
pin scales that tail, which keeps the Miller-compensated loop at a fixed
fraction of the output pole in both ranges.

## 1. Block diagram

```
                     vdd to every block
+------------+  ib  +--------------------- tonal_core ---------------------+
| tonal_bias |----->| tonal_tail ----> tonal_ea ---- gate ----> tonal_pass  |--+--> vout
| reference, |      |   ^     ^ boost   (vref, vfb)   |                     |  |
| start-up   |      |   |     +------ bal ------+     +-- tonal_miller -----|--+
+------------+      | range_hi                          (Rz, Cc)            |  |
                    +-------------------------------------------------------+  |
                              ^ vfb                                            |
                              +---- fb ---- tonal_divider (5 M over 25 M) -----+
                                            tonal_cout (50 pF) ----------------+
```

The macro has five pins, listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | input supply |
| `vss` | ground | 0 V | ground and substrate |
| `vref` | input | 0.5 V | reference, loaded by a gate only |
| `vout` | output | 0.600 V | regulated output, 50 pF on chip, at most 20 pF more outside |
| `range_hi` | input | CMOS at `vdd` | 0 selects the low range, 1 the high range |

## 2. Results

The figures below come from `signoff run signoff/tonal.toml` on the
schematic netlists of this commit (signoff 1.6c), at tt (1.2 V, 27 C),
ss_cold (1.08 V, 0 C, wcs passives) and ff_hot (1.32 V, 70 C, bcs passives).
Each is the worst over the corners unless the row is typical only. No layout
is drawn yet, so no figure comes from an extracted netlist.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output error, both ranges, min and max load | at most 30 mV | 2.59 mV | ss_cold | schematic |
| Lowest output, mean - 3 sigma of 30 samples | at least 0.570 V | 0.591 V | ss_cold, 70 C, 1.08 V | schematic |
| Highest output, mean + 3 sigma of 30 samples | at most 0.630 V | 0.607 V | ff_hot, 70 C, 1.08 V | schematic |
| Line regulation, 1.08 to 1.32 V, 100 nA | at most 10 mV | 0.14 mV | ss_cold | schematic |
| Low-range step deviation, 50 to 100 nA | at most 100 mV | 13.1 mV | ff_hot | schematic |
| Low-range settling to 5 mV | at most 500 us | 119 us | ss_cold | schematic |
| High-range step deviation, 2.5 to 5 uA | at most 100 mV | 5.7 mV | ss_cold | schematic |
| Range change at 100 nA | at most 30 mV | 5.0 mV | ff_hot | schematic |
| Quiescent current, low range | at most 150 nA | 53.2 nA | tt | schematic |
| Quiescent current, high range | at most 500 nA | 155.9 nA | tt | schematic |
| Phase margin at the four locked loads | at least 45 deg | 48.5 deg | ff_hot | schematic |
| Time to regulation, 10 us supply ramp | at most 1000 us | 258 us | ss_cold | schematic |
| Reference start-up | at most 500 us | 85.5 us | ss_cold | schematic |
| Supply rejection at 10 kHz (stretch) | at least 20 dB | 0.33 dB | ff_hot | schematic, missed |
| Model line agreement | at most 1 | not built | | |
| Output noise (stretch) | at most 100 uV | not built | | |

The loop, load-step, range and start-up figures are the worse of two runs,
with no capacitance outside the macro and with 20 pF. The verdict of that run
is SIGNOFF OPEN: every failing item is on `signoff/pending`, which also lists
the parts not built yet.

## 3. Use

`make` netlists the schematics and runs every bench at tt through
`signoff sim`, then prints the results table. `make test` runs the tests of
the measurements and the whole sign-off:

```
make
make test
```

CI calls `.ci/run`, which installs what the run needs and then calls
`make test`.

## 4. Tools

The project needs these tools on the path: xschem, ngspice 45, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`.
`signoff` is the project's sign-off tool. It judges every row of the
specification over the corners and the mismatch samples, and plants the
faults listed in `signoff/tonal.toml`. Only a run whose last line is
SIGNOFF PASS is signed off.

## 5. Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as schematics and symbols, and the script that types out `tonal_bias.sch` |
| `spice/` | the hand-written top, `tonal_ldo.spice` |
| `benches/` | ngspice testbenches and their shared fixture |
| `tonal/` | the measurements (`measure.py`) and the bench post-processing (`post.py`) |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
