* ==============================================================================
* tonal_stimulus.spice     Reference, range driver and load for the benches
* ==============================================================================
* Each deck adds its own supply (vsup on vdd), logic supply (vlogic), select
* states (vsel on sel_in, vburst on burst_in, each 0 or 1), load setting
* (viset, in volts read as amperes) and the .param cext, and places the
* regulator between vdd, vref, range_hi, burst and vout.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reference through its source resistance
vrefsrc  vref_src  0         {vref}
rrefsrc  vref_src  vref      100k

* Select pins from kit inverters, so range_hi = not sel_b, burst = not burst_b.
* Their inputs swing to vlogic, the driving domain's supply, which is vout on
* the chip.
bsel         sel_b     0   v = v(sel_in) * v(vlogic)
bburst       burst_b   0   v = v(burst_in) * v(vlogic)
xdrive       range_hi  sel_b     vlogic  0   sg13g2_inv_1
xdrive_burst burst     burst_b   vlogic  0   sg13g2_inv_1

* the user's domain capacitance
cext     vout      0         {cext}

* Load current follows v(iset) and fades out below 0.1 V, because an ideal sink
* would drag vout negative before the pass device turns on at power-up.
bload    vout      0         i = v(iset) * 0.5 * (1 + tanh((v(vout) - 0.1) / 0.02))
