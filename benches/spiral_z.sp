* Spiral impedance at 2.4 GHz and self-resonance

* drive A with 1 A, so v(a) is the impedance; B and the ring on ground
XDUT a 0 0 spiral_ld
IIN 0 a dc 0 ac 1

* report the metal that the spiral model ran with, at target unless a row sets it
.csparam tm2_mohm = {rsh_tm2 * 1000}
.csparam tm1_mohm = {rsh_tm1 * 1000}
.csparam tv2_ohm = {r_tv2}

.control
ac dec 400 100meg 100g
let reactance = imag(v(a))
let resistance = real(v(a))
meas ac x_2g4 find reactance at=2.4g
meas ac r_2g4 find resistance at=2.4g
meas ac srf_hz when reactance=0 cross=1
let l_nh = x_2g4 / (2 * pi * 2.4e9) * 1e9
let q = x_2g4 / r_2g4
let srf_ghz = srf_hz / 1e9
print l_nh q srf_ghz tm2_mohm tm1_mohm tv2_ohm
.endc
.end
