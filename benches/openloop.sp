TONAL openloop: crossover over output pole at each range's minimum load
* ==============================================================================
* openloop.sp              Loop ratio and stage gains from port ratios
* ==============================================================================
* The loop is broken at fb as in the loop bench, and only ports and the
* labelled gate net are read, so the schematic and the extracted core are
* measured alike. The output pole is taken where the loop phase has fallen
* to -135 degrees.

.include $ROOT/benches/tonal_stimulus.spice
.param cext=1f sel=1 iload='sel > 0.5 ? 40n : 500n'

* supplies and selects
vsup     vdd       0         {vdd}
vlogic   vlogic    vout      0
vsel     sel_in    0         {sel}
vburst   burst_in  0         1
viset    iset      0         {iload}

* regulator, opened at fb
xbias    vdd       0         ib                                  tonal_bias
xcore    vdd       0         ib  range_hi  vref  vfb  vout  burst  tonal_core
xdivider vout      fb        0                                   tonal_divider
xcout    vout      0                                             tonal_cout
vprobe   vfb       fb        dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* sel = 1 is the low range at 40 nA, sel = 0 the high range at 500 nA
foreach sel 1 0
  alterparam sel = $sel
  reset
  op
  wrdata openloop_op_{$sel}.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi)
  ac dec 40 1 10meg
  let lg = -v(fb) / v(vfb)
  let ea = v(xcore.gate) / v(vfb)
  let stage = v(vout) / v(xcore.gate)
  let lg_re = real(lg)
  let lg_im = imag(lg)
  let ea_mag = abs(ea)
  let stage_mag = abs(stage)
  wrdata openloop_{$sel}.txt lg_re lg_im ea_mag stage_mag
end
.endc
.end
