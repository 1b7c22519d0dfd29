# kedcol

kedcol is a Rust tool that draws the column readout of an image sensor on SKY130 from a small library of its own
layout primitives, written as raw GDS. Its core, still to come, is a two-stage Miller op-amp on 3.3 V thick-oxide
devices with power-down, used as a column amplifier and as an auto-zeroed comparator and tiled into banks of 4 to 16
columns. One description of each cell feeds every view: the SPICE netlist, the GDS and the checks.

What is built so far: the design input, the description, the netlister, the technology table, the GDS writer, the
thick-oxide unit-transistor rows (n and p) and their guard rings, the test cells `kedcol_unit_n` and `kedcol_unit_p`,
and the ring check. `signoff/pending` lists everything that is not built or not met yet.

## Set-up

On a fresh machine, from the repository's root:

    make          # builds kedcol and every view of every cell into build/ from the embedded default design
    make test     # cargo tests, and the ring check on every built GDS

`make signoff` runs the project's sign-off, `signoff run signoff/kedcol.toml`. `.ci/run` does all three with an
empty HOME and prints the open items.

## Tools it needs

- Rust (cargo), make and patch.
- The sign-off command `signoff`, which judges DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
  netgen), extraction, the specification's rows and the project's faults. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- ngspice, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.

## Using it

    kedcol build [DESIGN.toml] --out DIR   # default design: designs/default.toml, embedded in the binary
    kedcol check FILE.gds...               # every transistor inside a closed tap ring of its type

The design file holds `columns` (4 to 16), `pitch_um`, `cload_pf` and `[unit]` with `w_um` and `l_um`, the unit
device of both types (the kit's g5v0d10v5 devices: W from 0.42 um, L from 0.5 um, each to 100 um, on the 5 nm grid).
A bad input stops with one line naming the key, the value and what is allowed, exit status 2, and writes nothing:
views are written to a temporary folder and moved into DIR only when all are complete.

## Tree

```
Cargo.toml Cargo.lock Makefile README.md .ci/run
src/        main.rs (CLI), config.rs (design input), tech.rs (layers and rules), build.rs (views),
            describe/ (cells), netlist.rs, layout/ (geometry, primitives, floorplan, gds), check.rs (ring check)
designs/    default.toml
signoff/    kedcol.toml (the project's), kedcol.limits.toml (locked copy of the specification), pending
tests/      Rust tests; cases/ (inputs the project writes), faults/ (patches, each a deliberate test bug)
doc/        review.md (the design review's findings and where each is tested), ci-time.md,
            design_review.rst (cases from the second review of the plan)
```
