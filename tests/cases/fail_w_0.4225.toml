# A W inside the kit's range but off the 5 nm grid: must be refused.
columns = 8
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 0.4225
l_um = 1.0
