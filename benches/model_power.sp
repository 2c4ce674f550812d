TONAL model: regulator closed, powered up, as a start for an open-loop run
* ==============================================================================
* model_power.sp           Closed-loop state after power-up, no line sweep
* ==============================================================================
* The start of a point whose DC solution and transient fallback both
* failed: the regulator powers up from a 10 us supply ramp, as in the startup
* bench, and its last time point gives the nodesets.

.include $ROOT/benches/tonal_stimulus.spice
.param cext=1f

* supplies and selects
vsup     vdd       0         pwl(0 0 10u {vsupply})
vlogic   vlogic    vout      0
vsel     sel_in    0         {sel}
vburst   burst_in  0         {1-burst}
viset    iset      0         {iload}

* regulator
xbias    vdd       0         ib                                  tonal_bias
xcore    vdd       0         ib  range_hi  vref  fb   vout  burst  tonal_core
xdivider vout      fb        0                                   tonal_divider
xcout    vout      0                                             tonal_cout

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.5m 0 2u
wrdata model_nodes.txt all
.endc
.end
