# Garbled TOML, an unclosed table header and a key with no value: must be refused.
columns = 8
pitch_um = 50.0
cload_pf =
[unit
w_um = 2.0
