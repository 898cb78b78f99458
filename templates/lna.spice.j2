{#- Two-stage cascode LNA on its own bias reference. Every size is a variable: kasol.netlist renders it with numbers
    for cells/lna.spice and with parameter names for the batch decks, which change them with alterparam. -#}
* {{ title }}

{{ bias_ref }}
.subckt lna RFIN RFOUT VDD VSS VB

* reference current into both replica stacks
XREF IBIAS VDD VSS VB bias_ref

* input match
XCIN RFIN in1 cap_cmim w={{ cin_side }} l={{ cin_side }}
XLG in1 g1 VSS inductor2 w={{ lg_w }} s={{ lg_s }} d={{ lg_d }} nr_r={{ lg_nr }}
{%- if cex %}
XCEX g1 s1 cap_cmim w={{ cex_side }} l={{ cex_side }}
{%- endif %}
XLS s1 VSS VSS inductor2 w={{ ls_w }} s={{ ls_s }} d={{ ls_d }} nr_r={{ ls_nr }}

* stage 1 in its isolated well, with LD1 from VDD
XM1 m1 g1 s1 well1 sg13_lv_nmos w={{ m1_w }} l={{ m1_l }} ng={{ m1_ng }}
XM2 d1 VDD m1 well1 sg13_lv_nmos w={{ m2_w }} l={{ m2_l }} ng={{ m2_ng }}
XLD1 VDD d1 VSS inductor2 w={{ ld1_w }} s={{ ld1_s }} d={{ ld1_d }} nr_r={{ ld1_nr }}
XRQ1 VDD d1 VSS rppd w={{ rq1_w }} l={{ rq1_l }}

* stage-1 replica: IBIAS into the drain of MR2, whose gate is on VDD
XMR1 r1 IBIAS VSS well1 sg13_lv_nmos w={{ mr1_w }} l={{ m1_l }} ng={{ mr1_ng }}
XMR2 IBIAS VDD r1 well1 sg13_lv_nmos w={{ mr2_w }} l={{ m2_l }} ng={{ mr2_ng }}
XRB1 IBIAS g1 VSS rppd w={{ rb_w }} l={{ rb_l }}
XRW1 VB well1 VSS rppd w={{ rw_w }} l={{ rw_l }}

* interstage coupling
XCC d1 g3 cap_cmim w={{ cc_side }} l={{ cc_side }}

* stage 2 in its own well, with LD2 from VDD
XM3 m3 g3 VSS well2 sg13_lv_nmos w={{ m3_w }} l={{ m3_l }} ng={{ m3_ng }}
XM4 d2 VDD m3 well2 sg13_lv_nmos w={{ m4_w }} l={{ m4_l }} ng={{ m4_ng }}
XLD2 VDD d2 VSS inductor2 w={{ ld2_w }} s={{ ld2_s }} d={{ ld2_d }} nr_r={{ ld2_nr }}
XRQ2 VDD d2 VSS rppd w={{ rq2_w }} l={{ rq2_l }}

* stage-2 replica, sharing IBIAS with stage 1 in the ratio of the replica widths
XMR3 r3 IBIAS VSS well2 sg13_lv_nmos w={{ mr3_w }} l={{ m3_l }} ng={{ mr3_ng }}
XMR4 IBIAS VDD r3 well2 sg13_lv_nmos w={{ mr4_w }} l={{ m4_l }} ng={{ mr4_ng }}
XRB3 IBIAS g3 VSS rppd w={{ rb_w }} l={{ rb_l }}
XRW2 VB well2 VSS rppd w={{ rw_w }} l={{ rw_l }}

* capacitive output tap of LD2; the output is nearly lossless at both ends of the band, where mu would approach 1,
* so RLO loads it at the bottom, where COUT opens, and RSH under CSH at the top, at some cost in gain at 2.4 GHz
XCOUT d2 RFOUT cap_cmim w={{ cout_side }} l={{ cout_side }}
{%- if csh %}
XCSH RFOUT tap cap_cmim w={{ csh_side }} l={{ csh_side }}
XRSH tap VSS VSS rppd w={{ rsh_w }} l={{ rsh_l }}
{%- endif %}
XRLO RFOUT VSS VSS rppd w={{ rlo_w }} l={{ rlo_l }}

* supply decoupling, one MIM per kit maximum
{%- for index in range(cd_count) %}
XCD{{ index + 1 }} VDD VSS cap_cmim w={{ cd_side }} l={{ cd_side }}
{%- endfor %}

.ends lna
