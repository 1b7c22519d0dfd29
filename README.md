# kedcol

kedcol is a Rust tool that draws the column readout of an image sensor on SKY130 from a small library of its own
layout primitives, written as raw GDS. Its core is a two-stage Miller op-amp on 3.3 V thick-oxide devices with a MiM
compensation capacitor, a nulling transistor Mz and power-down, used as a column amplifier and as an auto-zeroed
comparator and tiled into banks of 4 to 16 columns. One description of each cell feeds every view: the SPICE
netlist, the GDS and the checks.

What is built so far: the design input, the description, the netlister, the technology table, the GDS writer, the
thick-oxide unit-transistor rows (n and p) and their guard rings, the test cells `kedcol_unit_n` and `kedcol_unit_p`,
the ring check, the matched rows (`kedcol_pair_n`, `kedcol_pair_p`, `kedcol_mirror`, `kedcol_bias_row`) and the dummy
check, the transmission-gate switch `kedcol_tg`, the MiM arrays `kedcol_mim_cc` and `kedcol_mim_cs`, the reference
resistor MB1 as a chain of xhigh_po segments in `kedcol_res`, the square-law fit of the unit transistors, the hand
sizing, the amplifier (`kedcol_bias`, `kedcol_core`, `kedcol_amp`) with its benches op, ac, pd, wake and pz, the
integer-ratio test, the 1.5x test of the hand sizing and the crossings study. The amplifier is laid out by kedcol's
floorplans and router, and signoff holds its rows to its extracted netlist. The auto-zeroed comparator (`kedcol_col`,
the column, and `kedcol_cmp`, the column with its own bias cell) is laid out too, and signoff holds its benches ios,
azloop and azpd to the extracted kedcol_cmp; the reference's comparator study cmp and the systematic offset sysoff
run on kedcol_amp. The tiler draws the banks `kedcol_bank4`, `kedcol_bank8` and `kedcol_bank16`, each clean in drc and
lvs, and kedcol_bank8, the first release's tile, in the kit's density rules too. `signoff/pending` lists everything
that is not built or not met yet.

The column stores the amplifier's offset on Cs (1 pF, 10 MiM units). In the auto-zero phase (AZ high) S1 closes
OUT to INN and S2 takes Cs's far plate to VREF; in the compare phase (AZB high) S3 takes the plate to VIN, so OUT is
high when VIN is below VREF. AZ and AZB come from outside and must not overlap, and AZB must rise at least 20 ns
after AZ falls (the gap of the benches). The column's switch logic gives each switch its phase and complement, opens
S2 two inverter delays after S1, and holds the auto-zero phase through power-down: after PD falls, the hold
ends at the fall of an AZ phase that began after PD fell. The hold relies on a sharp fall of AZ (the benches use
1 ns edges). Under mismatch, a slow fall can end it at the fall of a phase that began before PD fell. PD must be high
while the supply comes up, since the latches start in any state.

The amplifier's cells are drawn as rows of primitives, each in its own guard ring, with a routing channel above each
row. Every net leaves a primitive as a met2 stub at its top edge; in the channel each net has a met1 track of its own,
and a net in more than one channel, or one that runs along the cell's foot, has a met2 spine of its own right of the
rows. The foot of the bias cell and of the core carries VSS and VDD on met4 and NBIAS, ZBIAS, PD and PDB on met3 at
the same heights, the lines that a bank will share. The column places the core at its foot and routes S1, Cs, S2,
S3 and the switch logic in rows above it, with VSS, VDD, PD, AZ, AZB and VREF in lines of their own just above the
core. A net that the router cannot route stops `kedcol build` with a line naming the net, and a pitch_um narrower
than the column (46.99 um) stops it with a line naming the smallest pitch that fits. doc/floorplan.md lists the rows.

A bank places kedcol_bias at its left end and `columns` kedcol_col to its right at `pitch_um`. Each line of a column
continues into the next across the gap, the bias cell's six lines continue into the first column's foot, and the
columns' upper lines (VSS, VDD, PD, AZ, AZB, VREF) run on over the bias cell to the bank's left edge, where the ports
are labelled. VDD and VSS are 3 um lines at the foot and have pins at the right end too. A 16-column bank's worst
column then drops 1.65 mV at ss_85; fed from the left alone it would drop 6.2 mV, and with 1 um lines 4.5 mV, too
near the 5 mV bound for the model's simplifications and the drop inside each column. The tiler models each rail as
its foot line, fed at the pins and tapped where the core's vias meet it, and its upper line, joined to the foot line
by each column's met2 riser, with Magic's resistances of the corner's extraction style. It writes build/tiler/CELL.md
(outline, smallest pitch, each metal's share and the worst column's drop of each rail at each corner) and stops
`kedcol build` when a rail drops more than 5 mV.

