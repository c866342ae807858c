* ----------------------------------------------------------------------------
* core_noise.sp    output noise of the core and its main contributors
* ----------------------------------------------------------------------------
* A DC servo (through 1 MH) holds in where csa_out sits at its baseline, as
* in core_loop.sp; it is open for noise above 1 kHz. The noise source is a current source into in; the output is csa_out. An ideal
* CR-RC^2 weighting (43 ns each pole) after csa_out gives an ENC estimate.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/core.spice
.param vsup=3.3
.temp 27

* ----------------------------------------------------------------------------
* Supply, bias, reference and detector
* ----------------------------------------------------------------------------
vsup   vs     0       {vsup}
rsup   vs     vdd     1 noisy=0
ibc    vdd    ib_csa  10u
ibv    vdd    ib_conv 10u
vref   vr0    0       0.8
rref   vr0    vref    100 noisy=0
cref   vref   0       100p
.param vbase=0.6
cdet   in     0       20p
iin    0      in      dc 0 ac 1
esrv   srv    0       vol='{vsup-0.72} + v(csa_out) - {vbase}'
lsrv   srv    in      1meg
xcore  in csa_out csa_out pz vref vdd 0 ib_csa ib_conv core
.nodeset v(in)={vsup-0.72} v(csa_out)={vbase} v(xcore.xcsa.fold)=0.87 v(xcore.xcsa.hz)=1.3

* ----------------------------------------------------------------------------
* Ideal, noiseless weighting: CR differentiator and two RC integrators, 43 ns
* ----------------------------------------------------------------------------
ew0    w0     0       csa_out 0 1
cw1    w0     w1      1p
rw1    w1     0       43k noisy=0
ew1    w1b    0       w1 0 1
rw2    w1b    w2      43k noisy=0
cw2    w2     0       1p
ew2    w2b    0       w2 0 1
rw3    w2b    w3      43k noisy=0
cw3    w3     0       1p

.options sparse method=gear reltol=1e-4
.control
op
noise v(w3) iin dec 20 1k 1g 1
* integrate the spectrum here: the totals of the noise2 plot come out far
* larger than the integral of their own spectrum with these device models,
* so they serve only to rank the contributors
setplot noise1
let vn2    = integ(onoise_spectrum*onoise_spectrum)
let vn_rms = sqrt(vn2[length(vn2)-1])
* one electron at csa_out: 8.86 mV/fC (core_pulse.sp at tt), CR-RC^2 peak 2/e^2
let enc_e  = vn_rms/(1.602e-19*8.86e12*0.2707)
print vn_rms enc_e
setplot noise2
print all
.endc
.end
