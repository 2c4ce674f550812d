TONAL iq: quiescent current at each range's minimum load and in burst
* ==============================================================================
* iq.sp                    Quiescent current, supply less load
* ==============================================================================
* The selects are driven once from the vout domain, as on the chip, and once
* from a logic supply at vdd. The drivers' own draw from vout is metered by
* vdomain and counted with the load, so the figure is the regulator's alone.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f from_vdd=0

vsup     vdd       0         {vdd}

* driving domain: vout, or a supply of its own at vdd through a 1 ohm link
vlogic   logic_dd  0         {vdd}
vdomain  vout      link      0
rvout    vlogic    link      {from_vdd > 0.5 ? 1e12 : 1}
rvdd     vlogic    logic_dd  {from_vdd > 0.5 ? 1 : 1e12}

* low range 40 nA, high range 500 nA, burst at 100 nA and at 50 uA, then
* the low and the high range at 50 uA
vsel     sel_in    0         pwl(0 1 0.6m 1 0.6001m 0 1.2m 0 1.2001m 1 2.5m 1 2.5001m 0)
vburst   burst_in  0         pwl(0 1 1.25m 1 1.2501m 0 2.2m 0 2.2001m 1)
viset    iset      0         pwl(0 40n 0.6m 40n 0.601m 500n 1.2m 500n 1.201m 100n
+                                1.8m 100n 1.81m 50u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd) i(vsup) v(iset) i(vdomain)
tran 1u 2.8m 0 2u
wrdata iq_vout.txt v(vout) v(xdut.xcore.release) v(vdd) i(vsup) v(iset) i(vdomain)
alterparam from_vdd = 1
reset
tran 1u 2.8m 0 2u
wrdata iq_vdd.txt v(vout) v(xdut.xcore.release) v(vdd) i(vsup) v(iset) i(vdomain)
.endc
.end
