# CI time

`.ci/run` on a fresh clone of commit 53cf42f, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry), on 2026-12-25. Budget: 60 minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists of five cells and the GDS of the two unit cells | 44 |
| tests (`make test`) | 137 cargo tests, among them ngspice runs (the fit's second simulation at 14 type-and-corner pairs, `kedcol size` with a `.op` at 7 corners, the four benches and their cross-checks at tt, the ratio `.op`), and the ring check on 2 GDS files | 98 |
| signoff run | lock; drc, lvs and pex on the 2 unit cells; the rows op, ac, pd and wake on the schematic at 7 corners; faults ring_gap, spacing_cut, cc_quarter, mz_short, tail_half and tail_half_ratio, each a copy rebuilt | 60 |
| open items | print `signoff/pending` | 0 |
| whole run | | 202 |
