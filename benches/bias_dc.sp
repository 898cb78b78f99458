* Bias reference operating point: output current, supply current and line

* supply, bulk bias, and the output into a kit NMOS diode as wide as the LNA's two replicas
VSUP vdd 0 {vdd}
VBULK vb 0 {vbulk}
VOUT iout load 0
XLOAD load load 0 vb sg13_lv_nmos w=30u l=0.35u ng=6
XDUT iout vdd 0 vb bias_ref

* copies of MN2 and MP3 at the cell's node voltages give their VDSsat, because the extracted cell's devices
* do not keep their schematic names; each copy draws its current from its own sources
EMN2G mn2g 0 xdut.na 0 1
EMN2D mn2d 0 xdut.nb 0 1
EMN2S mn2s 0 xdut.nr 0 1
XMN2COPY mn2d mn2g mn2s vb sg13_lv_nmos w=160u l=4u ng=32
EMP3G mp3g 0 xdut.nb 0 1
EMP3D mp3d 0 iout 0 1
EMP3S mp3s 0 vdd 0 1
XMP3COPY mp3d mp3g mp3s mp3s sg13_lv_pmos w=2560u l=2u ng=256

* the nominal supply under a name that no node has, since v(vdd) would take its place after the first op
.csparam nominal = {vdd}

.control
set num_threads=1

* the supply ends first, then the nominal supply, whose plot the figures are read from
let low = nominal * 0.95
let high = nominal * 1.05
alter vsup dc = $&low
op
let iout_low = i(vout)
let margin_low_mv = (v(xdut.nb) - v(xdut.nr) - @n.xmn2copy.nsg13_lv_nmos[vdss]) * 1e3
let room_low_mv = (v(vdd) - v(iout) - abs(@n.xmp3copy.nsg13_lv_pmos[vdss])) * 1e3
alter vsup dc = $&high
op
let iout_high = i(vout)
alter vsup dc = $&nominal
op

* output and supply current at the nominal supply, and the output's change over the supply range
let iout_ua = i(vout) * 1e6
let isupply_ua = -i(vsup) * 1e6 - iout_ua
let line_pct = (op2.iout_high - op1.iout_low) / i(vout) * 100

* VDS - VDSsat of MN2, the binding branch, and VSD - VSDsat of the output, at the nominal and the low supply
let margin_mv = (v(xdut.nb) - v(xdut.nr) - @n.xmn2copy.nsg13_lv_nmos[vdss]) * 1e3
let room_mv = (v(vdd) - v(iout) - abs(@n.xmp3copy.nsg13_lv_pmos[vdss])) * 1e3
let margin_low_mv = op1.margin_low_mv
let room_low_mv = op1.room_low_mv
let ibulk_ua = abs(i(vbulk)) * 1e6
let vdd_v = v(vdd)
print line_pct isupply_ua iout_ua vdd_v
print margin_mv margin_low_mv room_mv room_low_mv ibulk_ua
.endc
.end
