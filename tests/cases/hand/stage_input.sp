* Degenerated first stage: input impedance and noise figure at the stage current

* corner.lib holds the kit corner and temperature, sizes.inc the .param sizes of the run
.include corner.lib
.include sizes.inc
.include inductor2.lib
.include degenerated_stage.inc

.csparam istage = {istage}
.csparam fdesign = {fdesign}
.csparam rsource = {rs}
.csparam tsource = {rs_temp}

.control
set num_threads=1

* bias: the gate voltage at which the stage draws its current
dc VBIAS 0 0.8 0.001
meas dc vgate when i(vsense)=$&istage
alter VBIAS dc = $&vgate
op
let vgate_v = v(g)
let id_ua = i(vsense) * 1e6
let gm1_ms = @n.xm1.nsg13_lv_nmos[gm] * 1000
print vgate_v id_ua gm1_ms

* input impedance at the port from 1.4 to 3.4 GHz in 10 MHz steps, and where its reactance crosses zero
ac lin 201 1.4g 3.4g
let zin = v(p) / (-i(vin))
let rin = real(zin)
let xin = imag(zin)
meas ac rin_ohm find rin at=$&fdesign
meas ac xin_ohm find xin at=$&fdesign
meas ac fres_hz when xin=0 cross=1
print rin_ohm xin_ohm fres_hz

* noise referred to the port: F is the input noise over the thermal noise of RS at the source temperature
noise v(d) VIN lin 1 $&fdesign $&fdesign 1
setplot noise1
let factor = inoise_spectrum ^ 2 / (4 * 1.380649e-23 * tsource * rsource)
print factor

* shares of F - 1: the output noise power of each source over that of RS
let share_lg = (onoise_r.xlg.rdc ^ 2 + onoise_r.xlg.rskin ^ 2) / onoise_rs ^ 2
let share_ls = (onoise_r.xls.rdc ^ 2 + onoise_r.xls.rskin ^ 2) / onoise_rs ^ 2
let share_ld1 = (onoise_r.xld1.rdc ^ 2 + onoise_r.xld1.rskin ^ 2) / onoise_rs ^ 2
let share_rb = onoise_rb ^ 2 / onoise_rs ^ 2
let share_m1_channel = onoise_n.xm1.nsg13_lv_nmos_idid ^ 2 / onoise_rs ^ 2
let share_m1_gate = onoise_n.xm1.nsg13_lv_nmos_igig ^ 2 / onoise_rs ^ 2
let share_m1 = onoise_n.xm1.nsg13_lv_nmos ^ 2 / onoise_rs ^ 2
let share_m2 = onoise_n.xm2.nsg13_lv_nmos ^ 2 / onoise_rs ^ 2
print share_lg share_ls share_ld1 share_rb share_m1_channel share_m1_gate share_m1 share_m2
.endc
.end
