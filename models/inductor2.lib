* inductor2 lumped model for the SG13_dev octagonal spiral

* The kit ships no model for inductor2, so this one is built from closed forms. The parameters are those the
* kit's LVS deck reports, in SI units: width w, space s, drawn inner diameter d and turns nr_r. The Python
* twin in kasol/inductor.py computes the same values, and models/inductor2_legal.csv lists the parameter
* sets that the PCell draws legally.
*
* The model is RDC in series with RSKIN || LSKIN and the main inductor LMAIN, from LA to LB.
*
* Inductance. The modified Wheeler formula for an octagonal spiral, L = K1 mu0 n^2 davg / (1 + K2 rho), with
* K1 = 2.25 and K2 = 3.55 from the coefficient table of the modified Wheeler expression (Mohan et al.,
* "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits,
* October 1999). mu0 = 4e-7 pi H/m.
*
* DC resistance. Sheet resistances at target from the SG13G2 Process Specification, section 2.13:
* TopMetal2 RSTM2 = 11 mOhm/sq and TopMetal1 RSTM1 = 18 mOhm/sq. TopVia2 RTV2 = 1.1 Ohm per via at target,
* section 2.14. The resistance includes
*   - the TopMetal2 turns, each an octagon of across-flats centre-line diameter D = d + w + 2 k (w + s),
*     k = 0 .. n-1, of perimeter 8 tan(22.5 deg) D, at width w,
*   - the two leads, each 30 um from the pin to the outer turn plus (n - 1)(w + s) + w/2 to the via array
*     under the inner turn, on TopMetal1 (on TopMetal2 and to the outer turn only for a single turn),
*   - the n - 1 TopMetal1 underpasses, each (1 + sqrt 2) w + (2 sqrt 2 - 1) s between its via array centres,
*   - the 2 n TopVia2 arrays (none for a single turn) of floor((w/1u + 0.06) / 1.96)^2 vias each.
* The lead length of 30 um and the via array rule are those of the SG13_dev inductor2 PCell. The turns are
* counted whole although the underpasses and the lead gap replace short pieces of them, so the TopMetal2
* length is 1 to 4 % longer than the drawn one on the rows that the tests redraw. The vias are 38 % of the DC resistance of the default spiral, so they are kept.
*
* Temperature. TC1RSTM2 = 3800 ppm/K and TC1RSTM1 = 3700 ppm/K from section 2.13, nominal 27 C. The
* specification gives no coefficient for TopVia2, so the vias take the TopMetal1 figure. Every resistor of
* the model carries one tc1, the parts' coefficients weighted by their resistance at 27 C, which gives the
* same series resistance at every temperature as separate resistors would.
*
* Skin effect. TopMetal2 thickness t = 3.0 um from section 2.16 and rho = RSTM2 t. The factor
* F = (t/delta) / (1 - exp(-t/delta)), delta = sqrt(rho / (pi f mu0)), is a one-dimensional estimate
* (a slab carrying current on both faces would give a much smaller factor), and F is taken at 27 C.
* F of TopMetal2 is applied to the whole DC resistance, which overstates the loss of the TopMetal1 and via
* parts. RSKIN and LSKIN make the series resistance exactly F(2.4 GHz) RDC at 2.4 GHz and F(4.8 GHz) RDC at
* 4.8 GHz, and LMAIN is reduced by the branch's reactance, so the series inductance at 2.4 GHz is exactly the
* Wheeler value. At low frequency the series inductance is LMAIN + LSKIN, above the Wheeler value by
* xfit (F - 1) RDC / (2 pi 2.4 GHz), which is 20 % for the default spiral and 5.5 % for a spiral whose
* Wheeler reactance at 2.4 GHz is 20 RDC.
*
* Not in the model: substrate and proximity losses, and the winding's capacitance to the substrate, which
* the project's extraction adds. SUB is a port for LVS only and connects to nothing inside. ngspice-45 runs
* with SUB left open at the top level as well, so SUB is not tied to anything. A spiral whose loss leaves no
* room for LMAIN (Q at 2.4 GHz below about 0.5) makes LMAIN negative and is not in the table.

