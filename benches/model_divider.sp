TONAL model: divider alone from an ideal output
* ==============================================================================
* model_divider.sp         Divider ratio and noise at fb
* ==============================================================================
* The model's command bench puts the corner's header and cells ahead of this
* deck. The source stands for the regulated output, whose impedance is small
* beside the string's.

vdrive   vout      0         dc 0.6 ac 1
xdivider vout      fb        0                                   tonal_divider

.control
set wr_singlescale
set wr_vecnames
op
wrdata model_divider_op.txt v(fb) v(vout)
noise v(fb) vdrive dec 10 10 100k
setplot noise1
wrdata model_divider_noise.txt onoise_spectrum
.endc
.end
