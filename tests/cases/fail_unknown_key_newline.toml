# An unknown quoted key holding a newline: must be refused in one line, the newline shown escaped.
columns = 8
pitch_um = 50.0
cload_pf = 2.0
"row\ncount" = 2

[unit]
w_um = 2.0
l_um = 1.0
