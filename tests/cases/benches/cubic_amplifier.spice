* Memoryless cubic amplifier in place of the LNA: 50 ohm in and out, v(x) = 10 v(in) - 1000 v(in)^3

.subckt lna RFIN RFOUT VDD VSS VB
RIN RFIN VSS 50
BAMP x VSS V = 10 * v(RFIN) - 1000 * v(RFIN) * v(RFIN) * v(RFIN)
ROUT x RFOUT 50
RDD VDD VSS 2k
.ends lna
