* L-pad with a resonant shunt in place of the LNA: series 100 ohm, and a shunt of 50 ohm in series with a
* 500 ohm, 5 nH, 1 pF tank, which opens at 2.25 GHz, where mu has its least value

.subckt lna RFIN RFOUT VDD VSS VB
R1 RFIN RFOUT 100
R2 RFOUT tank 50
RT tank VSS 500
LT tank VSS 5n
CT tank VSS 1p
RDD VDD VSS 2k
.ends lna
