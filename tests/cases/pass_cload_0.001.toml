# A small positive load, 1 fF, at a pitch wide enough for its column: must build.
columns = 8
pitch_um = 70.0
cload_pf = 0.001

[unit]
w_um = 2.0
l_um = 1.0
