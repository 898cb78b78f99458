* LNA figure of merit: linear gain over (F - 1) times power in mW, from one run

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* noiseless 50 ohm source and load, as in the noise bench
VIN src 0 dc 0 ac 1
RS src rfin 50 noisy=0
RL rfout 0 50 noisy=0
XDUT rfin rfout vdd 0 vb lna

* design frequency of the configuration's bench file
.csparam freq = {freq}

.control
set num_threads=1
op
let power = -(v(sup) * i(vsup) + v(vb) * i(vbulk)) * 1e3

* transducer gain from the source's open-circuit voltage into 50 ohm
ac lin 1 $&freq $&freq
let gain = mag(2 * v(rfout)) ^ 2

noise v(rfout) vin lin 1 $&freq $&freq
setplot noise1
let excess = inoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50)
let fom_per_mw = ac1.gain / (excess * op1.power)
let gain_db = 10 * log10(ac1.gain)
let nf_db = 10 * log10(1 + excess)
let power_mw = op1.power
print fom_per_mw gain_db nf_db power_mw
.endc
.end
