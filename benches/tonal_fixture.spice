* ==============================================================================
* tonal_fixture.spice      Regulator top in the shared bench stimulus
* ==============================================================================

.include $ROOT/benches/tonal_stimulus.spice
.include $ROOT/spice/tonal_ldo.spice

xdut     vdd       0         vref    vout  range_hi  burst  tonal_ldo
