TONAL burst: the radio's sequence in one transient
* ==============================================================================
* burst.sp                 Burst range entered, loaded, stepped and left
* ==============================================================================
* burst rises at the sleep load, the load ramps to 50 uA 100 us later, steps
* to 5 uA and back with 10 us edges, ramps back to the sleep load, and burst
* falls 100 us after that. Each load is held 250 us, so a settling time past
* the 200 us limit is still measured.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0         {vdd}
vlogic   vlogic    vout      0
vsel     sel_in    0         1
vburst   burst_in  0         pwl(0 1 0.1m 1 0.1001m 0 1.05m 0 1.0501m 1)
viset    iset      0         pwl(0 100n 0.2m 100n 0.21m 50u 0.45m 50u 0.46m 5u
+                                0.7m 5u 0.71m 50u 0.95m 50u 0.96m 100n)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* no external capacitance, then the largest allowed
tran 0.1u 1.35m 0 0.2u
wrdata burst_1f.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 0.1u 1.35m 0 0.2u
wrdata burst_20p.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
