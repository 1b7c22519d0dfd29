# One column below the smallest bank of 4: must be refused.
columns = 3
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
