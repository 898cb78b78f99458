* Degenerated first stage: operating point of the input device at the stage current

* corner.lib holds the kit corner and temperature, sizes.inc the .param sizes of the run
.include corner.lib
.include sizes.inc
.include inductor2.lib
.include degenerated_stage.inc

.csparam istage = {istage}

.control
set num_threads=1

* bias: the gate voltage at which the stage draws its current
dc VBIAS 0 0.8 0.001
meas dc vgate when i(vsense)=$&istage
alter VBIAS dc = $&vgate
op
let vgate_v = v(g)
let id_ua = i(vsense) * 1e6
let vds1_mv = (v(mid) - v(s)) * 1000
let vdsat1_mv = @n.xm1.nsg13_lv_nmos[vdss] * 1000
let margin1_mv = vds1_mv - vdsat1_mv
print vgate_v id_ua vds1_mv vdsat1_mv margin1_mv
.endc
.end
