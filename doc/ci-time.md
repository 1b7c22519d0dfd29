# CI time

`.ci/run` on a fresh clone of commit 6904575, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry) and ../shared beside the clone, on 2026-12-25. Budget: 60 minutes on
2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists of fifteen cells and the GDS of the thirteen laid out | 48 |
| tests (`make test`) | 334 cargo tests, then the ring and dummy checks on 13 GDS files. The longest is the ios bench at tt with a ramp ten times slower at a 1 ns step (one ngspice run of about 275 CPU-s); then the raw offset over 40 seeds, the cmp bench at 7 corners, the pz bench at 7 corners and the 1.5x test | 802 |
| signoff run | lock; drc, lvs and pex on the 13 laid-out cells; the benches op, ac, pd, wake, pz, sysoff and cmp on the extracted kedcol_amp and ios, azloop and azpd on the schematic of kedcol_cmp at 7 corners, ios over 40 mismatch samples at each (280 runs) and sysoff over 40 at tt (788 s); faults ring_gap, dummy_gone, spacing_cut, cc_quarter, mz_short, tail_half, tail_half_ratio, hold_early and hold_gone, each a copy rebuilt (184 s) | 973 |
| open items | print `signoff/pending` | 0 |
| whole run | | 1822 |

One ios run, signoff's deck of sample 1 run again alone with `/usr/bin/time`, takes 3.9 CPU-s at tt, 4.2 at ss_m40 and
4.0 at ff_85 on the schematic (run of ff4a495), so its 280 runs cost about 1,130 CPU-s, some 9.5 minutes of the
signoff step on 2 cores. Its time after extraction is measured when the comparator is laid out.
