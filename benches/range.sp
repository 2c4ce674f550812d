TONAL range: range change at 100 nA, low to high to low
* ==============================================================================
* range.sp                 Output movement on a range change
* ==============================================================================
* The select is driven from the vout domain with and without external
* capacitance, and once from a logic supply at vdd.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f from_vdd=0

vsup     vdd       0         {vdd}

* driving domain: vout, or a supply of its own at vdd through a 1 ohm link
vlogic   logic_dd  0         {vdd}
rvout    vlogic    vout      {from_vdd > 0.5 ? 1e12 : 1}
rvdd     vlogic    logic_dd  {from_vdd > 0.5 ? 1 : 1e12}

vsel     sel_in    0         pwl(0 1 0.2m 1 0.2001m 0 0.8m 0 0.8001m 1)
vburst   burst_in  0         1
viset    iset      0         100n

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
tran 0.5u 1.4m 0 1u
wrdata range_vout_1f.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 20p
reset
tran 0.5u 1.4m 0 1u
wrdata range_vout_20p.txt v(vout) v(xdut.xcore.release) v(vdd)
alterparam cext = 1f
alterparam from_vdd = 1
reset
tran 0.5u 1.4m 0 1u
wrdata range_vdd_1f.txt v(vout) v(xdut.xcore.release) v(vdd)
.endc
.end
