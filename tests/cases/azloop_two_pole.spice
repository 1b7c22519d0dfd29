* test case only, never a signed-off cell: kedcol_cmp as a linear two-pole amplifier with S1, S2 and Cs, for azloop
* tests/azloop.rs fills in @GM@ in a copy in its run folder; A0 = GM x 10 MOhm, poles at 1 kHz and 20 MHz.
.subckt standin_core INP INN OUT
G1 0 first INP INN @GM@
R1 first 0 10meg
C1 first 0 15.9155p
G2 0 second first 0 1m
R2 second 0 1k
C2 second 0 7.95775p
Eout OUT 0 second 0 1
.ends standin_core

.subckt standin_s1 A B
R A B 5k
.ends standin_s1

.subckt standin_s2 A B
R A B 4.5k
.ends standin_s2

.subckt kedcol_col VDD VSS VIN VREF OUT
XCORE VREF INN OUT standin_core
CS INN plate 1p
XS1 OUT INN standin_s1
XS2 plate VREF standin_s2
.ends kedcol_col

.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB
XCOL VDD VSS VIN VREF OUT kedcol_col
.ends kedcol_cmp
