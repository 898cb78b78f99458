# signoff/lna.limits.toml with the nf row given twice
# LNA specification, 2.4 GHz, 0.6 V supply, judged after extraction
kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.6
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 0.6
temp = 85
res = "bcs"
cap = "bcs"

# Binding rows
[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 12
unit = "dB"
about = "forward gain at 2.4 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 6
unit = "dB"
about = "noise figure at 2.4 GHz, 50 ohm source at 290 K"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 6
unit = "dB"
about = "noise figure at 2.4 GHz, 50 ohm source at 290 K"

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10
unit = "dB"
about = "input return loss at 2.4 GHz"

[[spec]]
name = "power"
figure = "dc.power_mw"
max = 0.6
unit = "mW"
about = "total power, bulk bias and reference current included"

[[spec]]
name = "mu"
figure = "sp.mu_min"
min = 1
about = "least stability factor mu from 0.1 to 10 GHz, which must exceed 1"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -20
unit = "dBm"
about = "input 1 dB compression point at 2.4 GHz"

[[spec]]
name = "ibulk"
figure = "dc.ibulk_ua"
max = 10
unit = "uA"
about = "current drawn from VB by the forward-biased bulk junctions"

# Mismatch at the typical corner
[[spec]]
name = "s21_mc"
figure = "sp.s21_db"
min = 12
unit = "dB"
samples = 30
about = "forward gain over 30 mismatch samples"

[[spec]]
name = "nf_mc"
figure = "noise.nf_db"
max = 6
unit = "dB"
samples = 30
about = "noise figure over 30 mismatch samples"

[[spec]]
name = "s11_mc"
figure = "sp.s11_db"
max = -10
unit = "dB"
samples = 30
about = "input return loss over 30 mismatch samples"

[[spec]]
name = "power_mc"
figure = "dc.power_mw"
max = 0.6
unit = "mW"
samples = 30
about = "total power over 30 mismatch samples"

# Stretch rows
[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 4.9
unit = "dB"
stretch = true
about = "noise figure of the reference before layout"

[[spec]]
name = "s22"
figure = "sp.s22_db"
max = -10
unit = "dB"
stretch = true
about = "output return loss at 2.4 GHz"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -5
unit = "dBm"
stretch = true
about = "input third-order intercept, two tones near 2.4 GHz"

[[spec]]
name = "fom"
figure = "fom.fom_per_mw"
min = 7.19
unit = "1/mW"
stretch = true
about = "gain / ((F - 1) * P) with linear gain and noise factor, eq. (2) of the reference"
