# The smallest positive pitch on the 5 nm grid, far narrower than the column: must be refused.
columns = 8
pitch_um = 0.005
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
