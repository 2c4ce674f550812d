TONAL model: regulator opened at fb for AC only
* ==============================================================================
* model_open.sp            Block ratios and noise, loop open in AC
* ==============================================================================
* The model's command bench puts the corner's header and cells ahead of this
* deck and sets vsupply, sel, burst and iload for one operating point.
*
* vfb follows fb through a low-pass of 1e9 s and adds the injection, so
* the operating point is the regulating one while every AC ratio from
* 1 mHz up is an open-loop one. Only ports and the labelled gate net are
* read, so the schematic and the extracted core are measured alike.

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
xcore    vdd       0         ib  range_hi  vref  vfb  vout  burst  tonal_core
xdivider vout      fb        0                                   tonal_divider
xcout    vout      0                                             tonal_cout

* loop break and test sources
rbreak   fb        hold      1e12
cbreak   hold      0         1e-3
ebreak   vfb       inj       hold      0         1
vinj     inj       0         dc 0 ac 0
iout     0         vout      dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point
op
wrdata model_op.txt v(vout) v(vfb) v(vref) v(fb) v(xcore.gate) v(xcore.release) v(vdd)

* amplifier, output stage and divider, 1 mHz to 100 kHz
alter @vinj[acmag] = 1
ac dec 10 1m 100k
let amp = v(xcore.gate) / v(vfb)
let stage = v(vout) / v(xcore.gate)
let divider = v(fb) / v(vout)
let amp_re = real(amp)
let amp_im = imag(amp)
let stage_re = real(stage)
let stage_im = imag(stage)
let divider_re = real(divider)
let divider_im = imag(divider)
wrdata model_ratios.txt amp_re amp_im stage_re stage_im divider_re divider_im

* noise at vout, and referred to the injection at vfb
noise v(vout) vinj dec 10 10 100k
setplot noise1
wrdata model_noise.txt onoise_spectrum inoise_spectrum

* supply coupling, 1 mHz
alter @vinj[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 1m 2m
let coupling = v(xcore.gate) / v(vdd)
let supply = v(vout) / v(vdd)
let coupling_re = real(coupling)
let coupling_im = imag(coupling)
let supply_re = real(supply)
let supply_im = imag(supply)
let held = abs(v(vfb) / v(fb))
wrdata model_supply.txt coupling_re coupling_im supply_re supply_im held

* output impedance, 1 mHz
alter @vsup[acmag] = 0
alter @iout[acmag] = 1
ac dec 10 1m 2m
let zout_re = real(v(vout))
let zout_im = imag(v(vout))
let held = abs(v(vfb) / v(fb))
wrdata model_zout.txt zout_re zout_im held
.endc
.end
