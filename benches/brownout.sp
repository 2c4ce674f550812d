TONAL brownout: supply dips to 0.5 V and to 0 V for 100 us, both ranges
* ==============================================================================
* brownout.sp              Recovery from a supply dip
* ==============================================================================
* sel = 1 is the low range at 100 nA, sel = 0 the high range at 5 uA.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload='sel > 0.5 ? 100n : 5u' vdip=0.5

vsup     vdd       0    pwl(0 0 10u {vdd} 1.0m {vdd} 1.01m {vdip} 1.11m {vdip} 1.12m {vdd})
vlogic   vlogic    vout 0
vsel     sel_in    0    {sel}
vburst   burst_in  0    1
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.release) v(vdd)
foreach sel 1 0
  foreach dip 0.5 0
    alterparam sel = $sel
    alterparam vdip = $dip
    reset
    tran 1u 2.6m 0 2u
    wrdata brownout_{$sel}_{$dip}.txt v(vout) v(xdut.xcore.release) v(vdd)
  end
end
.endc
.end
