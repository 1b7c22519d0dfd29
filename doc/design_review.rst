Cases from the second review of the plan
========================================

The second review read the plan and the specification; it simulated nothing. Each case below held for the plan as
written and stands as a rule for its part. Cases 1 and 2 are benched on the schematic of kedcol_cmp, and after
extraction once the comparator is laid out. Case 3 waits for the Verilog model.

Case 1: the auto-zero phase tests nothing
-----------------------------------------

The ios bench as planned starts in the auto-zero phase, so ngspice's operating point already has the inverting input
at the output's level at t = 0 and the 2 us phase proves nothing about S1's resistance. At ss and -40 C a switch with
little overdrive and Cs = 1 pF could leave a time constant near 0.8 us, and a loop that starts from 0 V after power-up
would still be some 0.13 V off after 2 us. No planned bench measures the 45 degrees the plan asks of the auto-zero loop:
the phase-margin row binds kedcol_amp, which has neither S1 nor Cs.

Rule: the ios bench starts in the compare phase, with the inverting input at 0 V and the output at a rail, and then
applies the 2 us auto-zero phase; kedcol_cmp brings a bench of the auto-zero loop's phase margin on the extracted cell
at every corner.

Tests: benches/ios.sp starts with PD high in a compare phase, so OUT is clamped to 0 V and the column's hold keeps S1
closed with INN at 0 V. PD falls 70 ns before the 2 us auto-zero phase, so that phase has to carry INN from 0 V to the
stored level through S1. signoff runs it over 40 samples at every corner (offset_ios). The slow ramp at a 1 ns step
and the tighter tolerance agree with it in tests/ios.rs. The loop's margin is the azloop command bench on kedcol_cmp's
own netlist at every corner (az_phase_margin, at least 45 degrees), with a second simulation from separate cells and
the sizing's lag-lead model held against it in tests/azloop.rs. After extraction it stands open under
``unbuilt:cell:kedcol_cmp``.

Case 2: auto-zero clocks in power-down push the input below VSS
---------------------------------------------------------------

PD and the auto-zero clocks are independent inputs. With PD high the output is clamped to 0 V; AZ high then puts the
inverting input at 0 V and VREF on the far plate of Cs; when AZB takes the plate to VIN below VREF, the inverting input
is pushed below VSS by VREF - VIN (about -1.15 V for VREF = 1.65 V and VIN = 0.5 V), forward-biasing S1's n+ junctions
into the substrate in every column and cycle. A PD that falls during an auto-zero phase also stores the offset of an
amplifier that is still waking. The pd and wake benches run kedcol_amp and see neither.

Rule: AZ stays high and AZB low through power-down and until the wake time plus one auto-zero phase has passed after PD
falls, held by the column's switch logic and benched there.

Tests: the column's two latches, both cleared by PD, hold S1 and S2 closed and S3 open until an auto-zero phase that
began after PD fell has ended, provided AZ falls sharply.
benches/azpd.sp toggles AZ and AZB with PD high and VIN 1 V below VREF, then lets PD fall once in a compare phase and
once 50 ns before an AZ fall. signoff judges the lowest INN (pd_inn_min, at least -0.3 V) and the first decisions at
5 mV either side of VREF (the four wake_decision rows) at every corner. The faults hold_early and hold_gone plant the
two failures, and tests/azpd.rs runs the bench on both.

Case 3: the comparator's output sense
-------------------------------------

VIN reaches the inverting input through Cs and INP is tied to VREF, so the output goes low when VIN is above VREF:
the opposite of what the port names suggest. The ios figure, a mean of a rising and a falling trip point, is the same
for either sense, so an inverted Verilog model would pass every row.

Rule: OUT is high when VIN is below VREF; the cell table and the datasheet say so, and the Verilog model and the
extracted kedcol_cmp are run once with the same inputs on both sides of VREF. Open under ``unbuilt:view:verilog_model``.
