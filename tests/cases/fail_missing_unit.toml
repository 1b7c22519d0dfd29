# The [unit] table left out: must be refused.
columns = 8
pitch_um = 50.0
cload_pf = 2.0
