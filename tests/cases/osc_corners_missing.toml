# stand-in band edges with ss_hot's f_high_mhz left out
span  = 1.25
shape = 1.25

[corner.tt]
f_low_mhz  = 615.6
f_high_mhz = 1621

[corner.ss_cold]
f_low_mhz  = 471.3
f_high_mhz = 1181

[corner.ss_hot]
f_low_mhz  = 435.2

[corner.ff_cold]
f_low_mhz  = 793.7
f_high_mhz = 2212

[corner.ff_hot]
f_low_mhz  = 740.7
f_high_mhz = 1939
