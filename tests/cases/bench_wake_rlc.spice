* test case only, never a signed-off cell: kedcol_amp as a follower ringing through R, L and C after PD falls
* tests/benches.rs fills in @R@, @L@ and @C@ in a copy in its run folder.
.subckt kedcol_amp VDD VSS INP INN OUT PD
Bdrive drive 0 v = v(INP) * (1 - v(PD) / v(VDD))
R1 drive m @R@
L1 m n @L@
C1 n 0 @C@
Eout OUT 0 n 0 1
.ends kedcol_amp
