# kedcol: the design review's findings and where each is tested

One row per finding of "kedcol: design review of the plan" (D1 to D10). A finding whose part is not built yet names
the open row of `signoff/pending` that will bring its test.

| finding | what it asks | covered by |
|---|---|---|
| D1 power-down leaves M6 on in a follower | PDB pull-ups on the first-stage output and the load's gate line; pd bench as a follower; wake prints OUT at t0 | not built: `unbuilt:cell:kedcol_core`, `unbuilt:bench:pd`, `unbuilt:bench:wake` |
| D2 planted faults the sizing cannot catch | Mz nulling, gm6 about 1.5 to 2 gm1; the sizing report predicts each fault; tail_half listed as a miss, tail_half_ratio caught by the ratio test | not built: `unbuilt:part:sizing`, `unbuilt:fault:cc_quarter`, `unbuilt:fault:mz_short`, `unbuilt:fault:tail_half`, `unbuilt:fault:tail_half_ratio` |
| D3 the ac bench's loop break | 1 TH with 1 F, gain at 0.1 Hz, flat within 0.5 dB to 1 Hz | not built: `unbuilt:bench:ac` |
| D4 transmission gates without complementary drive | two unit inverters per column; 2-unit halves with 1-unit dummies | not built: `unbuilt:primitive:tg_switch`, `unbuilt:cell:kedcol_col` |
| D5 the reference branch and the budget | MB1 as series segments of xhigh_po; series counts in the description; tt budget over the worst-corner ratio | in part: the description carries series counts and the netlister writes a series count as a chain (unit test `series_units_chain` in the netlister); the rest not built: `unbuilt:cell:kedcol_bias`, `unbuilt:part:sizing` |
| D6 the part-1 test against features Mz removes | gm1/(2 pi Cc) against UGBW, gm6/Cc against the mz_short copy's `.pz`, 1/gm6 and Rz against `.op` | not built: `unbuilt:part:sizing` |
| D7 CI time | a time table, banks 4, 8 and 16 only, a bounded ios, `cargo test --release` | `.ci/run` prints each step's time; doc/ci-time.md records a run; `make test` runs `cargo test --release` on the release build |
| D8 the first work item too large | the first issue stops at unit transistors, rings, the ring check, two faults and CI | this stage: drc, lvs and pex of kedcol_unit_n and kedcol_unit_p and the faults ring_gap and spacing_cut in `signoff run`; the pair, mirror, MiM array and dummy check stay open as `unbuilt:primitive:abba_pair`, `unbuilt:primitive:ratioed_mirror`, `unbuilt:primitive:mim_array`, `unbuilt:check:layout` |
| D9 the comparator study bench cannot reach M1's gate | the cmp bench builds the offset-storage network around kedcol_amp in the deck | not built: `unbuilt:bench:cmp` |
| D10 wake-up of a full bank is unmeasured | a bankwake study bench on the 16-column bank | not built: `unbuilt:bench:bankwake` |
