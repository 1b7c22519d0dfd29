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

Each primitive brings every net out as a met2 stub at its top edge: a bused row's met2 buses leave its ring in a
staircase on the right, so that each bus rises past the ends of the buses above it, and the ring's net leaves through
a via on the ring's top strap. In the channel above the row each net has a met1 track of its own, and a net that
appears in more than one channel or runs along the cell's foot also has a met2 spine of its own to the right of
the rows. The foot of both cells carries the lines that a bank shares: VSS and VDD on met4, then NBIAS, ZBIAS, PD and
PDB on met3, in the same order and at the same heights, so that kedcol_amp joins them across the gap between the
two cells.
