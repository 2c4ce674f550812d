TONAL startup: supply ramps from 10 us to 5 ms in both ranges
* ==============================================================================
* startup.sp               Time to regulation from power-up
* ==============================================================================
* sel = 1 is the low range at 40 nA, sel = 0 the high range at 500 nA.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload='sel > 0.5 ? 40n : 500n' tramp=10u

vsup     vdd       0    pwl(0 0 {tramp} {vdd})
vlogic   vlogic    vout 0
vsel     sel_in    0    {sel}
vburst   burst_in  0    1
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

* 10 us ramp, with and without external capacitance
foreach sel 1 0
  foreach cx 1f 20p
    alterparam sel = $sel
    alterparam cext = $cx
    alterparam tramp = 10u
    reset
    tran 1u 2.2m 0 2u
    wrdata startup_{$sel}_10u_{$cx}.txt v(vout) v(xdut.xcore.release) v(vdd)
  end
end

* slow ramps, each followed by 2.2 ms at full supply
foreach sel 1 0
  foreach ramp 100u 300u 500u 1m 5m
    alterparam sel = $sel
    alterparam cext = 1f
    alterparam tramp = $ramp
    reset
    let tstop = $ramp + 2.2m
    tran 2u $&tstop 0 4u
    wrdata startup_{$sel}_{$ramp}_1f.txt v(vout) v(xdut.xcore.release) v(vdd)
  end
end
.endc
.end
