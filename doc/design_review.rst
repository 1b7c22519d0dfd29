Cases from the second review of the plan
========================================

The second review read the plan and the specification; it simulated nothing. Each case below held for the plan as
written. None of the parts it concerns is built yet, so none was simulated here: each case stands as a rule for its
part and on the open-items list (``signoff/pending``) under that part's row, to be benched when the part is built.

Case 1: the auto-zero phase tests nothing
-----------------------------------------

The ios bench as planned starts in the auto-zero phase, so ngspice's operating point already has the inverting input
at the output's level at t = 0 and the 2 us phase proves nothing about S1's resistance. At ss and -40 C a switch with
little overdrive and Cs = 1 pF could leave a time constant near 0.8 us, and a loop that starts from 0 V after power-up
would still be some 0.13 V off after 2 us. No planned bench measures the 45 degrees the plan asks of the auto-zero loop:
the phase-margin row binds kedcol_amp, which has neither S1 nor Cs.

Rule: the ios bench starts in the compare phase, with the inverting input at 0 V and the output at a rail, and then
applies the 2 us auto-zero phase; kedcol_cmp brings a bench of the auto-zero loop's phase margin on the extracted cell
at every corner. Open under ``unbuilt:bench:ios`` and ``unbuilt:cell:kedcol_cmp``.

Case 2: auto-zero clocks in power-down push the input below VSS
---------------------------------------------------------------

PD and the auto-zero clocks are independent inputs. With PD high the output is clamped to 0 V; AZ high then puts the
inverting input at 0 V and VREF on the far plate of Cs; when AZB takes the plate to VIN below VREF, the inverting input
is pushed below VSS by VREF - VIN (about -1.15 V for VREF = 1.65 V and VIN = 0.5 V), forward-biasing S1's n+ junctions
into the substrate in every column and cycle. A PD that falls during an auto-zero phase also stores the offset of an
amplifier that is still waking. The pd and wake benches run kedcol_amp and see neither.

Rule: AZ stays high and AZB low through power-down and until the wake time plus one auto-zero phase has passed after PD
falls, held by the column's switch logic and benched there. Open under ``unbuilt:cell:kedcol_col``.

Case 3: the comparator's output sense
-------------------------------------

VIN reaches the inverting input through Cs and INP is tied to VREF, so the output goes low when VIN is above VREF:
the opposite of what the port names suggest. The ios figure, a mean of a rising and a falling trip point, is the same
for either sense, so an inverted Verilog model would pass every row.

Rule: OUT is high when VIN is below VREF; the cell table and the datasheet say so, and the Verilog model and the
extracted kedcol_cmp are run once with the same inputs on both sides of VREF. Open under ``unbuilt:view:verilog_model``.
