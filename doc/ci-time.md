# CI time

`.ci/run` on a fresh clone of commit 69649ba, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry), on 2026-12-25. Budget: 60 minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists of thirteen cells and the GDS of all thirteen | 48 |
| tests (`make test`) | 279 cargo tests, then the ring and dummy checks on 13 GDS files. The longest are the 1.5x test (a patched copy compiled again, a `.op` at 7 corners, the ac bench, a `.op` and a `.pz` at tt) and the pz bench at 7 corners against the ac bench, each about 70 s | 301 |
| signoff run | lock; drc, lvs and pex on the 13 laid-out cells, kedcol_bias, kedcol_core and kedcol_amp among them; the benches op, ac, pd, wake and pz on the extracted kedcol_amp at 7 corners (119 s); faults ring_gap, dummy_gone, spacing_cut, cc_quarter, mz_short, tail_half and tail_half_ratio, each a copy rebuilt, the spec faults extracted again (124 s) | 243 |
| open items | print `signoff/pending` | 0 |
| whole run | | 591 |

The clone had no ../shared beside it, so signoff's lock check had nothing to compare (N/A); in the project's own
tree `make signoff` compares the lock and passes it.
