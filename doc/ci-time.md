# CI time

`.ci/run` on a fresh clone of commit aa73c8c, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry), on 2026-12-25. Budget: 60 minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists of twelve cells and the GDS of the nine laid-out ones | 50 |
| tests (`make test`) | 250 cargo tests, then the ring and dummy checks on 9 GDS files. The longest are the 1.5x test (a patched copy compiled again, a `.op` at 7 corners, the ac bench, a `.op` and a `.pz` at tt), 78 s; the pz bench at 7 corners and against the ac bench, 63 s; the bench tests, 34 s; the command-line tests, 33 s | 308 |
| signoff run | lock; drc, lvs and pex on the 9 laid-out test cells; the benches op, ac, pd, wake and pz on the schematic at 7 corners; faults ring_gap, dummy_gone, spacing_cut, cc_quarter, mz_short, tail_half and tail_half_ratio, each a copy rebuilt | 183 |
| open items | print `signoff/pending` | 0 |
| whole run | | 541 |
