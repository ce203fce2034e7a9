llapso noise: impulse sensitivity, line sensitivities and .noise spectra
* ----------------------------------------------------------------------------
* noise.spice: inputs of the phase-noise estimate, in-band setting
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* in-band setting, as in carrier_inband.spice; EN is high at the
* operating point of .noise (alter below)
.param slow = {vdd < 1.15}
.param fast = {vdd > 1.25}
ven     en_ctrl 0 dc 0 pwl(0 0 5n 0 5.1n 1)
ben     en_edge 0 v = {vdd} * v(en_ctrl)
vref    ref_on 0 1
bvcnt   vcnt_set 0 v = {slow} * (temper > 35 ? 0.557 : 0.615) + {fast} * (temper > 35 ? 0.502 : 0.432) + (1 - {slow} - {fast}) * 0.6
btrim0  trim0_set 0 v = ({slow} * (temper > 35 ? 1 : 0) + {fast} * (temper > 35 ? 0 : 1)) * {vdd}
btrim1  trim1_set 0 v = ({slow} * (temper > 35 ? 0 : 1) + {fast}) * {vdd}
btrim2  trim2_set 0 v = (1 - {slow}) * {vdd}

* charge impulses into XA: 8 triangles of 1 fC, 5.3 to 5.9 ns apart. The
* offsets were picked so that the phases cover the cycle for any period
* from 1.0 to 1.3 ns; 1 V on impulse_shape is 100 uA
vshape  impulse_shape 0 pwl(0 0
+ 45.73n 0 45.74n 1 45.75n 0   51.58n 0 51.59n 1 51.60n 0   57.12n 0 57.13n 1 57.14n 0
+ 62.77n 0 62.78n 1 62.79n 0   68.37n 0 68.38n 1 68.39n 0   73.63n 0 73.64n 1 73.65n 0
+ 78.98n 0 78.99n 1 79.00n 0   84.31n 0 84.32n 1 84.33n 0)
vimpon  impulse_on 0 0
bimp    0 xdut.xa i = 100u * v(impulse_on) * v(impulse_shape)

* line sensitivities: after 92 ns, 5 uA into NBIAS, VGN and VGP in turn,
* 23 ns each; the impulse transient stops before them
vline   line_step 0 pwl(0 0 95n 0 95.2n 1 118n 1 118.2n 2 141n 2 141.2n 3 164n 3 164.2n 0)
bknb    0 xdut.nbias i = 5u * (v(line_step) > 0.5 && v(line_step) < 1.5)
bkgn    0 xdut.vgn i = 5u * (v(line_step) > 1.5 && v(line_step) < 2.5)
bkgp    0 xdut.vgp i = 5u * (v(line_step) > 2.5)

* small-signal inputs for .noise, open in the transients
iinj    0 xdut.xa dc 0 ac 1
iinjb   0 xdut.xb dc 0 ac 1

.options method=gear reltol=1e-4
.control
set appendwrite
save v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd) v(line_step) v(xdut.nbias) v(xdut.vgn) v(xdut.vgp)
tran 10p 164n 0 10p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd) v(line_step) v(xdut.nbias) v(xdut.vgn) v(xdut.vgp)
alter vimpon dc=1
tran 10p 92n 0 10p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
alter vimpon dc=0
alter ven dc=1
alter iinjb ac=0
option sparse
save all
noise v(xdut.xa) iinj dec 20 200meg 3g 1
setplot previous
write noise.raw all
alter iinj ac=0
alter iinjb ac=1
noise v(xdut.xb) iinjb dec 20 200meg 3g 1
setplot previous
write noise.raw all
noise v(xdut.nbias) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
noise v(xdut.vgn) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
noise v(xdut.vgp) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
noise v(xdut.nbias,xdut.vgn) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
noise v(xdut.nbias,xdut.vgp) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
noise v(xdut.vgn,xdut.vgp) iinjb dec 10 300k 3meg
setplot previous
write noise.raw onoise_spectrum
.endc
.end
