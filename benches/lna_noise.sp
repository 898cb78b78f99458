* LNA noise figure at the design frequency from a 50 ohm source at 290 K

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* source and load are noiseless, so the noise referred to VIN is what the LNA adds; the source's own noise at
* 290 K enters by formula, whatever the corner's temperature
VIN src 0 dc 0 ac 1
RS src rfin 50 noisy=0
RL rfout 0 50 noisy=0
XDUT rfin rfout vdd 0 vb lna

* design frequency of the configuration's bench file
.csparam freq = {freq}

* report the metal that the spiral model ran with, at target unless a row sets it
.csparam tm2_mohm = {rsh_tm2 * 1000}
.csparam tm1_mohm = {rsh_tm1 * 1000}
.csparam tv2_ohm = {r_tv2}

.control
set num_threads=1
print tm2_mohm tm1_mohm tv2_ohm
noise v(rfout) vin lin 1 $&freq $&freq
setplot noise1
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum ^ 2 / source_noise)
print nf_db
.endc
.end
