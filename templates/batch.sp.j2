{#- Batch deck of one point of the search: the kit's models load once, and each candidate after the first is set
    with alterparam and reset. Every candidate's output lies between its two marker lines. -#}
* {{ title }}

{{ header }}
.include {{ inductor }}
{%- for name, value in metal %}
.param {{ name }} = {{ value }}
{%- endfor %}

.param vdd = {{ vdd }}
.param vbulk = {{ vbulk }}
{%- for name, value in first.items() %}
.param {{ name }} = {{ value }}
{%- endfor %}

* supply through the bond wire and bulk bias
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* 50 ohm ports, which are noiseless and act as 50 ohm sources in the transient too
VPORT1 rfin 0 dc 0 ac 1 sin(0 1m {{ frequency }}) portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT rfin rfout vdd 0 vb lna

{{ lna }}
.control
set num_threads=1
set rndseed={{ seed }}
{%- for candidate in candidates %}

echo {{ marker }} {{ candidate.index }} begin
{%- for name, value in candidate.changes.items() %}
alterparam {{ name }} = {{ value }}
{%- endfor %}
{%- if not loop.first %}
reset
{%- endif %}
op
echo {{ marker }} nodes begin
print all
echo {{ marker }} nodes end
let power_mw = -(v(sup) * i(vsup) + v(vb) * i(vbulk)) * 1e3
let ibulk_ua = abs(i(vbulk)) * 1e6
let vds1_mv = (v(xdut.m1) - v(xdut.s1)) * 1e3
let vds_margin_m1_mv = (v(xdut.m1) - v(xdut.s1) - @n.xdut.xm1.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_m3_mv = (v(xdut.m3) - @n.xdut.xm3.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_mr1_mv = (v(xdut.r1) - @n.xdut.xmr1.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_mr3_mv = (v(xdut.r3) - @n.xdut.xmr3.nsg13_lv_nmos[vdss]) * 1e3
let ibias_room_mv = (v(vdd) - v(xdut.ibias)) * 1e3
let mirror_error_m1_pct = (@n.xdut.xm1.nsg13_lv_nmos[ids] * @n.xdut.xmr1.nsg13_lv_nmos[w] / (@n.xdut.xmr1.nsg13_lv_nmos[ids] * @n.xdut.xm1.nsg13_lv_nmos[w]) - 1) * 100
let mirror_error_m3_pct = (@n.xdut.xm3.nsg13_lv_nmos[ids] * @n.xdut.xmr3.nsg13_lv_nmos[w] / (@n.xdut.xmr3.nsg13_lv_nmos[ids] * @n.xdut.xm3.nsg13_lv_nmos[w]) - 1) * 100
let iout_ua = @n.xdut.xref.xmp3.nsg13_lv_pmos[ids] * 1e6
let ibias1_ua = @n.xdut.xmr1.nsg13_lv_nmos[ids] * 1e6
let bias_margin_mv = (v(xdut.xref.nb) - v(xdut.xref.nr) - @n.xdut.xref.xmn2.nsg13_lv_nmos[vdss]) * 1e3
print power_mw ibulk_ua vds1_mv vds_margin_m1_mv vds_margin_m3_mv vds_margin_mr1_mv vds_margin_mr3_mv ibias_room_mv
print mirror_error_m1_pct mirror_error_m3_pct iout_ua ibias1_ua bias_margin_mv
{%- if small_signal %}
sp lin 1 {{ frequency }} {{ frequency }}
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
let design_ghz = real(frequency) / 1e9
print s21_db s11_db s22_db design_ghz
sp dec {{ per_decade }} {{ band_low }} {{ band_high }}
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - mag(S_1_1) ^ 2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
let mu_min_ghz = vecmax(real(frequency) * (mu le mu_min)) / 1e9
print mu_min mu_min_ghz
noise v(rfout) vport1 lin 1 {{ frequency }} {{ frequency }}
let nf_db = 10 * log10(1 + inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
{%- endif %}
{%- if compression %}
alter @vport1[sin] = [ 0 {{ amplitude }} {{ frequency }} ]
tran {{ step }} {{ stop }} {{ early }} {{ step }}
linearize v(rfout)
let last = length(time) - 2
let phase = 2 * pi * {{ frequency }} * time
let inphase = 2 * mean(v(rfout)[0,last] * cos(phase[0,last]))
let quadrature = 2 * mean(v(rfout)[0,last] * sin(phase[0,last]))
let gain_large_db = db(2 * sqrt(inphase ^ 2 + quadrature ^ 2) / {{ amplitude }})
print gain_large_db
alter @vport1[sin] = [ 0 1m {{ frequency }} ]
{%- endif %}
echo {{ marker }} {{ candidate.index }} end
destroy all
{%- endfor %}

* stop here, or batch ngspice runs the circuit once more for the raw file that spicelib asks for
quit
.endc
.end
