TONAL burst_dc: burst output over the supply at 5 and 50 uA
* ==============================================================================
* burst_dc.sp              Burst output level and line regulation
* ==============================================================================

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f iload=5u

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    1
vburst   burst_in  0    0
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
foreach il 5u 50u
  alterparam iload = $il
  reset
  dc vsup 1.08 1.32 0.02
  wrdata burst_dc_{$il}.txt v(vout) v(xdut.xcore.release) v(vdd)
end
.endc
.end
