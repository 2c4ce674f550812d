TONAL psrr: supply rejection, low range at 40 and 100 nA
* ==============================================================================
* psrr.sp                  Supply rejection
* ==============================================================================
* The select drivers sit on vout, as they would on the chip.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f iload=40n

vsup     vdd       0    dc {vdd} ac 1
vlogic   vlogic    vout 0
vsel     sel_in    0    1
vburst   burst_in  0    1
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames
foreach il 40n 100n
  alterparam iload = $il
  reset
  op
  wrdata psrr_op_{$il}.txt v(vout) v(xdut.xcore.release) v(vdd) v(iset) v(range_hi)
  ac dec 20 10 1meg
  let h = v(vout) / v(vdd)
  let h_re = real(h)
  let h_im = imag(h)
  wrdata psrr_{$il}.txt h_re h_im
end
.endc
.end
