* Magic's netlist of a spiral alone whose winding came out as two nets

.subckt inductor2
C0 m6_n3515_n200# sub 9.566f $ **FLOATING
C1 m6_n3000_n200# sub 10.0f $ **FLOATING
.ends
