TONAL model: regulator closed, operating point for the open-loop runs
* ==============================================================================
* model_start.sp           Closed-loop operating point as a start
* ==============================================================================
* The open-loop deck's 1e9 s break keeps the simulator's transient fallback
* from finding the regulating point, so this deck finds the points with the
* loop closed, and the model's command bench passes every node voltage to
* the open-loop deck as a nodeset.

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

* the line bench's supply range, for the open-loop line points
dc vsup 1.08 1.32 0.06
wrdata model_sweep.txt all
.endc
.end
