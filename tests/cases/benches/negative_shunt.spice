* Unstable two-port in place of the LNA: series 50 ohm and a shunt -40 ohm at port 2

.subckt lna RFIN RFOUT VDD VSS VB
R1 RFIN RFOUT 50
R2 RFOUT VSS -40
RDD VDD VSS 2k
.ends lna
