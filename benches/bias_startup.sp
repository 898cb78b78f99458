* Bias reference start-up after a supply ramp from 0 V

* the supply ramps from 0 V to {vdd} in {ramp_us}, and nothing sets the state of the cell
VSUP vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
VBULK vb 0 {vbulk}
VOUT iout load 0
XLOAD load load 0 vb sg13_lv_nmos w=30u l=0.35u ng=6
XDUT iout vdd 0 vb bias_ref

* the run ends 30 us after the ramp
.csparam ramp_end = {ramp_us * 1e-6}
.csparam stop = {ramp_us * 1e-6 + 30e-6}

.control
set num_threads=1
set numdgt=12

* output current on a 10 ns grid for kasol.startup, with the end of the ramp
tran 10n $&stop 0 10n
linearize vout#branch
wrdata startup.txt vout#branch
echo $&ramp_end > startup_ramp.txt
.endc
.end
