* A stand-in kedcol_amp: a gain of 1e4 about mid-supply with the input offset @VOS_V@ V, smoothly limited to the rails
.subckt kedcol_amp VDD VSS INP INN OUT PD
Bout OUT VSS V = 1.65 + 1.65 * tanh(1e4 / 1.65 * (v(INP) - v(INN) - @VOS_V@))
.ends kedcol_amp