* Sheet and via resistances, at target. The kit's corner libraries carry no metal, so a testbench that
* judges the process range sets these after the include (section 2.13: RSTM2 7.5 to 14.5 mOhm/sq, RSTM1
* 15 to 21 mOhm/sq; section 2.14: RTV2 0.5 to 2.2 Ohm).
.param rsh_tm2 = 11e-3
.param rsh_tm1 = 18e-3
.param r_tv2 = 1.1

.subckt inductor2 LA LB SUB w=5u s=2.1u d=84.8u nr_r=3

* set the constants and their sources
.param pival = 3.141592653589793
.param mu0 = {4e-7 * pival}
.param k1 = 2.25 $ Mohan et al., modified Wheeler coefficients, octagonal
.param k2 = 3.55 $ Mohan et al., modified Wheeler coefficients, octagonal
.param rstm2 = {rsh_tm2} $ SG13G2 Process Specification, section 2.13, RSTM2
.param rstm1 = {rsh_tm1} $ SG13G2 Process Specification, section 2.13, RSTM1
.param rtv2 = {r_tv2} $ SG13G2 Process Specification, section 2.14, RTV2
.param tctm2 = 3800e-6 $ SG13G2 Process Specification, section 2.13, TC1RSTM2
.param tctm1 = 3700e-6 $ SG13G2 Process Specification, section 2.13, TC1RSTM1, also taken for TopVia2
.param ttm2 = 3.0e-6 $ SG13G2 Process Specification, section 2.16, TTM2
.param lead0 = 30e-6 $ SG13_dev inductor2 PCell, pins to outer turn
.param fdesign = 2.4e9 $ design frequency of the LNA
.param ffit = 4.8e9 $ second frequency of the ladder fit

* compute the Wheeler inductance
.param dout = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param davg = {(dout + d) / 2}
.param fill = {(dout - d) / (dout + d)}
.param lwheeler = {k1 * mu0 * nr_r * nr_r * davg / (1 + k2 * fill)}

* add up the DC resistance by material
.param wind = {8 * (sqrt(2) - 1) * nr_r * (d + w + (nr_r - 1) * (w + s))}
.param lead = {nr_r == 1 ? lead0 + w / 2 : lead0 + (nr_r - 1) * (w + s) + w / 2}
.param under = {(1 + sqrt(2)) * w + (2 * sqrt(2) - 1) * s}
.param nvia = {floor((w * 1e6 + 0.06) / 1.96)} $ SG13_dev inductor2 PCell, vias per side of an array
.param rtm2 = {rstm2 * (wind + (nr_r == 1 ? 2 * lead : 0)) / w}
.param rtm1 = {nr_r == 1 ? 0 : rstm1 * (2 * lead + (nr_r - 1) * under) / w}
.param rvia = {nr_r == 1 ? 0 : rtv2 * 2 * nr_r / (nvia * nvia)}
.param rdc = {rtm2 + rtm1 + rvia}
.param tcdc = {(rtm2 * tctm2 + (rtm1 + rvia) * tctm1) / rdc}

* fit the skin-effect ladder
.param rho = {rstm2 * ttm2}
.param ratio1 = {ttm2 / sqrt(rho / (pival * fdesign * mu0))}
.param ratio2 = {ttm2 / sqrt(rho / (pival * ffit * mu0))}
.param skin1 = {ratio1 / (1 - exp(-ratio1))}
.param skin2 = {ratio2 / (1 - exp(-ratio2))}
.param growth = {(skin2 - 1) / (skin1 - 1)}
.param scale = {ffit / fdesign}
.param xfit = {sqrt((scale * scale - growth) / (scale * scale * (growth - 1)))}
.param excess = {(skin1 - 1) * rdc}
.param rskin = {excess * (1 + xfit * xfit) / (xfit * xfit)}
.param lskin = {xfit * rskin / (2 * pival * fdesign)}
.param lmain = {lwheeler - excess / (xfit * 2 * pival * fdesign)}

RDC LA n1 {rdc} tc1={tcdc}
RSKIN n1 n2 {rskin} tc1={tcdc}
LSKIN n1 n2 {lskin}
LMAIN n2 LB {lmain}

.ends inductor2
