* stand-in for kedcol_cmp in tests/azpd.rs: OUT and INN as expressions of the ports, INN where the azpd bench probes it
.subckt kedcol_cmp VDD VSS VIN VREF OUT PD AZ AZB
Xcol VIN VREF OUT PD kedcol_col
.ends kedcol_cmp

.subckt kedcol_col VIN VREF OUT PD
* PD 10 ns late, for expressions that must not see VIN's step as PD falls
Rlate PD pd_late 1k
Clate pd_late 0 10p
Bout OUT 0 V = @OUT@
Binn @INN_NODE@ 0 V = @INN@
.ends kedcol_col
