# The largest bank, 16 columns: must build. `make` builds kedcol_bank16 from this design.
columns = 16
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
