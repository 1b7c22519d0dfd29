* test case only, never a signed-off cell: kedcol_amp as a follower settling through R and C after PD falls
* tests/benches.rs fills in @R@, @C@ and OUT in power-down, @HOLD@ volts, in a copy in its run folder.
.subckt kedcol_amp VDD VSS INP INN OUT PD
Bdrive drive 0 v = v(INP) * (1 - v(PD) / v(VDD)) + @HOLD@ * v(PD) / v(VDD)
R1 drive n @R@
C1 n 0 @C@
Eout OUT 0 n 0 1
.ends kedcol_amp
