#!/bin/sh
# Writes the expected netlists of the primitives and the amplifier's cells from a fresh build of the default design.
set -eu
cd "$(dirname "$0")/../.."
make views >/dev/null
for cell in kedcol_unit_n kedcol_unit_p kedcol_pair_n kedcol_pair_p kedcol_mirror kedcol_bias_row kedcol_tg kedcol_mim_cc kedcol_mim_cs kedcol_res kedcol_bias kedcol_core kedcol_amp kedcol_col kedcol_cmp; do
    { echo "* expected netlist of $cell from designs/default.toml for tests/netlist.rs, written from kedcol's netlister by tests/cases/expected_netlists.sh"
      cat "build/spice/$cell.spice"; } > "tests/cases/$cell.spice"
done
