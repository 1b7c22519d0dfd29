# Columns as a word, not a number: must be refused.
columns = "eight"
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
