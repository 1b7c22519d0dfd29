# The kit's longest g5v0d10v5 unit, L 100 um: must parse; the build stops, since the committed square-law fit is of another unit.
columns = 8
pitch_um = 50.0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 100.0
