* L-pad two-port in place of the LNA: series 100 ohm from port 1, shunt 50 ohm at port 2

.subckt lna RFIN RFOUT VDD VSS VB
R1 RFIN RFOUT 100
R2 RFOUT VSS 50
RDD VDD VSS 2k
.ends lna
