{#- Stage-1 cascode cell with the LNA's own devices, rendered by kasol.netlist from the same sizing. -#}
* {{ title }}

.subckt stage1 G S D VDD VSS VB IBIAS

* input device and cascode
XM1 mid G S well sg13_lv_nmos w={{ m1_w }} l={{ m1_l }} ng={{ m1_ng }}
XM2 D VDD mid well sg13_lv_nmos w={{ m2_w }} l={{ m2_l }} ng={{ m2_ng }}

* cascode replica at 1/N of the input device
XMR1 rmid IBIAS VSS well sg13_lv_nmos w={{ mr1_w }} l={{ m1_l }} ng={{ mr1_ng }}
XMR2 IBIAS VDD rmid well sg13_lv_nmos w={{ mr2_w }} l={{ m2_l }} ng={{ mr2_ng }}

* gate and bulk feeds
XRB1 IBIAS G VSS rppd w={{ rb_w }} l={{ rb_l }}
XRW1 VB well VSS rppd w={{ rw_w }} l={{ rw_l }}

.ends stage1
