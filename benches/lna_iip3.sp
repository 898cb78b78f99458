* LNA input third-order intercept by two tones about the design frequency

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* two tones in series behind the 50 ohm source, and the 50 ohm load; the amplitudes are set for each level
VTONE1 src 0 dc 0 sin(0 1m {iip3_low})
VTONE2 tone src dc 0 sin(0 1m {iip3_high})
RS tone rfin 50
RL rfout 0 50
XDUT rfin rfout vdd 0 vb lna

* levels of available power per tone in dBm; full = 1 for the full sweep
.param full = 0
.csparam full = {full}

* tones and window of whole cycles from the configuration's bench file
.csparam low = {iip3_low}
.csparam high = {iip3_high}
.csparam window = {iip3_window}

* tolerances that keep the transient on the step grid and the third-order products above ngspice's own errors
.options reltol=1e-5 vntol=1e-10 abstol=1e-16 trtol=1e4

.control
set num_threads=1
set numdgt=12

* the window holds whole cycles of both tones and both third-order products, so no window function is needed;
* fixed step of 12.5 ps after 100 ns of settling, exact in the six digits that linearize keeps
set step = 1.25e-11
set settle = 1e-07
let stop = 1e-07 + window
if full
  set levels = ( -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 )
else
  set levels = ( -45 -40 )
end
echo $levels > iip3_levels.txt
echo $&low $&high > iip3_tones.txt

* one transient per level, the output resampled on the step and written for the post script
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($level / 10))
  set source = $&amplitude
  alter @vtone1[sin] = [ 0 $source $&low ]
  alter @vtone2[sin] = [ 0 $source $&high ]
  tran $step $&stop $settle $step
  let points = length(time)
  echo $&points > iip3_{$level}.points
  linearize v(rfout)
  wrdata iip3_{$level}.txt v(rfout)
  destroy all
end
.endc
.end
