TONAL rhigh noise: divider and Rz, thermal noise of each unit
* ==============================================================================
* rhigh_noise.sp           Thermal noise of every rhigh unit, tt
* ==============================================================================
* Run by `make rhigh-noise` on the schematics. The divider hangs from an
* ideal 0.6 V output, and Rz from an ideal gate with Cc's far side at
* ground. Cc carries no DC, so a copy of one Rz unit carries 100 nA alone
* for its resistance.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/build/xschem/tonal_divider.spice
.include $ROOT/build/xschem/tonal_core.spice
.temp 27

* divider
vout     vout      0         dc 0.6 ac 1
xdivider vout      fb        0                                   tonal_divider

* Rz and Cc
vgate    gate      0         dc 0.6 ac 1
xmiller  gate      0         0                                   tonal_miller

* one Rz unit alone
vunit    unit      0         0.6
iunit    unit_end  unit      100n
xunit    unit      unit_end  0   rhigh w=0.5e-6 l=30e-6 m=1 b=0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
wrdata rhigh_noise_op.txt v(vout) v(fb) v(xdivider.n1) v(xdivider.n2) v(xdivider.n3) v(xdivider.n4) i(vout) v(unit) v(unit_end)
noise v(fb) vout dec 1 10 100 1
setplot noise1
write rhigh_noise_divider.raw
noise v(xmiller.rc) vgate dec 1 10 100 1
setplot noise3
write rhigh_noise_rz.raw
.endc
.end
