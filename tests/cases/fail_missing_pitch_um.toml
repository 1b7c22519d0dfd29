# The key pitch_um left out: must be refused.
columns = 8
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
