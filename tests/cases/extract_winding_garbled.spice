* Magic's netlist of a spiral alone with a garbled capacitance

.subckt inductor2
C0 m6_n3515_n200# sub 19.5x66f $ **FLOATING
.ends
