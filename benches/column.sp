* Readout column top
.include array.sp

* selected pixel
* the floating diffusion is an ideal 2.5 fF, as the photodiode model is
XPIX fd col col sel_n rst_n rst vdd 0 pixel
CFD fd 0 {cfd}
