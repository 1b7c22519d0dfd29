# kedcol: the design review's findings and where each is tested

One row per finding of "kedcol: design review of the plan" (D1 to D21, D25 and D26), and one on the comparator's clock
edges. A finding whose part is not built yet names the open row of `signoff/pending` that will bring its test.

| finding | what it asks | covered by |
|---|---|---|
| D1 power-down leaves M6 on in a follower | PDB pull-ups on the first-stage output and the load's gate line; pd bench as a follower; wake prints OUT at t0 | the pull-ups MXOFF and MLOFF and the clamp MOUTOFF in kedcol_core; signoff's pd_current and wake_time rows at every corner (the pd and wake benches, both followers, on the extracted kedcol_amp); the wake bench prints vout_t0_v and fails its run when OUT is not below 0.1 V at t0 (`wake_fails_unless_out_starts_below_a_tenth_of_a_volt` in tests/benches.rs) |
| D2 planted faults the sizing cannot catch | Mz nulling, gm6 about 1.5 to 2 gm1; the sizing report predicts each fault; tail_half listed as a miss, tail_half_ratio caught by the ratio test | `kedcol size` predicts the phase margin with Cc/4 and with Mz shorted and the gain with the tail halved at every corner; signoff's faults check runs cc_quarter, mz_short, tail_half and tail_half_ratio; tail_half stands in `signoff/pending` with both figures |
| D3 the ac bench's loop break | 1 TH with 1 F, gain at 0.1 Hz, flat within 0.5 dB to 1 Hz | the ac bench fails its run past 0.5 dB (`ac_flatness_just_past_fails`, `ac_flatness_just_inside_passes_with_known_figures` in tests/benches.rs); gain_db against the slope of a DC sweep (`ac_gain_against_dc_sweep_slope`); f_p1_hz against UGBW over the gain (`ac_f_p1_against_ugbw_over_gain`) |
| D4 transmission gates without complementary drive | two unit inverters per column; 2-unit halves with 1-unit dummies | the switch kedcol_tg: NMOS half MN on PH and PMOS half MP on PHB, 2 units each, with a 1-unit dummy at A and at B of each driven by the complement (tests/switch.rs), clean in drc, lvs and pex; the column's switch logic gives each switch its phase and complement, and `no_switch_conducts_in_the_gap` in tests/column.rs holds the charge that VIN gives the column in the 20 ns gap below 1 fC at tt, against over 10 fC with the PMOS halves on the other phase |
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
| D16 a latch cleared by the next AZ fall releases auto-zero during wake-up | two latches: armed by AZ low while PD is low, released by the AZ phase after it; azpd with PD falling 50 ns before an AZ fall | the switch logic in kedcol_col (src/describe/cmp.rs); signoff's rows pd_inn_min and the four wake_decision rows of the azpd bench at every corner, on the extracted kedcol_cmp; the faults hold_early (the hold cleared by the first AZ fall after PD fell, caught by wake_decision_late_above) and hold_gone (no hold, caught by pd_inn_min); tests/azpd.rs runs the bench on kedcol_cmp and on both faults at tt |
| D16's hold and the phase gap rest on AZ's edges | a sharp fall of AZ; AZB rising at least 20 ns after it | the README states both; the azpd and ios benches use 1 ns edges and a 20 ns gap |
| D17 a loop-gain deck of separate cells never simulates kedcol_cmp | az_phase_margin by a command bench on kedcol_cmp's own netlist, INN split at S1's terminals | `kedcol azloop`, signoff's command bench azloop with `cell = "kedcol_cmp"`, and the row az_phase_margin (at least 45 degrees) at every corner; on the extracted kedcol_cmp the bench splits the flat netlist at the drains and sources on xcol_inn (`a_flat_netlist_is_split_at_s1s_diffusions_alone` in tests/azloop.rs); `the_whole_comparator_agrees_with_separate_cells_at_tt` holds it within 2 degrees of a deck of kedcol_amp, kedcol_tg and kedcol_mim_cs |
| D18 the ios bench at a 1 ns step breaks the CI budget | a 10 ns step; the ramp and step compared at tt; the time in doc/ci-time.md | benches/ios.sp at a 20 ns step, since a run on the extracted kedcol_cmp costs twice the schematic's (doc/ci-time.md); `ramp_ten_times_slower_at_one_nanosecond_agrees` and `reltol_of_one_in_a_million_moves_it_little` in tests/ios.rs at tt, seed 1; doc/ci-time.md gives its CPU time per run |
| D19 Cs with its dummy ring is wider than the pitch | the column's Cs without a dummy ring; density judged on kedcol_bank8 | kedcol_col's Cs is 10 MiM units two wide and five tall with no dummy (`cs_stands_two_units_wide` in tests/column_layout.rs); the column is 46.99 um wide, and `pitch_at_the_column_width` in tests/cli.rs refuses a pitch one grid step narrower and builds at the width; doc/results.md gives each metal's share of the column; signoff's drc runs the kit's density rules on kedcol_bank8 (`density = true`), and the tiler reports each metal's share of every bank in build/tiler and doc/results.md |
| D20 a single-pole model of S1 misjudges the auto-zero loop | the lag-lead of S1, S2, Cs and INN's capacitance at the loop's own crossing | `kedcol size` reports the loop's pole, zero, crossing and cost at every corner; `the_sizings_lag_lead_cost_holds_against_the_benches_at_tt` and `the_sizings_switch_resistance_holds_against_an_op_at_tt` in tests/azloop.rs hold the cost within a factor of 1.5 of the ac bench's margin less az_phase_margin, and S1's resistance against a `.op`; the factor's edges in src/sizing_check.rs's unit tests |
| D21 the netlister's m= hides the finger count from the kit's mismatch model | `mult=COUNT` beside `m=COUNT`; the raw offset's sigma over 40 samples at tt within a factor of 1.5 of the hand value | the netlister writes both (src/netlist.rs's unit tests); signoff's study row raw_offset_sigma (the sysoff bench over 40 fixed seeds at tt); `raw_offset_sigma_against_the_kit_coefficients` in tests/offset.rs runs seeds 1 to 40 and holds their sigma to kedcol::offset's hand value from the kit's sw_mm_vth0 coefficients |
| D25 the far column of a 16-column bank sees 12 mV on each rail | VDD and VSS pins at both ends of the bank, or wider rails; the tiler reports the far column's drop and `kedcol build` fails above 5 mV; a hand ladder sum, a narrowed-rail case and a `.op` of bank16 extracted with resistance | the bank's VDD and VSS foot lines are 3 um wide and pinned at both ends (src/layout/bank.rs); kedcol::rails solves each rail as its foot line and its upper line joined by the columns' risers, at every corner, and build/tiler/CELL.md reports the worst column (1.65 mV for kedcol_bank16 at ss_85, 6.2 mV fed from one end, `kedcol build` of commit 2113de7); `the_tilers_drop_is_the_ladder_by_hand` in tests/rails.rs holds the foot line alone within 1% of the hand ladder sum and the tiler's rail between that and the two lines tied; `a_rail_narrowed_just_past_the_bound_is_refused` narrows the lines until the drop is just past 5 mV and `kedcol::rails::check` refuses it, naming rail, column, corner and drop; `the_extracted_bank_drops_as_the_tiler_says_at_ff_85` extracts kedcol_bank16 with wire resistance (`signoff extract` with tests/cases/rails_rc.toml), feeds both ends, runs a transient from power-down and holds the core's supply difference between columns 15 and 7 within 25% of the tiler's (3.46 against 3.62 mV, `cargo test` on commit 2113de7); `every_count_from_four_to_sixteen_tiles_within_the_drop` in tests/bank.rs |
| D26 a second `kedcol build` deletes the first build's bank | one `kedcol build` of every design that moves all views in once; `make check` names the files it expects | `make` runs one `kedcol build` of designs/default.toml, tests/cases/pass_columns_4.toml and pass_columns_16.toml; `one_build_keeps_every_designs_bank` in tests/bank.rs finds all three banks' netlists, GDS and tiler reports after one build and `kedcol check` failing on a named bank whose GDS is gone; `designs_that_build_one_cell_differently_are_refused` stops a build in which two designs draw one cell differently, writing nothing; `make_check_names_every_built_cell` holds the Makefile's list of cells for `make check` equal to every cell with a layout |
