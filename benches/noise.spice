llapso noise: impulse sensitivity from two transients, node noise from .noise
* ----------------------------------------------------------------------------
* noise.spice: inputs of the phase-noise estimate at code 4, Vcnt 0.6 V
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* settings; EN is high at the operating point of .noise (alter below)
ven     en_ctrl 0 dc 0 pwl(0 0 5n 0 5.1n 1)
ben     en_edge 0 v = {vdd} * v(en_ctrl)
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.6
vtrim0  trim0_set 0 0
vtrim1  trim1_set 0 0
vtrim2  trim2_set 0 {vdd}

* charge impulses into XA: 10 triangles of 1 fC, 5.37 ns apart, so they
* land at spread phases of the cycle; 1 V on impulse_shape is 100 uA
vshape  impulse_shape 0 pwl(0 0
+ 30.00n 0 30.01n 1 30.02n 0   35.37n 0 35.38n 1 35.39n 0   40.74n 0 40.75n 1 40.76n 0
+ 46.11n 0 46.12n 1 46.13n 0   51.48n 0 51.49n 1 51.50n 0   56.85n 0 56.86n 1 56.87n 0
+ 62.22n 0 62.23n 1 62.24n 0   67.59n 0 67.60n 1 67.61n 0   72.96n 0 72.97n 1 72.98n 0
+ 78.33n 0 78.34n 1 78.35n 0)
vimpon  impulse_on 0 0
bimp    0 xdut.xa i = 100u * v(impulse_on) * v(impulse_shape)

* small-signal input for .noise, open in the transients
iinj    0 xdut.xa dc 0 ac 1

.options method=gear reltol=1e-4
.control
set appendwrite
save v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
tran 10p 86n 0 10p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
alter vimpon dc=1
tran 10p 86n 0 10p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
alter vimpon dc=0
alter ven dc=1
option sparse
save all
noise v(xdut.xa) iinj dec 20 200meg 3g
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
