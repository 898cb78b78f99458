* LNA noise figure at 2.4 GHz from a 50 ohm source at 290 K

* supply through the bond wire, bulk bias, and IBIAS from a kit PMOS mirror
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}
XP1 pref pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40
XP2 ibias pref vdd vdd sg13_lv_pmos w=400u l=2u ng=40
IREF pref 0 {iref}

* source and load are noiseless, so the noise referred to VIN is what the LNA adds; the source's own noise at
* 290 K enters by formula, whatever the corner's temperature
VIN src 0 dc 0 ac 1
RS src rfin 50 noisy=0
RL rfout 0 50 noisy=0
XDUT rfin rfout vdd 0 vb ibias lna

.control
set num_threads=1
noise v(rfout) vin lin 1 2.4g 2.4g
setplot noise1
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum ^ 2 / source_noise)
print nf_db
.endc
.end
