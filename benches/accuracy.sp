TONAL accuracy: output at both ranges' load ends
* ==============================================================================
* accuracy.sp              Output at the load ends of both ranges
* ==============================================================================
* One transient from power-up takes the output at 40 and 100 nA in the low
* range and at 0.5 and 5 uA in the high range. A DC sweep of the drawn core
* needs the simulator's transient fallback at almost every corner and sample,
* which costs several times this run.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    pwl(0 0 10u {vdd})
vlogic   vlogic    vout 0
vburst   burst_in  0    1
vsel     sel_in    0    pwl(0 1 1.3m 1 1.3001m 0)
viset    iset      0    pwl(0 40n 1.0m 40n 1.001m 100n 1.3m 100n 1.31m 500n
+                           1.6m 500n 1.65m 5u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
tran 5u 1.9m 0 10u
wrdata accuracy.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
