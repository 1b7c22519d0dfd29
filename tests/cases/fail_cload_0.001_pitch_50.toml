# A 1 fF load at the default pitch: the sizing's Mz row grows to 28 units and the column to 63.47 um, so it must be refused.
columns = 8
pitch_um = 50.0
cload_pf = 0.001

[unit]
w_um = 2.0
l_um = 1.0
