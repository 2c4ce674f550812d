TONAL noise_closed: output noise of the closed regulator, both ranges
* ==============================================================================
* noise_closed.sp          Output noise density on transistors
* ==============================================================================
* Run by `make records` beside the model, which builds the same density from
* the blocks. The reference source stands as the noise input, so its 100 k
* resistor is counted as in the model.

.include $ROOT/benches/tonal_fixture.spice
.param cext=1f sel=1 iload=100n

vsup     vdd       0    {vdd}
vlogic   vlogic    vout 0
vsel     sel_in    0    {sel}
vburst   burst_in  0    1
viset    iset      0    {iload}

.control
set wr_singlescale
set wr_vecnames

* high range at 5 uA, then low range at 100 nA
alterparam sel = 0
alterparam iload = 5u
reset
alter @vrefsrc[acmag] = 1
op
wrdata noise_closed_op_hi.txt v(vout) v(xdut.xcore.release) v(vdd)
noise v(vout) vrefsrc dec 10 10 100k
setplot noise1
wrdata noise_closed_hi.txt onoise_spectrum
alterparam sel = 1
alterparam iload = 100n
reset
alter @vrefsrc[acmag] = 1
op
wrdata noise_closed_op_lo.txt v(vout) v(xdut.xcore.release) v(vdd)
noise v(vout) vrefsrc dec 10 10 100k
setplot noise3
wrdata noise_closed_lo.txt onoise_spectrum
.endc
.end
