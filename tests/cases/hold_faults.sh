#!/bin/sh
# Writes kedcol_cmp with each hold fault for tests/azpd.rs, from a patched copy of the project.
set -eu
cd "$(dirname "$0")/../.."
for fault in hold_early hold_gone; do
    make -s patched FAULT=$fault COPY=build/$fault >/dev/null
    { echo "* kedcol_cmp with the fault $fault (tests/faults/$fault.patch) for tests/azpd.rs, written from kedcol's netlister by tests/cases/hold_faults.sh"
      cat "build/$fault/build/spice/kedcol_cmp.spice"; } > "tests/cases/kedcol_cmp_$fault.spice"
done
