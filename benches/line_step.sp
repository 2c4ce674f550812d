TONAL line_step: supply steps 1.08 to 1.32 V and back with 10 us edges
* ==============================================================================
* line_step.sp             Output through fast supply steps
* ==============================================================================
* sel = 1 is the low range at 40 nA, sel = 0 the high range at 500 nA. The
* supply rises at 0.7 ms and falls at 1.3 ms, so each edge has 600 us to
* settle. The selects come from the output domain.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload='sel > 0.5 ? 40n : 500n'

vsup     vdd       0    pwl(0 0 10u 1.08 0.70m 1.08 0.71m 1.32 1.30m 1.32 1.31m 1.08)
vlogic   vlogic    vout 0
vsel     sel_in    0    {sel}
vburst   burst_in  0    1
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)

foreach sel 1 0
  foreach cx 1f 20p
    alterparam sel = $sel
    alterparam cext = $cx
    reset
    tran 1u 1.9m 0 2u
    wrdata line_step_{$sel}_{$cx}.txt v(vout) v(xdut.xcore.release) v(vdd)
  end
end
.endc
.end
