TONAL startup: 10 us supply ramp in both ranges
* ==============================================================================
* startup.sp               Time to regulation from power-up
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload=40n

vsup     vdd       0    pwl(0 0 10u {vdd})
vlogic   vlogic    0    pwl(0 0 10u {vdd})
vsel     sel_b     0    pwl(0 0 10u {vdd*sel})
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* low range at 40 nA, with and without external capacitance
tran 1u 2.2m 0 2u
wrdata startup_lo_c0.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 1u 2.2m 0 2u
wrdata startup_lo_c1.txt v(vout) v(xdut.xcore.release) v(vdd)

* high range at 500 nA
alterparam sel = 0
alterparam iload = 500n
alterparam cext = 1f
reset
tran 1u 2.2m 0 2u
wrdata startup_hi_c0.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 1u 2.2m 0 2u
wrdata startup_hi_c1.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
