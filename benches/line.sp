TONAL line: supply sweep, low range, 100 nA
* ==============================================================================
* line.sp                  Line regulation
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    1
vburst   burst_in  0    1
viset    iset      0    100n

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
dc vsup 1.08 1.32 0.01
wrdata line.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
