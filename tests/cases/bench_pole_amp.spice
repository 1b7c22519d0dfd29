* test case only, never a signed-off cell: kedcol_amp as a linear one-pole amplifier for the ac bench's tests
* tests/benches.rs fills in @GM@, @R_OUT@ and @C_OUT@ in a copy in its run folder.
.subckt kedcol_amp VDD VSS INP INN OUT PD
Gin 0 n INP INN @GM@
Rout n 0 @R_OUT@
Cout n 0 @C_OUT@
Eout OUT 0 n 0 1
.ends kedcol_amp
