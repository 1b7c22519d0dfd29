# kedcol: the design review's findings and where each is tested

One row per finding of "kedcol: design review of the plan" (D1 to D15, and D21). A finding whose part is not built yet names
the open row of `signoff/pending` that will bring its test.

| finding | what it asks | covered by |
|---|---|---|
| D1 power-down leaves M6 on in a follower | PDB pull-ups on the first-stage output and the load's gate line; pd bench as a follower; wake prints OUT at t0 | the pull-ups MXOFF and MLOFF and the clamp MOUTOFF in kedcol_core; signoff's pd_current and wake_time rows at every corner (the pd and wake benches, both followers, on the extracted kedcol_amp); the wake bench prints vout_t0_v and fails its run when OUT is not below 0.1 V at t0 (`wake_fails_unless_out_starts_below_a_tenth_of_a_volt` in tests/benches.rs) |
| D2 planted faults the sizing cannot catch | Mz nulling, gm6 about 1.5 to 2 gm1; the sizing report predicts each fault; tail_half listed as a miss, tail_half_ratio caught by the ratio test | `kedcol size` predicts the phase margin with Cc/4 and with Mz shorted and the gain with the tail halved at every corner; signoff's faults check runs cc_quarter, mz_short, tail_half and tail_half_ratio; tail_half stands in `signoff/pending` with both figures |
| D3 the ac bench's loop break | 1 TH with 1 F, gain at 0.1 Hz, flat within 0.5 dB to 1 Hz | the ac bench fails its run past 0.5 dB (`ac_flatness_just_past_fails`, `ac_flatness_just_inside_passes_with_known_figures` in tests/benches.rs); gain_db against the slope of a DC sweep (`ac_gain_against_dc_sweep_slope`); f_p1_hz against UGBW over the gain (`ac_f_p1_against_ugbw_over_gain`) |
| D4 transmission gates without complementary drive | two unit inverters per column; 2-unit halves with 1-unit dummies | the switch kedcol_tg: NMOS half MN on PH and PMOS half MP on PHB, 2 units each, with a 1-unit dummy at A and at B of each driven by the complement (tests/switch.rs), clean in drc, lvs and pex; the inverters, the column and the gap's transient: `unbuilt:cell:kedcol_col` |
| D5 the reference branch and the budget | MB1 as series segments of xhigh_po; series counts in the description; tt budget over the worst-corner ratio | MB1 is xhigh_po segments in series in kedcol_bias; `kedcol size` sets the typical budget from the fitted worst-corner spread of the reference and predicts the supply current at every corner; signoff's supply_current row at every corner, on the extracted kedcol_amp |
| D6 the part-1 test against features Mz removes | gm1/(2 pi Cc) against UGBW, gm6/Cc against the mz_short copy's `.pz`, 1/gm6 and Rz against `.op` | `kedcol sizing-check` (`make sizing-check`, and `sizing_holds_within_a_factor_of_one_and_a_half` in tests/sizing_check.rs) holds the four figures at tt within a factor of 1.5, the gm6/Cc twin from `.pz` of a copy with the mz_short patch applied; a right-half-plane pole there fails the analysis; the factor's edges and missing or garbled outputs in src/sizing_check.rs's unit tests |
| D7 CI time | a time table, banks 4, 8 and 16 only, a bounded ios, `cargo test --release` | `.ci/run` prints each step's time; doc/ci-time.md records a run; `make test` runs `cargo test --release` on the release build |
| D8 the first work item too large | the first issue stops at unit transistors, rings, the ring check, two faults and CI | the first stage: drc, lvs and pex of kedcol_unit_n and kedcol_unit_p and the faults ring_gap and spacing_cut in `signoff run`; the pair, the mirror rows, the MiM array, the switch and the dummy check came in the second, each a test cell with its own drc, lvs and pex in `signoff run` |
| D9 the comparator study bench cannot reach M1's gate | the cmp bench builds the offset-storage network around kedcol_amp in the deck | benches/cmp.sp splits the pair's thresholds by gate-series sources at INP and INN, 5% of the unit nfet's threshold that the deck finds at the run's corner, and builds Cs and the three switches of kit devices around kedcol_amp; signoff's study rows cmp_raw_offset and cmp_stored_offset at every corner; `cmp_raw_offset_is_the_split_at_every_corner` in tests/offset.rs holds the raw figure within 10% of the split of the fitted Vth, and the stand-in cases there check its sign and its `Error` lines |
| D10 wake-up of a full bank is unmeasured | a bankwake study bench on the 16-column bank | not built: `unbuilt:bench:bankwake` |
| D11 an uncaught planted fault needs its locked row | a planted fault that is not caught keeps its `kedcol:faults:NAME` row with the predicted and simulated figures | tail_half is planted and caught neither on the schematic nor after extraction; its locked row stands in `signoff/pending` with the sizing's prediction and signoff's figure, beside a `misses:` row, and `.ci/run` stays green with it |
| D12 cc_quarter is caught only where the design puts it | the sizing predicts the margin at Cc/4 and with Mz shorted, with the first-stage node's capacitance from `.op` | `kedcol size` reads C1 and the mirror node's capacitance from a `.op` of the sized amplifier at every corner and prints both fault predictions; signoff's runs of cc_quarter and mz_short judge the extracted kedcol_amp, each copy drawn and extracted from its patched description, and doc/results.md shows both beside the predictions |
| D13 the common-centroid test cannot pass at every count | even counts of at least 4 for M1/M2 and M3/M4 | the sizing rounds both to even counts of at least 4; the integer-ratio test fails a count of 2 or 3 (`pair_of_two_or_three_fails` in tests/ratio.rs); the pair's layout test: kedcol_pair_n and kedcol_pair_p at the sized count of 6 pass the centroid test, counts of 4 and 8 pass, and 2 and 3 fail it (tests/matched_rows.rs); the dummy check on the drawn pair and load |
| D14 the mirror row spans two cells | M5 and M7 in one row in kedcol_core, MB2 and the stack's sink in one row in kedcol_bias; `.op` ratios within 10% | the integer-ratio test's `.op` at tt (`kedcol ratios`, `make ratios`, fault tail_half_ratio); the rows kedcol_mirror (M5 and M7) and kedcol_bias_row (MB2 and MB5), each device drawn at its count (`mirror_rows_draw_each_device_at_its_count` in tests/matched_rows.rs) and held by the dummy check; the same rows drawn in kedcol_core and kedcol_bias, where `make check` runs the dummy check on them |
| D15 `.pz` through the loop break finds a right-half-plane pole | `.pz` open loop with INN at the DC value that puts OUT at 1.65 V; mz_short joins Mz's source and drain nets | the mz_short patch joins the nets (tests/faults/mz_short.patch); the pz bench runs open loop with INN found by a DC sweep and fails on a right-half-plane pole (`kedcol roots`, its post in signoff); `no_right_half_plane_pole_at_any_corner` in tests/pz.rs runs it at the seven corners |
| D21 the netlister's m= hides the finger count from the kit's mismatch model | `mult=COUNT` beside `m=COUNT`; the raw offset's sigma over 40 samples at tt within a factor of 1.5 of the hand value | the netlister writes both (src/netlist.rs's unit tests); signoff's study row raw_offset_sigma (the sysoff bench over 40 fixed seeds at tt); `raw_offset_sigma_against_the_kit_coefficients` in tests/offset.rs runs seeds 1 to 40 and holds their sigma to kedcol::offset's hand value from the kit's sw_mm_vth0 coefficients |
