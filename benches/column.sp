* Readout column top
.include array.sp

* selected pixel
* the floating diffusion is an ideal 2.5 fF, as the photodiode model is
XPIX fd col azl sel_n rst_n vdd pixel
CFD fd 0 {cfd}
