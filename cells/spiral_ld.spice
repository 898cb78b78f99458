* Load spiral with its guard ring

.subckt spiral_ld A B VSS

* load-class spiral, parameters as the PCell draws them
XL1 A B VSS inductor2 w=10u s=2.1u d=155.06u nr_r=4

.ends spiral_ld
