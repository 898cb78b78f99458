* LNA input 1 dB compression point at the design frequency by a swept single tone

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* 50 ohm source and load; the source's amplitude is set for each level
VIN src 0 dc 0 sin(0 1m {freq})
RS src rfin 50
RL rfout 0 50
XDUT rfin rfout vdd 0 vb lna

* levels of available input power in dBm, the first for the small-signal gain; full = 1 for the full sweep
.param full = 0
.csparam full = {full}

* design frequency, settling time and window of whole periods from the configuration's bench file
.csparam freq = {freq}
.csparam settle = {p1db_settle}
.csparam window = {p1db_window}

* keep the transient on the step grid, which linearize then only copies
.options trtol=1e4

* report the metal that the spiral model ran with, at target unless a row sets it
.csparam tm2_mohm = {rsh_tm2 * 1000}
.csparam tm1_mohm = {rsh_tm1 * 1000}
.csparam tv2_ohm = {r_tv2}

.control
set num_threads=1
print tm2_mohm tm1_mohm tv2_ohm
set numdgt=12

* fixed step of 6.25 ps; each level settles for p1db_settle and is written from 100 ns before it, so that the
* post script can compare two windows of whole periods 100 ns apart; linearize keeps six digits of the step, so
* every time is exact in six digits
set step = 6.25e-12
let early = settle - 1e-7
let stop = settle + window
if full
  set levels = ( -50 -40 -35 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 )
else
  set levels = ( -50 -40 -35 -30 -27 -24 -22 -20 -18 -15 -10 -5 )
end
echo $levels > p1db_levels.txt
echo $&freq > p1db_tone.txt

* one transient per level, the output resampled on the step and written for the post script
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
  set source = $&amplitude
  alter @vin[sin] = [ 0 $source $&freq ]
  tran $step $&stop $&early $step
  let points = length(time)
  echo $&points > p1db_{$level}.points
  linearize v(rfout)
  wrdata p1db_{$level}.txt v(rfout)
  destroy all
end
.endc
.end
