# One 5 nm step below the kit's narrowest g5v0d10v5 unit: must be refused.
columns = 8
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 0.415
l_um = 1.0
