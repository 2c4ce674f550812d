TONAL accuracy: load sweeps in both ranges
* ==============================================================================
* accuracy.sp              Output over load, both ranges
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    1
vburst   burst_in  0    1
viset    iset      0    40n

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* low range
dc viset 40n 100n 10n
wrdata accuracy_low.txt v(vout) v(xdut.xcore.release) v(vdd)

* high range
alter vsel dc = 0
dc viset 0.5u 5u 0.25u
wrdata accuracy_high.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
