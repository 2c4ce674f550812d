TONAL openloop: core small-signal figures at each range's minimum load
* ==============================================================================
* openloop.sp              Pass gm, output pole and amplifier gain
* ==============================================================================
* The loop is closed for the operating point. Device figures come from the
* schematic instances, so the deck needs the schematic core. C_L and Cc are
* measured on spare copies of tonal_cout, tonal_divider and tonal_miller.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload='sel > 0.5 ? 40n : 500n'

vsup     vdd       0    {vdd}
vlogic   vlogic    0    {vdd}
vsel     sel_b     0    {vdd*sel}
viset    iset      0    {iload}

* spare passives for C_L and Cc
vcl      cl        0    dc 0.6 ac 1
xcl      cl        0                tonal_cout
xdl      cl        cl_fb  0         tonal_divider
vcc      cc        0    dc 0 ac 1
xcc      cc        0    0           tonal_miller

.control
set wr_singlescale
set wr_vecnames

* sel = 1 is the low range at 40 nA, sel = 0 the high range at 500 nA
foreach sel 1 0
  alterparam sel = $sel
  reset
  op
  let gm2      = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gm]
  let id2      = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[ids]
  let cgg2     = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgg]
  let gm1      = @n.xdut.xcore.xea.xm2a.nsg13_lv_nmos[gm] + @n.xdut.xcore.xea.xm2b.nsg13_lv_nmos[gm]
  let id1      = @n.xdut.xcore.xea.xm2a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xea.xm2b.nsg13_lv_nmos[ids]
  let gds1     = @n.xdut.xcore.xea.xm2a.nsg13_lv_nmos[gds] + @n.xdut.xcore.xea.xm2b.nsg13_lv_nmos[gds]
  let cdd1     = @n.xdut.xcore.xea.xm2a.nsg13_lv_nmos[cdd] + @n.xdut.xcore.xea.xm2b.nsg13_lv_nmos[cdd]
  let gm3      = @n.xdut.xcore.xea.xm3a.nsg13_lv_pmos[gm] + @n.xdut.xcore.xea.xm3b.nsg13_lv_pmos[gm]
  let id3      = @n.xdut.xcore.xea.xm3a.nsg13_lv_pmos[ids] + @n.xdut.xcore.xea.xm3b.nsg13_lv_pmos[ids]
  let gds4     = @n.xdut.xcore.xea.xm4a.nsg13_lv_pmos[gds] + @n.xdut.xcore.xea.xm4b.nsg13_lv_pmos[gds]
  let cdd4     = @n.xdut.xcore.xea.xm4a.nsg13_lv_pmos[cdd] + @n.xdut.xcore.xea.xm4b.nsg13_lv_pmos[cdd]
  let beta     = v(xdut.fb) / v(vout)
  let vo       = v(vout)
  let release  = v(xdut.xcore.release)
  let supply   = v(vdd)
  wrdata openloop_op_{$sel}.txt vo release supply gm2 id2 cgg2 gm1 id1 gds1 cdd1 gm3 id3 gds4 cdd4 beta
end

* capacitance of the spare passives at 1 kHz
ac lin 1 1k 1k
let c_load   = imag(-i(vcl)) / (2 * pi * 1k)
let c_miller = imag(-i(vcc)) / (2 * pi * 1k)
wrdata openloop_caps.txt c_load c_miller
.endc
.end
