* ktc.sp    kT/C of an rppd and cap_cmim low-pass, from .noise

* ----------------------------------------------------------------------------
* 62 kohm of rppd into a 10 um x 10 um cap_cmim
* ----------------------------------------------------------------------------
.param temperature = 27
.temp {temperature}

Vin       in   0    DC 0 AC 1
XR        in   out  0  rppd      w=0.5u  l=117u  b=0  m=1
XC        out  0       cap_cmim  w=10u   l=10u       m=1

* KLU breaks .noise; the log confirms the Sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames
noise v(out) Vin dec 50 1 1t
print onoise_total
setplot noise1
wrdata ktc_spectrum.dat onoise_spectrum
.endc

.end
