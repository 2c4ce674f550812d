TONAL accuracy: output at both ranges' load ends
* ==============================================================================
* accuracy.sp              Output at the load ends of both ranges
* ==============================================================================
* Each range has its own transient from power-up: the low range at 40 and
* 100 nA, the high range at 0.5 and 5 uA. A DC sweep of the drawn core needs
* the simulator's transient fallback at almost every corner and sample, which
* costs several times this run. The range change is judged by the range
* bench; inside this run its select edge stopped the simulator in one of 360
* samples (design note 9.8).

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 ilight=40n iheavy=100n tedge=1.001m

vsup     vdd       0    pwl(0 0 10u {vdd})
vlogic   vlogic    vout 0
vburst   burst_in  0    1
vsel     sel_in    0    {sel}
viset    iset      0    pwl(0 {ilight} 1.0m {ilight} {tedge} {iheavy})

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
tran 2u 1.3m 0 2u
wrdata accuracy_lo.txt v(vout) v(xdut.xcore.release) v(vdd)

alterparam sel = 0
alterparam ilight = 500n
alterparam iheavy = 5u
alterparam tedge = 1.05m
reset
tran 2u 1.3m 0 2u
wrdata accuracy_hi.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
