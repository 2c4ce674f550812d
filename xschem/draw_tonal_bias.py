# ==============================================================================
# draw_tonal_bias.py       Types out the tonal_bias schematic
# ==============================================================================
# tonal_bias.sch is this script's output: edit the sizes here and run it again
# (python3 xschem/draw_tonal_bias.py).

from pathlib import Path

out = []
def T(text, x, y, size=0.2):
    out.append('T {%s} %d %d 0 0 %s %s {}' % (text, x, y, size, size))
def N(x1, y1, x2, y2, net):
    out.append('N %d %d %d %d {lab=%s}' % (x1, y1, x2, y2, net))
def L(x, y, net, flip):
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, len(out), net))
def mos(kind, name, x, y, w, l, d, g, s, b):
    sym = 'sg13g2_pr/sg13_lv_%s.sym' % kind
    out.append('C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=1 m=1 model=sg13_lv_%s spiceprefix=X}' % (sym, x, y, name, l, w, kind))
    top, bottom = (d, s) if kind == 'nmos' else (s, d)
    N(x - 20, y, x - 50, y, g); L(x - 50, y, g, 0)
    N(x + 20, y - 30, x + 20, y - 50, top); L(x + 20, y - 50, top, 1)
    N(x + 20, y + 30, x + 20, y + 50, bottom); L(x + 20, y + 50, bottom, 1)
    N(x + 20, y, x + 50, y, b); L(x + 50, y, b, 1)

out.append('v {xschem version=3.4.7 file_version=1.2}')
out += ['G {}', 'K {}', 'V {}', 'S {}', 'E {}']
T('tonal_bias.sch  nanoamp reference with start-up', -200, -560, 0.4)
T('typed out by draw_tonal_bias.py, edit the script', -200, -510, 0.25)

# ports
for k, net in enumerate(['vdd', 'vss', 'ib']):
    y = -440 + 40 * k
    out.append('C {iopin.sym} -160 %d 0 1 {name=p%d lab=%s}' % (y, k + 1, net))
    N(-160, y, -100, y, net); L(-100, y, net, 1)

# self-cascode core
x0, y0 = 0, -200
mos('pmos', 'M1', x0, y0, '0.3u', '54u', 'scm_tap', 'scm_gate', 'vdd', 'vdd')
mos('pmos', 'M2', x0, y0 + 160, '0.3u', '32u', 'scm_gate', 'scm_gate', 'scm_tap', 'vdd')
T('self-cascode in moderate inversion sets ib', x0 - 60, y0 + 240)
T('L ratio 54:32 trims ib to 4 nA', x0 - 60, y0 + 260)

# weak-inversion pair
x1 = 300
mos('pmos', 'M3A', x1, y0, '1u', '4u', 'pair_gate', 'pair_gate', 'pair_stack', 'vdd')
mos('pmos', 'M3B', x1, y0 - 160, '1u', '4u', 'pair_stack', 'pair_gate', 'vdd', 'vdd')
for k, tag in enumerate('ABCD'):
    mos('pmos', 'M4' + tag, x1 + 200 + 200 * k, y0 + 160, '1u', '4u', 'mirror_gate', 'pair_gate', 'scm_tap', 'vdd')
T('two in series against four in parallel', x1 - 60, y0 + 240)
T('8:1 density at 2:1 current gives the PTAT drop', x1 - 60, y0 + 260)

# output
x2 = 1300
mos('pmos', 'MO1', x2, y0 - 160, '1u', '4u', 'out_stack', 'pair_gate', 'vdd', 'vdd')
mos('pmos', 'MO2', x2, y0, '1u', '4u', 'ib', 'pair_gate', 'out_stack', 'vdd')
T('copy of the M3 stack, 4 nA', x2 - 60, y0 + 80)

# nmos mirror, short top device over a long one
y1 = 300
for k, (tag, top) in enumerate([('D', 'mirror_gate'), ('A', 'scm_gate'), ('B', 'pair_gate'), ('C', 'pair_gate')]):
    xx = 200 * k
    mid = 'sink_%s' % tag.lower()
    mos('nmos', 'MN%sT' % tag, xx, y1, '0.2u', '3u', top, 'mirror_gate', mid, 'vss')
    nodes = [mid] + ['%s_%d' % (mid, k) for k in (1, 2, 3)] + ['vss']
    for k in range(4):
        mos('nmos', 'MN%sB%d' % (tag, k + 1), xx, y1 + 160 * (k + 1), '0.2u', '20u',
            nodes[k], 'mirror_gate', nodes[k + 1], 'vss')
T('4 x 20u in series keeps the diode above 4 kT/q at ff 70 C', -60, y1 + 800)
T('no single 80u unit: its channel charge lifts sink_x past vdd at power-up', -60, y1 + 820)
T('3u top device shields the series units from its drain', -60, y1 + 840)

# start-up
x3 = 1000
mos('pmos', 'MS2', x3, y1 - 100, '1u', '4u', 'sense', 'pair_gate', 'vdd', 'vdd')
mos('nmos', 'MS3', x3, y1 + 60, '0.15u', '10u', 'sense', 'vss', 'vss', 'vss')
mos('pmos', 'MS1', x3 + 250, y1 - 100, '0.15u', '10u', 'mirror_gate', 'sense', 'vdd', 'vdd')
mos('pmos', 'MS4', x3 + 250, y1 + 120, '2u', '2u', 'vss', 'sense', 'vss', 'vss')
T('MS3 L=10u, leakage pull-down only', x3 - 60, y1 + 200)
T('MS1 W=0.15u L=10u limits the kick', x3 - 60, y1 + 220)
T('MS4 in accumulation holds sense low during the ramp', x3 - 60, y1 + 240)
T('with little gate leakage', x3 - 60, y1 + 260)

(Path(__file__).parent / 'tonal_bias.sch').write_text('\n'.join(out) + '\n')
