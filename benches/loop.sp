TONAL loop: loop gain broken at fb, four loads, the mode edge and the burst range
* ==============================================================================
* loop.sp                  Loop gain with voltage injection at fb
* ==============================================================================
* The blocks are placed as in tonal_ldo, with the probe source between the
* divider tap and the amplifier input. The amplifier input is a gate, so one
* voltage injection gives the loop gain.

.include $ROOT/benches/tonal_stimulus.spice
.param cext=1f sel=1 bsel=1 iload=40n

* supplies and selects
vsup     vdd       0         {vdd}
vlogic   vlogic    vout      0
vsel     sel_in    0         {sel}
vburst   burst_in  0         {bsel}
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
* selects for the post script.
foreach cx 1f 20p
  alterparam sel = 1
  foreach il 40n 100n 0
    alterparam cext = $cx
    alterparam iload = $il
    reset
    op
    wrdata loop_op_lo_{$il}_{$cx}.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi) v(burst)
    ac dec 20 1m 10meg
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
    wrdata loop_op_hi_{$il}_{$cx}.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi) v(burst)
    ac dec 20 1m 10meg
    let lg = -v(fb) / v(vfb)
    let lg_re = real(lg)
    let lg_im = imag(lg)
    wrdata loop_hi_{$il}_{$cx}.txt lg_re lg_im
  end
end

* Loads where the tail follows the pass current. 20 pF outside binds at each
* of them but the largest burst load, where the bare macro holds less.
alterparam sel = 0
foreach il 200n 300n
  alterparam cext = 20p
  alterparam iload = $il
  reset
  op
  wrdata loop_op_hi_{$il}_20p.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi) v(burst)
  ac dec 20 1m 10meg
  let lg = -v(fb) / v(vfb)
  let lg_re = real(lg)
  let lg_im = imag(lg)
  wrdata loop_hi_{$il}_20p.txt lg_re lg_im
end
alterparam sel = 1
alterparam bsel = 0
foreach il 40n 300n 1u 5u
  alterparam cext = 20p
  alterparam iload = $il
  reset
  op
  wrdata loop_op_burst_{$il}_20p.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi) v(burst)
  ac dec 20 1m 10meg
  let lg = -v(fb) / v(vfb)
  let lg_re = real(lg)
  let lg_im = imag(lg)
  wrdata loop_burst_{$il}_20p.txt lg_re lg_im
end
foreach il 50u
  alterparam cext = 1f
  alterparam iload = $il
  reset
  op
  wrdata loop_op_burst_{$il}_1f.txt v(vout) v(xcore.release) v(vdd) v(iset) v(range_hi) v(burst)
  ac dec 20 1m 10meg
  let lg = -v(fb) / v(vfb)
  let lg_re = real(lg)
  let lg_im = imag(lg)
  wrdata loop_burst_{$il}_1f.txt lg_re lg_im
end
.endc
.end
