TONAL core_op: operating point of the core alone, loop closed by an ideal divider
* ==============================================================================
* core_op.sp               Core operating point in an ideal loop
* ==============================================================================
* An ideal 5:6 divider closes the loop, so the core regulates vout on its own
* devices with the low range's minimum load.

xdut     vdd       0         ib    range_hi  vref  vfb   vout  burst  tonal_core

vsup     vdd       0    {vdd}
iib      vdd       ib   4n
vrange   range_hi  0    0
vburst   burst     0    0
vvref    vref      0    {vref}
efb      vfb       0    vout  0  0.8333
iload    vout      0    40n

.control
op
let vout_v    = v(vout)
let gate_v    = v(xdut.gate)
let tail_v    = v(xdut.tail)
let release_v = v(xdut.release)
let ib_v      = v(ib)
let supply_na = -i(vsup) * 1e9
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "tail_v = $&tail_v"
echo "release_v = $&release_v"
echo "ib_v = $&ib_v"
echo "supply_na = $&supply_na"
.endc
.end
