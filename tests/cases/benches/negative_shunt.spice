* Unstable two-port in place of the LNA: series 50 ohm and a shunt -40 ohm at port 2

.subckt lna RFIN RFOUT VDD VSS VB IBIAS
R1 RFIN RFOUT 50
R2 RFOUT VSS -40
RIB IBIAS VSS 5k
.ends lna
