* Magic's netlist of a cell with one spiral cut down to its pads

* Black-box entry subcircuit for inductor2_pads abstract view
.subckt inductor2_pads LB LA
.ends

.subckt one_spiral VSS A B
Xinductor2_pads_0 B A inductor2_pads
R0 A A 0.06206
R1 VSS VSS.n1 0.586168
C0 A VSS 1.95721f
C1 B VSS 1.95721f
.ends
