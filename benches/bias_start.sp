* tonal_bias start-up from a supply ramp
* ==============================================================================
* bias_start.sp            reference start-up into its next stage
* ==============================================================================

* ------------------------------------------------------------------------------
* Ramped copy
* ------------------------------------------------------------------------------
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
xbias vdd_ramp 0 ib tonal_bias
vsense ib ib_diode 0
xdiode ib_diode ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit1  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit2  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit3  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit4  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit5  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit6  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit7  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit8  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit9  vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit10 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit11 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit12 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit13 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit14 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit15 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit16 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit17 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit18 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit19 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit20 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit21 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit22 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit23 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit24 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit25 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit26 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit27 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunit28 vdd_ramp ib 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* ------------------------------------------------------------------------------
* Steady copy for the operating point
* ------------------------------------------------------------------------------
* The ramp source is 0 V at the operating point, so a second copy on a fixed
* supply gives the DC figure. Its mirror units are lumped into one device
* because only the diode current is read there.
vsteady vdd_dc 0 {vdd}
xbias_dc vdd_dc 0 ib_dc tonal_bias
vsense_dc ib_dc ib_diode_dc 0
xdiode_dc ib_diode_dc ib_dc 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xunits_dc vdd_dc ib_dc 0 0 sg13_lv_nmos w=28u l=10u ng=28 m=1

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vsense) i(vsense_dc)

op
let ib_op = i(vsense_dc) * 1e9
echo "ib_op_na = $&ib_op"

tran 0.5u 700u 0 0.5u
linearize i(vsense)
let ib_diode = i(vsense)
let ib_final = mean(ib_diode[1300,1400])

* A dead reference has no settled current to measure against, so it is given
* the whole record as its start-up time: a lower bound that fails the row.
if ib_final < 1e-9
  echo "reference did not start within the record"
  let t_us = 700
else
  let ib_na = ib_final * 1e9
  let outside = abs(ib_diode - ib_final) gt 0.1 * ib_final
  let t_us = vecmax(time * outside) * 1e6
  echo "ib_na = $&ib_na"
end
echo "t_start_us = $&t_us"
.endc

.end
