* Magic's netlist of a cell with a black-box call of a cell that is no spiral

* Black-box entry subcircuit for inductor2_pads abstract view
.subckt inductor2_pads LB LA
.ends

* Black-box entry subcircuit for bondpad_pads abstract view
.subckt bondpad_pads P
.ends

.subckt two_spirals VSS A B
Xinductor2_pads_0 B A inductor2_pads
Xbondpad_pads_0 A bondpad_pads
C0 A VSS 1.95721f
C1 B VSS 1.95721f
.ends
