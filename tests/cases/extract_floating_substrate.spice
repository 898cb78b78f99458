* Magic's netlist of a cell with one spiral and no substrate tie, in which
* the substrate node sub reaches VSS only through a capacitor

* Black-box entry subcircuit for inductor2_pads abstract view
.subckt inductor2_pads LB LA
.ends

.subckt one_spiral VSS A B
Xinductor2_pads_0 B A inductor2_pads
R0 VSS VSS.n1 0.586168
C0 A sub 1.95721f
C1 B sub 1.95721f
C2 VSS sub 143f
.ends
