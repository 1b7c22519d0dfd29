# Columns as a multi-line string: must be refused in one line, the newlines shown escaped.
columns = """
eight
"""
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
