* LNA operating point: power, bulk current and bias margins

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* 50 ohm terminations
RS rfin 0 50
RL rfout 0 50
XDUT rfin rfout vdd 0 vb lna

.control
set num_threads=1
op

* power from VDD, reference branch included, and from VB
let power_mw = -(v(sup) * i(vsup) + v(vb) * i(vbulk)) * 1e3
let ibulk_ua = abs(i(vbulk)) * 1e6

* VDS - VDSsat of the input devices and their replicas, the room left for the reference, and each stage's
* current density against its replica's
let vds_margin_m1_mv = (v(xdut.m1) - v(xdut.s1) - @n.xdut.xm1.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_m3_mv = (v(xdut.m3) - @n.xdut.xm3.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_mr1_mv = (v(xdut.r1) - @n.xdut.xmr1.nsg13_lv_nmos[vdss]) * 1e3
let vds_margin_mr3_mv = (v(xdut.r3) - @n.xdut.xmr3.nsg13_lv_nmos[vdss]) * 1e3
let ibias_room_mv = (v(vdd) - v(xdut.ibias)) * 1e3
let mirror_error_m1_pct = (@n.xdut.xm1.nsg13_lv_nmos[ids] * @n.xdut.xmr1.nsg13_lv_nmos[w] / (@n.xdut.xmr1.nsg13_lv_nmos[ids] * @n.xdut.xm1.nsg13_lv_nmos[w]) - 1) * 100
let mirror_error_m3_pct = (@n.xdut.xm3.nsg13_lv_nmos[ids] * @n.xdut.xmr3.nsg13_lv_nmos[w] / (@n.xdut.xmr3.nsg13_lv_nmos[ids] * @n.xdut.xm3.nsg13_lv_nmos[w]) - 1) * 100
print power_mw ibulk_ua vds_margin_m1_mv vds_margin_m3_mv vds_margin_mr1_mv vds_margin_mr3_mv ibias_room_mv
print mirror_error_m1_pct mirror_error_m3_pct

* the reference: its output, the stage-1 replica's share, and VDS - VDSsat of MN2, its binding branch
let iout_ua = @n.xdut.xref.xmp3.nsg13_lv_pmos[ids] * 1e6
let ibias1_ua = @n.xdut.xmr1.nsg13_lv_nmos[ids] * 1e6
let bias_margin_mv = (v(xdut.xref.nb) - v(xdut.xref.nr) - @n.xdut.xref.xmn2.nsg13_lv_nmos[vdss]) * 1e3
print iout_ua ibias1_ua bias_margin_mv
.endc
.end
