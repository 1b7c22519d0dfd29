# A column pitch of zero: must be refused.
columns = 8
pitch_um = 0
cload_pf = 2.0

[unit]
w_um = 2.0
l_um = 1.0
