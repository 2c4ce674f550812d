TONAL load_hi: high range 2.5 to 5 to 2.5 uA with 50 us ramps
* ==============================================================================
* load_hi.sp               High-range load step
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    0
vburst   burst_in  0    1
viset    iset      0    pwl(0 2.5u 0.1m 2.5u 0.15m 5u 0.5m 5u 0.55m 2.5u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* no external capacitance, then the largest allowed
tran 0.2u 0.9m 0 0.5u
wrdata load_hi_c0.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 0.2u 0.9m 0 0.5u
wrdata load_hi_c1.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
