* Degenerated first stage of the LNA, shared by stage_input.sp and stage_op.sp; sizes from sizes.inc

* 50 ohm port: VIN behind RS, whose noise is set to the source temperature by dtemp, and the stage input at P
VIN src 0 dc 0 ac 1
RS src p {rs} dtemp={rs_dtemp}

* CIN and LG in series to the gate, RB from the gate to the bias source, CEX across gate and source, LS to ground
CIN p a {cin}
XLG a g 0 inductor2 w={lg_w} s={lg_s} d={lg_d} nr_r={lg_nr}
RB g bias {rb}
VBIAS bias 0 dc 0
CEX g s {cex}
XLS s 0 0 inductor2 w={ls_w} s={ls_s} d={ls_d} nr_r={ls_nr}

* winding capacitance of LG and LS to the substrate, half at each terminal, as the extraction adds it
CWGA a 0 {lg_cw / 2}
CWGG g 0 {lg_cw / 2}
CWS s 0 {ls_cw / 2}

* input device and cascode with the bulk at VB, and LD1 from VDD to the drain through the sense source
XM1 mid g s vb sg13_lv_nmos w={w1} l={l1} ng={ng1}
XM2 d vdd mid vb sg13_lv_nmos w={w2} l={l2} ng={ng2}
XLD1 top d 0 inductor2 w={ld_w} s={ld_s} d={ld_d} nr_r={ld_nr}
VSENSE vdd top 0
VDD vdd 0 {vdd}
VB vb 0 {vb}
