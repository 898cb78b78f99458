* Magic's netlist of a spiral alone, its winding in two capacitors to the substrate

.subckt inductor2
C0 m6_n3515_n200# sub 19.566f $ **FLOATING
C1 sub m6_n3515_n200# 0.434f
.ends
