TONAL loop: loop gain broken at fb, four loads and the mode edge
* ==============================================================================
* loop.sp                  Loop gain with voltage injection at fb
* ==============================================================================
* The blocks are placed as in tonal_ldo, with the probe source between the
* divider tap and the amplifier input. The amplifier input is a gate, so one
* voltage injection gives the loop gain.

.include $ROOT/benches/tonal_stimulus.spice
.param cext=1f sel=1 iload=40n

* supplies and selects
vsup     vdd       0         {vdd}
vlogic   vlogic    0         {vdd}
vsel     sel_b     0         {vdd*sel}
vburst   burst_b   0         {vdd}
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

* Low range at 40 and 100 nA and with no load, high range at 0.5 and 5 uA,
* at the mode edge (100 nA) and at 40 nA. Each op file carries its load and
* range for the post script.
foreach cx 1f 20p
  alterparam sel = 1
  foreach il 40n 100n 0
    alterparam cext = $cx
    alterparam iload = $il
    reset
    op
    wrdata loop_op_lo_{$il}_{$cx}.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi)
    ac dec 20 1 10meg
    let lg = -v(fb) / v(vfb)
    let lg_re = real(lg)
    let lg_im = imag(lg)
    wrdata loop_lo_{$il}_{$cx}.txt lg_re lg_im
  end
  alterparam sel = 0
  foreach il 500n 5u 100n 40n
    alterparam cext = $cx
    alterparam iload = $il
    reset
    op
    wrdata loop_op_hi_{$il}_{$cx}.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi)
    ac dec 20 1 10meg
    let lg = -v(fb) / v(vfb)
    let lg_re = real(lg)
    let lg_im = imag(lg)
    wrdata loop_hi_{$il}_{$cx}.txt lg_re lg_im
  end
end
.endc
.end
