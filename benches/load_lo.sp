TONAL load_lo: low range 50 to 100 to 50 nA with 1 us edges
* ==============================================================================
* load_lo.sp               Low-range load step
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    1
vburst   burst_in  0    1
viset    iset      0    pwl(0 50n 0.2m 50n 0.201m 100n 1.0m 100n 1.001m 50n)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* no external capacitance, then the largest allowed
tran 0.5u 1.8m 0 1u
wrdata load_lo_c0.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 0.5u 1.8m 0 1u
wrdata load_lo_c1.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
