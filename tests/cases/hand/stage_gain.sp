* Cascode stage gain at the design frequency into the LD1 spiral tuned by an ideal capacitor

* corner.lib holds the kit corner and temperature, sizes.inc the .param sizes of the run
.include corner.lib
.include sizes.inc
.include inductor2.lib

* gate driven directly, source at ground, bulk at VB, LD1 from VDD to the drain through the sense source
VG g 0 dc 0 ac 1
XM1 mid g 0 vb sg13_lv_nmos w={w1} l={l1} ng={ng1}
XM2 d vdd mid vb sg13_lv_nmos w={w2} l={l2} ng={ng2}
XLD1 top d 0 inductor2 w={ld_w} s={ld_s} d={ld_d} nr_r={ld_nr}
VSENSE vdd top 0
VDD vdd 0 {vdd}
VB vb 0 {vb}

* tuning capacitor from the drain to ground, and a test current into the drain for its susceptance
CT d 0 {ct_start}
IT 0 d dc 0 ac 0

.csparam istage = {istage}
.csparam fdesign = {fdesign}
.csparam ct_start = {ct_start}

.control
set num_threads=1

* bias: the gate voltage at which the stage draws its current
dc VG 0 0.8 0.001
meas dc vgate when i(vsense)=$&istage
alter VG dc = $&vgate
op
let vgate_v = v(g)
let id_ua = i(vsense) * 1e6
let gm1_ms = @n.xm1.nsg13_lv_nmos[gm] * 1000
print vgate_v id_ua gm1_ms

* tune: the drain admittance with the gate at ac ground, then CT less its susceptance over omega, which is
* exact because CT enters the admittance linearly
alter VG ac = 0
alter IT ac = 1
ac lin 1 $&fdesign $&fdesign
let ydrain = 1 / v(d)
let ct_ff = (ct_start - imag(ydrain) / (2 * pi * fdesign)) * 1e15
print ct_ff
alter CT = $&ct_ff * 1e-15
ac lin 1 $&fdesign $&fdesign
let residual_us = imag(1 / v(d)) * 1e6
let rdrain_ohm = real(v(d))
print residual_us rdrain_ohm

* gain from the gate to the drain at resonance
alter IT ac = 0
alter VG ac = 1
ac lin 1 $&fdesign $&fdesign
let gain = abs(v(d))
let phase_deg = cph(v(d)) * 180 / pi
print gain phase_deg
.endc
.end
