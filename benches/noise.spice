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

* charge impulses into XA: 16 triangles of 1 fC, 5.37 ns apart, so they
* land at spread phases of the cycle; 1 V on impulse_shape is 100 uA
vshape  impulse_shape 0 pwl(0 0
+ 80n 0 80.01n 1 80.02n 0   85.37n 0 85.38n 1 85.39n 0   90.74n 0 90.75n 1 90.76n 0
+ 96.11n 0 96.12n 1 96.13n 0   101.48n 0 101.49n 1 101.5n 0   106.85n 0 106.86n 1 106.87n 0
+ 112.22n 0 112.23n 1 112.24n 0   117.59n 0 117.6n 1 117.61n 0   122.96n 0 122.97n 1 122.98n 0
+ 128.33n 0 128.34n 1 128.35n 0   133.7n 0 133.71n 1 133.72n 0   139.07n 0 139.08n 1 139.09n 0
+ 144.44n 0 144.45n 1 144.46n 0   149.81n 0 149.82n 1 149.83n 0   155.18n 0 155.19n 1 155.2n 0
+ 160.55n 0 160.56n 1 160.57n 0)
vimpon  impulse_on 0 0
bimp    0 xdut.xa i = 100u * v(impulse_on) * v(impulse_shape)

* small-signal input for .noise, open in the transients
iinj    0 xdut.xa dc 0 ac 1

.options method=gear reltol=1e-4
.control
set appendwrite
save v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
tran 2p 168n 0 2p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
alter vimpon dc=1
tran 2p 168n 0 2p
write noise.raw v(en) v(xdut.xa) v(xdut.xb) v(impulse_shape) v(vdd)
alter vimpon dc=0
alter ven dc=1
option sparse
noise v(xdut.xa) iinj lin 41 700meg 1100meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
