* Two spirals of different size, as drawn by tests/test_extract.py

.subckt two_spirals A B C D VSS

* parameters as the PCell draws them (d asked 60u and 80u)
XL1 A B VSS inductor2 w=5u s=2.1u d=84.8u nr_r=3
XL2 C D VSS inductor2 w=6u s=2.1u d=97.9u nr_r=5

.ends two_spirals
