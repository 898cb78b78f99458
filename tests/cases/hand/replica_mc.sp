* Replica spread: current ratio of the input device and its replica over mismatch samples at tt

* the kit's typical corner with per-instance mismatch; sizes.inc holds the .param sizes and the sample count
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
.include sizes.inc

* M1 and MR1 share the gate and see the same drain voltage; M0 is a copy of M1 without mismatch that sets VGS
VG g 0 dc 0
VD1 d1 0 {vds}
VDR dr 0 {vds}
VD0 d0 0 {vds}
VB b 0 {vb}
XM1 d1 g 0 b sg13_lv_nmos w={w1} l={l1} ng={ng1}
XMR1 dr g 0 b sg13_lv_nmos w={wr} l={l1} ng={ngr}
XM0 d0 g 0 b sg13_lv_nmos w={w1} l={l1} ng={ng1} mm_ok=0

.csparam istage = {istage}
.csparam nratio = {nratio}
.csparam samples = {samples}
.csparam seed = {seed}

.control
set num_threads=1
let k = 0

* VGS at which the copy without mismatch draws the stage current
dc VG 0 0.8 0.001
meas dc vgate when i(vd0)=-$&istage
print vgate
set vgs = $&vgate

* one sample per pass: reset draws new mismatch values from the seeded generator
setseed $&seed
dowhile k < samples
  reset
  alter VG dc = $vgs
  op
  let ratio = i(vd1) / (nratio * i(vdr))
  print ratio
  let k = k + 1
end
.endc
.end
