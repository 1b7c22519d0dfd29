# CI time

`.ci/run` on a fresh clone of commit 6657748, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry), on 2026-12-25. Budget: 60 minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then both cells' netlists and GDS | 56 |
| tests (`make test`) | 68 cargo tests (4 ngspice `.op` runs) and the ring check on 2 GDS files | 21 |
| signoff run | lock; drc (KLayout deck and Magic full rules), lvs and pex on 2 cells; faults ring_gap and spacing_cut (each a copy rebuilt) | 22 |
| open items | print `signoff/pending` | 0 |
| whole run | | 99 |