The LEF of kedcol_amp, kedcol_cmp and the banks, build/lef/CELL.lef, is written with lef21 from the same layout as
the GDS and in its coordinates. Each port is a pin in the order of the subcircuit, drawn as the top cell's metal
patch under each label of the port. Every metal that the cell uses is obstructed over its extent, except for a hole
one spacing wider than each pin on the pin's own metal, so that signoff's lef check finds all metal under a pin or an
obstruction. A router can reach the pins on the lines (VDD, VSS and PD, and a bank's VREF, AZ and AZB) from the
cell's left edge, and a bank's VDD and VSS from its right edge too. The other pins lie inside, under the metals above
them.

## Set-up

On a fresh machine, from the repository's root:

    make          # builds kedcol and every view of every cell into build/ from the embedded default design, with
                  # the banks of 4 and 16 columns from tests/cases/pass_columns_4.toml and pass_columns_16.toml
    make test     # cargo tests, and the ring and dummy checks on the GDS of every cell, each named

`make signoff` runs the project's sign-off, `signoff run signoff/kedcol.toml`, and then the benches on the
schematic with `signoff sim --schematic` into build/signoff/kedcol-schematic/. `.ci/run` does all three with an
empty HOME and prints the open items.

## Tools it needs

- Rust (cargo), make and patch.
- The sign-off command `signoff`, which judges DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and
  netgen), extraction, the specification's rows and the project's faults. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- ngspice, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.

## Using it

    kedcol build [DESIGN.toml...] --out DIR
                                           # every cell of every design in one build, a bank for each; default
                                           # design: designs/default.toml, embedded in the binary; a cell that two
                                           # designs build must come out the same
    kedcol size [DESIGN.toml] --out DIR    # the hand-sizing report, DIR/sizing/kedcol_amp.md, also printed
    kedcol ratios [DESIGN.toml]            # the integer-ratio test (`make ratios`), with a .op at tt
    make sizing-check                      # the 1.5x test of the hand sizing at tt (kedcol sizing-check)
    kedcol roots FILE                      # the pz bench's figures from the roots of its .pz (signoff runs it)
    kedcol azloop                          # the azloop command bench on kedcol_cmp (signoff runs it at each corner)
    kedcol check FILE.gds...               # every transistor in a closed tap ring of its type, every matched row
                                           # with a dummy at both ends
    kedcol fit --out data/square_law.toml  # the square-law fit at every corner (`make fit`; not part of `make`)
    kedcol crossings                       # the benches at ten crossings, data/crossings.toml (`make crossings`)
    kedcol results --report JSON --schematic CSV --extracted SPICE [--gds DIR] --out MD [DESIGN.toml...]
                                           # doc/results.md from signoff's report, the schematic's values.csv, the
                                           # flat extraction of kedcol_cmp, the built GDS (default build/gds) and
                                           # the tiler on the designs (default: the Makefile's DESIGNS)
                                           # (`make results`, after `make signoff`)
    make picture [CELL=kedcol_core]        # build/picture/CELL.png of a built GDS with KLayout (default kedcol_amp)
    make pictures                          # the amplifier's, the column's and kedcol_bank8's pictures, which the
                                           # results name

