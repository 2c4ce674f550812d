TONAL model: regulator closed, one operating point for an open-loop run
* ==============================================================================
* model_point.sp           Closed-loop operating point, no line sweep
* ==============================================================================
* As model_start.sp, for the points that need no line sweep.

.include $ROOT/benches/tonal_stimulus.spice
.param cext=1f

* supplies and selects
vsup     vdd       0         {vsupply}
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
op
wrdata model_nodes.txt all
.endc
.end
