kedcol_amp places kedcol_bias on the left and kedcol_core on the right. Each of the two is drawn as rows of
primitives from the bottom up, every primitive in its own guard ring, with a routing channel above each row.

| cell | row | primitives |
|---|---|---|
| kedcol_core | 1 | M5 and M7, the mirror row (ratioed, end dummies) |
| kedcol_core | 2 | M1 and M2, the input pair (common-centroid, end dummies); the output clamp MOUTOFF |
| kedcol_core | 3 | M3 and M4, the load (common-centroid, end dummies); the pull-ups MXOFF and MLOFF |
| kedcol_core | 4 | M6 |
| kedcol_core | 5 | Mz; Cc, a MiM array of unit capacitors |
| kedcol_bias | 1 | MB2 and MB5, the bias row (ratioed, end dummies); MINVN and MNBOFF |
| kedcol_bias | 2 | MB3 and MB4, the Mz stack; MREFSW, MINVP and MZBOFF |
| kedcol_bias | 3 | MB1, the xhigh_po segments in series |
| kedcol_col | 1 | kedcol_core, as drawn for the amplifier |
| kedcol_col | 2 | S1; Cs, 10 MiM units two wide and five tall with no dummy |
| kedcol_col | 3 | S2; S3 |
| kedcol_col | 4 | the NMOS and the PMOS of the drivers: the NAND and inverters of S1's and S2's phases and of S3's |
| kedcol_col | 5 | the NMOS and the PMOS of the release latch |
| kedcol_col | 6 | the NMOS and the PMOS of AZ's inverter and the arm latch |

Each primitive brings every net out as a met2 stub at its top edge: a bused row's met2 buses leave its ring in a
staircase on the right, so that each bus rises past the ends of the buses above it, and the ring's net leaves through
a via on the ring's top strap. In the channel above the row each net has a met1 track of its own, and a net that
appears in more than one channel or runs along the cell's foot also has a met2 spine of its own to the right of
the rows. The foot of both cells carries the lines that a bank shares: VSS and VDD on met4, then NBIAS, ZBIAS, PD and
PDB on met3, in the same order and at the same heights, so that kedcol_amp joins them across the gap between the
two cells.

Every port of the core without a line (INN, INP and OUT) rises on a spine of its own to the core's top edge. The
column places the core at its foot and routes the rows above it on their own, with lines of their own just above the
core: VSS and VDD on met4, then PD, AZ, AZB and VREF on met3. The core's three pins rise through those lines into the
first channel of the rows above, right of their spines, and met2 risers right of everything join the upper VSS, VDD
and PD lines to the core's. All twelve lines span the column, so a bank joins them column to column, and
kedcol_cmp joins the first six to kedcol_bias's.

INN is kept short and away from the phases. S1 sits beside Cs at the top of their row, so INN lies in one channel
with its track between those of VSS and VDD. The switch's buses run B, A, PH, PHB from the bottom, so S1's B side
(INN) sees the two phases' buses only past A (OUT), and its couplings to S1's phase and complement come out equal.
A net that a logic row joins on its own (the inner node of a gate) gets no pin. The column is 46.99 um wide, and
`kedcol build` refuses a pitch_um below that with one line naming the smallest pitch that fits.
