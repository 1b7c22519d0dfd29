# A negative column pitch: must be refused.
columns = 8
pitch_um = -1
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
