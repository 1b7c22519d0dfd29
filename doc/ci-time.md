# CI time

`.ci/run` on a fresh clone of commit 0ebaca8, held to 2 cores (`taskset -c 0,1`) on this machine, with an empty HOME
and CARGO_HOME (crates fetched from the registry) and ../shared beside the clone, on 2026-12-26. A second signoff run
of the project used the other six cores for part of that time, so the figures may be a little high. Budget: 60
minutes on 2 cores; the plan holds it to 45.

| step | runs | seconds |
|---|---|---|
| tools | one look-up per tool, nothing installed | 0 |
| build (`make`) | cargo release build with its crates, then one `kedcol build` of three designs: the netlists, GDS and LEF of all eighteen cells and the tiler's reports | 58 |
| tests (`make test`) | the cargo tests, then the ring and dummy checks on the 18 GDS files that the Makefile names. The longest are the ios bench at tt with a ramp ten times slower at a 1 ns step (one ngspice run of about 275 CPU-s) and the rails test (below); then the raw offset over 40 seeds, the cmp bench at 7 corners, the pz bench at 7 corners and the 1.5x test | 1067 |
| signoff run | lock; lef on 5 cells; drc, lvs and pex on the 18 cells, density on kedcol_bank8 (drc 75 s, lvs 53 s, pex 52 s); the benches on the extracted kedcol_amp and kedcol_cmp at 7 corners with ios over 40 samples at each (spec 1106 s); faults ring_gap, dummy_gone, spacing_cut, out_short, cc_quarter, mz_short, tail_half, tail_half_ratio, hold_early and hold_gone, each a copy rebuilt (351 s) | 1457 |
| open items | print `signoff/pending` | 0 |
| whole run | | 2582 |

The run before the banks (commit b22d1a0, 2017 s) took 796 s of tests and 1173 s of signoff (spec 951 s, faults
222 s). The banks add their drc, lvs and pex to the main run and to the copies of spacing_cut (drc) and out_short
(lvs), and the tests of the tiler, the LEF and the rails.

The rails test, `the_extracted_bank_drops_as_the_tiler_says_at_ff_85` in tests/rails.rs, run alone with `cargo test`
on commit 2113de7, costs about 157 CPU-s and 1.7 GB: `kedcol build` of kedcol_bank16, `signoff extract` with `parasitics =
"rc"` (Magic's 207,000 resistors; about 52 CPU-s on commit c93d1f7) and one ngspice run of 800 ns on Magic's flat
netlist with KLU and Gear on one thread.

One ios run, signoff's deck of sample 1 run again alone with `/usr/bin/time` and signoff's start-up file, costs on the
extracted kedcol_cmp of commit bfff158:

| corner | 10 ns step, CPU-s | 20 ns step, CPU-s | vos at 10 ns, mV | vos at 20 ns, mV |
|---|---|---|---|---|
| tt | 7.76 | 4.91 | -1.6330 | -1.6330 |
| ss_m40 | 7.84 | 5.17 | -0.8205 | -0.8210 |
| ff_85 | 7.79 | 4.73 | -2.1085 | -2.1085 |

On the schematic a run took 3.9 to 4.2 CPU-s at 10 ns (run of ff4a495). Extraction doubles it, so the bench steps
at 20 ns: its 280 runs cost about 1,380 CPU-s, some 11.5 minutes of the signoff step on 2 cores. At tt a 5 ns step
also reads -1.6330 mV, and tests/ios.rs holds the bench against a ramp ten times slower at 1 ns.
