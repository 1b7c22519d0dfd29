# The largest bank, 16 columns: must build.
columns = 16
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
