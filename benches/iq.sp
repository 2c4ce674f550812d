TONAL iq: quiescent current at each range's minimum load
* ==============================================================================
* iq.sp                    Quiescent current, supply less load
* ==============================================================================
* The range driver has its own supply, so vsup carries the regulator alone.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f

vsup     vdd       0    {vdd}
vlogic   vlogic    0    {vdd}
vsel     sel_b     0    pwl(0 {vdd} 0.6m {vdd} 0.6001m 0)
vburst   burst_b   0    {vdd}
viset    iset      0    pwl(0 40n 0.6m 40n 0.601m 500n)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd) i(vsup) v(iset)
tran 1u 1.2m 0 2u
wrdata iq.txt v(vout) v(xdut.xcore.release) v(vdd) i(vsup) v(iset)
.endc
.end
