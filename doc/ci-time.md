# CI time

`.ci/run` on a fresh clone of commit fec2cc1, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry), on 2026-12-25. Budget: 60 minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists of five cells and the GDS of the two unit cells | 45 |
| tests (`make test`) | 181 cargo tests and the ring check on 2 GDS files. The longest are the 1.5x test (a patched copy compiled again, a `.op` at 7 corners, the ac bench, a `.op` and a `.pz` at tt), 59 s; the pz bench at 7 corners and against the ac bench, 48 s; the bench tests, 38 s; the fit's second simulation, 27 s | 238 |
| signoff run | lock; drc, lvs and pex on the 2 unit cells; the benches op, ac, pd, wake and pz on the schematic at 7 corners; faults ring_gap, spacing_cut, cc_quarter, mz_short, tail_half and tail_half_ratio, each a copy rebuilt | 134 |
| open items | print `signoff/pending` | 0 |
| whole run | | 417 |
