# One column above the largest bank of 16: must be refused.
columns = 17
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
