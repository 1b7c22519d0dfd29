# A key under [unit] kedcol does not know: must be refused.
columns = 8
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
nf = 2
