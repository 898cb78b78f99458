* Idealised LNA at the starting point: S21 at the design frequency and the gain at three input levels

* corner.lib holds the kit corner and temperature, sizes.inc the .param sizes of the run; the first stage is the
* degenerated stage of stage_input.sp, the second its copy without LS, with each gate biased from its own source
.include corner.lib
.include sizes.inc
.include inductor2.lib
.include degenerated_stage.inc

* coupling, second stage, load tanks with their winding capacitance, capacitive tap into 50 ohm
CC d g3 {cc}
RB3 g3 bias3 {rb}
VBIAS3 bias3 0 dc 0
XM3 mid3 g3 0 vb sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM4 d2 vdd mid3 vb sg13_lv_nmos w={w4} l={l4} ng={ng4}
XLD2 top2 d2 0 inductor2 w={ld2_w} s={ld2_s} d={ld2_d} nr_r={ld2_nr}
VSENSE2 vdd top2 0
CWD1 d 0 {ld_cw / 2}
CWD2 d2 0 {ld2_cw / 2}
COUT d2 out {cout}
CSH out 0 {csh}
RL out 0 50

.csparam istage = {istage}
.csparam fdesign = {fdesign}
.csparam period = {1 / fdesign}
.csparam settle = {settle}
.csparam step = {tstep}
.csparam level1 = {level1}
.csparam level2 = {level2}
.csparam level3 = {level3}

.control
set num_threads=1

* bias: the gate voltages at which both stages draw their current
dc VBIAS 0 0.8 0.001
meas dc vgate when i(vsense)=$&istage
set gate1 = $&vgate
dc VBIAS3 0 0.8 0.001
meas dc vgate3 when i(vsense2)=$&istage
set gate3 = $&vgate3
alter VBIAS dc = $gate1
alter VBIAS3 dc = $gate3
op
let id1_ua = i(vsense) * 1e6
let id2_ua = i(vsense2) * 1e6
print id1_ua id2_ua

* small-signal S21 from the source's open-circuit voltage
ac lin 1 $&fdesign $&fdesign
let s21_db = db(2 * v(out))
print s21_db

* gain at each available input power, from the fundamental of RFOUT over ten whole periods after the settling
* time, with a fixed step; the source's amplitude is sqrt(8 x 50 ohm x P)
let window = settle + 10 * period
set start = $&settle
set stop = $&window
foreach level $&level1 $&level2 $&level3
  let amplitude = sqrt(400 * 1e-3 * 10 ^ ($level / 10))
  set source = $&amplitude
  alter @vin[sin] = [ 0 $source $&fdesign ]
  tran $&step $stop 0 $&step
  let cosine = v(out) * cos(2 * pi * fdesign * time)
  let sine = v(out) * sin(2 * pi * fdesign * time)
  meas tran in_phase integ cosine from=$start to=$stop
  meas tran quadrature integ sine from=$start to=$stop
  let fundamental = 2 * sqrt(in_phase ^ 2 + quadrature ^ 2) / (10 * period)
  let gain_db = db(2 * fundamental / $source)
  print gain_db
end
.endc
.end