The azloop bench measures the auto-zero loop's phase margin on kedcol_cmp's own netlist. Signoff runs `kedcol azloop`
once per corner with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` set. It copies the netlist with INN split
at S1's terminals (S1's side becomes `inn_s1`), puts a voltage source in series and a current source into INN across
the split, and runs two AC analyses with the AZ phase held. Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) gives the
crossing and the margin, printed as `az_pm_deg` and `az_crossing_mhz`. On Magic's flat extraction, where the column's
INN is `xcol_inn`, S1's terminals are the drains and sources on that net, and the input's gates, Cs and the wiring
capacitors stay on INN. A run that cannot measure prints a line starting with `Error:` and exits 1. The sizing report
models the same loop as a lag-lead and gives the phase that it costs at the loop's crossing.

The amplifier's counts come from the hand sizing, which reads the committed square-law table `data/square_law.toml`
(generated by `make fit`, embedded in the binary; `--fit FILE` takes another). `kedcol size` also runs ngspice for
the node capacitances of the sized amplifier, so it needs the kit.

`make sizing-check` builds a copy of the project in build/mz_short with the mz_short patch applied, for the
right-half-plane zero that Mz removes from the real circuit, and then holds gm1/(2 pi Cc), gm6/Cc, 1/gm6 and the Rz
target within a factor of 1.5 of the ac bench, the copy's `.pz` and `.op`. `make crossings` runs the benches at the
crossings of the corners outside CI and writes `data/crossings.toml`. `make results` writes `doc/results.md` from
the report of the last `make signoff`, which records the commit it ran on; the tree must be committed and at that
commit. Signoff holds a row to the extracted netlist once every cell of its bench is laid out, and to the schematic
until then, so a run holds each row on one netlist only. The results show both, taking the schematic's values of a
row held after extraction from `make signoff`'s `signoff sim --schematic`. Their Layout section shows
`doc/floorplan.md` as written, when it exists, and the outlines of the column and the comparator from the built GDS,
with each metal's share of them beside the kit's density bound. The banks of the designs that `make` builds follow:
each bank's outline and metal shares from its GDS, and its smallest pitch and its rails' drops from kedcol's tiler,
which `kedcol results` runs on the same designs and whose outline the GDS must match.

Each matched row keeps a dummy finger at each end with gate, source and drain on the ring's net, which LVS drops.
The pair and the load are common-centroid (A B B A B A A B for four fingers each). The mirror rows interleave
their two devices at the ratio of their counts. `make test` checks the pair's centroids, the rows' finger counts, and
the capacitance between each MiM cell's plates from signoff's extraction against the kit's area and perimeter
figures within 10%. `make results` also shows the extracted wiring capacitance on the drains of the pair and the load,
and between INN and each phase line of the column in the flat extraction of kedcol_cmp.

The design file holds `columns` (4 to 16), `pitch_um`, `cload_pf` and `[unit]` with `w_um` and `l_um`, the unit
device of both types (the kit's g5v0d10v5 devices: W from 0.42 um, L from 0.5 um, each to 100 um, on the 5 nm grid).
A bad input stops with one line naming the key, the value and what is allowed, exit status 2, and writes nothing:
views are written to a temporary folder and moved into DIR only when all are complete. A unit that the square-law table
was not fitted for is refused in the same way, since the amplifier cannot be sized without its fit.

## Tree

```
Cargo.toml Cargo.lock Makefile README.md .ci/run
src/        main.rs (CLI), config.rs (design input), spec.rs (the specification's corners and rows), tech.rs (layers
            and rules), units.rs, build.rs (the flow from a design through the sizing and the description to the
            views, and the tiler's report), sizing.rs (hand sizing), describe/ (cells at the sizing's counts),
            layout/ (geometry, primitives, row (bused finger rows), mim, resistor, switch, block (primitives with
            their pins), router, floorplan, column (the comparator's column), bank (the tiler's floorplan)), views/
            (netlist, gds, lef), rails.rs (the banks' supply drop), ngspice.rs, fit.rs (square-law fit),
            sizing_check.rs (its 1.5x test), azloop.rs (the auto-zero loop's margin), offset.rs (the offsets by
            hand), ratio.rs (integer-ratio test), bench.rs (a bench outside signoff), crossings.rs, pz.rs (roots of
            .pz), results.rs (doc/results.md), complex.rs, check.rs (ring check), dummy_check.rs (dummy check),
            capacitance.rs (a MiM cell's plates by hand and extracted), resistance.rs (the resistor chain by hand and
            extracted), parasitics.rs (wiring capacitance by net from an extracted netlist), coupling.rs (INN's to
            the phase lines), outline.rs (a built cell's width and height), density.rs (its share of each metal)
designs/    default.toml
benches/    op, ac, pd, wake, pz, sysoff and cmp decks of the amplifier, ios and azpd of the comparator; fit/ (decks of
            make fit)
data/       square_law.toml (generated by make fit), crossings.toml (generated by make crossings)
signoff/    kedcol.toml (the project's), kedcol.limits.toml (locked copy of the specification), pending
tests/      Rust tests; cases/ (inputs the project writes), fixtures/ (signoff's reports of kedcol and of a toy
            project with its rows held after extraction), faults/ (patches, each a deliberate test bug)
doc/        results.md (generated by make results), floorplan.md (the amplifier's rows), picture.py (make picture),
            review.md (the design review's findings and where each is tested), ci-time.md, design_review.rst (cases
            from the second review of the plan)
```
