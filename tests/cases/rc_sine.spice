rc_sine: 100 MHz sine into an RC low-pass for the raw-file reader
* ----------------------------------------------------------------------------
* rc_sine.spice: sine source into an RC low-pass
* ----------------------------------------------------------------------------

* R and C put the pole exactly at the source frequency
vin in  0   sin(0 1 100meg)
r1  in  out 1k
c1  out 0   1.5915p

.tran 10p 100n 0 10p

.control
set num_threads=1
run
set filetype=binary
write rc_sine.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_sine_ascii.raw v(in) v(out) i(vin)
.endc

.end
