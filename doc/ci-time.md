# CI time

`.ci/run` on a fresh clone of commit b22d1a0, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry) and ../shared beside the clone, on 2026-12-25. Budget: 60 minutes on
2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then the netlists and the GDS of all fifteen cells | 48 |
| tests (`make test`) | 379 cargo tests, then the ring and dummy checks on 15 GDS files. The longest is the ios bench at tt with a ramp ten times slower at a 1 ns step (one ngspice run of about 275 CPU-s); then the raw offset over 40 seeds, the cmp bench at 7 corners, the pz bench at 7 corners and the 1.5x test | 796 |
| signoff run | lock; drc, lvs and pex on the 15 cells; the benches op, ac, pd, wake, pz, sysoff and cmp on the extracted kedcol_amp and ios, azloop and azpd on the extracted kedcol_cmp at 7 corners, ios over 40 mismatch samples at each (280 runs) and sysoff over 40 at tt (951 s); faults ring_gap, dummy_gone, spacing_cut, cc_quarter, mz_short, tail_half, tail_half_ratio, hold_early and hold_gone, each a copy rebuilt (222 s) | 1173 |
| open items | print `signoff/pending` | 0 |
| whole run | | 2017 |

One ios run, signoff's deck of sample 1 run again alone with `/usr/bin/time` and signoff's start-up file, costs on the
extracted kedcol_cmp of commit bfff158:

| corner | 10 ns step, CPU-s | 20 ns step, CPU-s | vos at 10 ns, mV | vos at 20 ns, mV |
|---|---|---|---|---|
| tt | 7.76 | 4.91 | -1.6330 | -1.6330 |
| ss_m40 | 7.84 | 5.17 | -0.8205 | -0.8210 |
| ff_85 | 7.79 | 4.73 | -2.1085 | -2.1085 |

On the schematic a run took 3.9 to 4.2 CPU-s at 10 ns (run of ff4a495). Extraction doubles it, so the bench now steps
at 20 ns: its 280 runs cost about 1,380 CPU-s, some 11.5 minutes of the signoff step on 2 cores. At tt a 5 ns step
also reads -1.6330 mV, and tests/ios.rs holds the bench against a ramp ten times slower at 1 ns.
