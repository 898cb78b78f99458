* Matched 10 dB T-pad in place of the LNA: arms of 50 (k - 1) / (k + 1) and a shunt of 100 k / (k^2 - 1), k = sqrt(10)

.subckt lna RFIN RFOUT VDD VSS VB
R1 RFIN mid 25.9747
R2 mid RFOUT 25.9747
R3 mid VSS 35.1364
RDD VDD VSS 2k
.ends lna
