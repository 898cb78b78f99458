* L-pad two-port in place of the LNA: series 100 ohm from port 1, shunt 50 ohm at port 2

.subckt lna RFIN RFOUT VDD VSS VB IBIAS
R1 RFIN RFOUT 100
R2 RFOUT VSS 50
RIB IBIAS VSS 5k
.ends lna
