* LNA S-parameters at the design frequency and stability from 0.1 to 10 GHz

* supply through the bond wire and bulk bias; the LNA makes its own reference current
VSUP sup 0 {vdd}
LBOND sup bond 1n
RBOND bond vdd 0.5
VBULK vb 0 {vbulk}

* 50 ohm ports
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50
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

* figures at the design frequency
sp lin 1 $&freq $&freq
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
print s21_db s11_db s22_db

* least mu over the band, and the sweep as Touchstone in the run folder
sp dec 200 100meg 10g
let Rbase = 50
wrs2p lna.s2p
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - mag(S_1_1) ^ 2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
let mu_min_ghz = vecmax(real(frequency) * (mu le mu_min)) / 1e9
print mu_min mu_min_ghz
.endc
.end
