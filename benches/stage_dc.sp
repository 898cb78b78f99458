* Stage-1 operating point over corners

* the reference currents, nratio and LS come from designs/NAME/stage.spice, vbulk from designs/NAME/bias.spice
.csparam nratio={nratio}

VDD vdd 0 {vdd}
VB vb 0 {vbulk}
VD vdd d 0
XDUT g s d vdd 0 vb ibias stage1

* LS of the sizing at the source, as in the LNA, whose winding resistance degenerates M1 but not MR1
XLS s 0 0 inductor2 w={ls_w} s={ls_s} d={ls_d} nr_r={ls_nr}

* kit PMOS mirror from an ideal reference, which takes the stage's share of the LNA's own reference at the
* corner nearest the temperature, because that current follows bias_ref over the corners
XP1 pref pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40
XP2 mirror pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40
VM mirror ibias 0
BREF pref sense I = temper < -6.5 ? {iref_cold} : (temper > 56 ? {iref_hot} : {iref_typical})
VSENSE sense 0 0

.control
op
let iref = i(vsense)
let iref_ua = iref * 1e6
let mirror_error_pct = (i(vd) / (nratio * iref) - 1) * 100
let vds1_mv = v(xdut.mid) * 1000
let ibulk_ua = abs(i(vb)) * 1e6
let ibias_room_mv = (v(vdd) - v(ibias)) * 1000
let ibias_error_pct = (i(vm) / iref - 1) * 100
let cell_ratio_pct = (i(vd) / (nratio * i(vm)) - 1) * 100
print mirror_error_pct vds1_mv ibulk_ua ibias_room_mv ibias_error_pct cell_ratio_pct iref_ua
.endc
.end
