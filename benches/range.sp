TONAL range: range change at 100 nA, low to high to low
* ==============================================================================
* range.sp                 Output movement on a range change
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    0    {vdd}
vsel     sel_b     0    pwl(0 {vdd} 0.2m {vdd} 0.2001m 0 0.8m 0 0.8001m {vdd})
vburst   burst_b   0    {vdd}
viset    iset      0    100n

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* no external capacitance, then the largest allowed
tran 0.5u 1.4m 0 1u
wrdata range_c0.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 0.5u 1.4m 0 1u
wrdata range_c1.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
