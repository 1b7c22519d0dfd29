# The one kit kedcol draws for, named: must build.
columns = 8
pitch_um = 50.0
cload_pf = 2.0
kit = "sky130"

[unit]
w_um = 2.0
l_um = 1.0
