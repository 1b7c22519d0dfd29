# The smallest bank, 4 columns: must build. `make` builds kedcol_bank4 from this design.
columns = 4
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
