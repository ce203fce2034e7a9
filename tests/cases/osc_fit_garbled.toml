# fit file cut off inside a table header
span = 1.25
shape = 1.25
[corner.tt
f_low_mhz = 615.6
