TONAL regulate: power-up, then both ranges at minimum and maximum load
* ==============================================================================
* regulate.sp              Main function in one transient
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

* supply, 10 us ramp, and the logic domain on vout
vsup     vdd       0    pwl(0 0 10u {vdd})
vlogic   vlogic    vout 0

* low range 40 nA, 100 nA, then high range 500 nA, 5 uA
vsel     sel_in    0    pwl(0 1 1.5m 1 1.5001m 0)
vburst   burst_in  0    1
viset    iset      0    pwl(0 40n 1.0m 40n 1.001m 100n 1.6m 100n 1.601m 500n 2.0m 500n 2.05m 5u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
tran 1u 2.5m 0 2u
wrdata regulate.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
