* ==============================================================================
* tonal_ldo.spice          TONAL regulator top level
* ==============================================================================
* Hand-written. signoff supplies the four leaf cells, from their schematics or
* from the extracted core.

.subckt tonal_ldo vdd vss vref vout range_hi burst

* bias
xbias    vdd vss ib                                  tonal_bias

* loop
xcore    vdd vss ib range_hi vref fb vout burst      tonal_core
xdivider vout fb vss                                 tonal_divider

* output capacitor
xcout    vout vss                                    tonal_cout

.ends tonal_ldo
