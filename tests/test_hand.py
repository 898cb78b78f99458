"""Hand equation tests"""

import math
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from kasol import cli, device, hand
from kasol.config import Range, load
from kasol.hand import BodyFit, Coil, HandError, Kit, SlopeFit, Transistor
from kasol.inductor import Spiral

ROOT = Path(__file__).resolve().parents[1]
FBB = "wsn-0v6-fbb"
OMEGA = 2 * math.pi * 2.4e9
INPUT = hand.LENGTH_INPUT_UM
CASCODE = hand.LENGTH_CASCODE_UM
TT = device.Corner("tt", "tt", 27.0)
COLD = device.Corner("slow_cold", "ss", -40.0)
SWEEP = [index * device.VGS_STEP for index in range(int(round(device.VGS_STOP / device.VGS_STEP)) + 1)]


# plain EKV, written apart from the sympy forms

def ekv_current(vgs, width, length, vth, slope, ispec, temp):
    ut = device.thermal_voltage(temp)
    return ispec * width / length * math.log1p(math.exp((vgs - vth) / (2 * slope * ut))) ** 2


def eq1(vth0, gamma, phi2, vbs):
    return vth0 + gamma * (math.sqrt(phi2 - vbs) - math.sqrt(phi2))


def vgs_for(current, width, length, vbs, body, fit):
    """VGS that carries the current, by bisection on the EKV current."""
    vth = eq1(body.vth0, body.gamma, body.phi2, vbs)
    low, high = -0.5, 1.5
    for _ in range(100):
        middle = (low + high) / 2
        if ekv_current(middle, width, length, vth, fit.slope, fit.ispec, fit.temp) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fake_sweep(shift):
    """Small-signal points per um whose VDSsat rises by 20 mV a decade of current from 60 mV + shift at 10 nA/um."""
    return [{"id": 1e-8 * 10 ** decade, "vdsat": 0.06 + shift + 0.02 * decade} for decade in range(5)]


def fake_kit(*corners):
    """Fits near the kit's own at tt, with slow_cold 0.1 V higher in threshold and 10 mV higher in VDSsat."""
    bodies, slopes, signals, cascode_signals = {}, {}, {}, {}
    for corner in corners:
        shift = 0.1 if corner.name == "slow_cold" else 0.0
        bodies[corner.name, INPUT] = BodyFit(0.34 + shift, 0.235, 0.865, {})
        bodies[corner.name, CASCODE] = BodyFit(0.44 + shift, 0.235, 0.852, {})
        slopes[corner.name, INPUT] = SlopeFit(1.53, 1.2e-6, corner.temp, 0.0)
        slopes[corner.name, CASCODE] = SlopeFit(1.60, 2.0e-6, corner.temp, 0.0)
        signals[corner.name] = fake_sweep(shift / 10)
        cascode_signals[corner.name] = fake_sweep(shift / 10 + 0.01)
    return Kit(bodies, slopes, signals, cascode_signals, None, {corner.name: corner for corner in corners})


def coil(nanohenry, quality, row=None):
    inductance = nanohenry * 1e-9
    return Coil(row, inductance, inductance * OMEGA / quality, 50e-15, OMEGA)


@pytest.fixture(scope="module")
def config():
    return load(FBB)


# eq. (1) fit

# 2 phiF on and off the 1 mV grid, and a gamma of either sign
@pytest.mark.parametrize("vth0, gamma, phi2", [(0.34, 0.235, 0.865), (0.45, 0.2, 0.8504), (0.44, -0.15, 0.7)])
def test_body_fit_recovers_eq1(vth0, gamma, phi2):
    points = {vbs: eq1(vth0, gamma, phi2, vbs) for vbs in device.FIT_VBS}
    fit = hand.fit_body(points)
    print(f"  Vth0 {fit.vth0:.6f} V, gamma {fit.gamma:.5f}, 2phiF {fit.phi2:.3f} V")
    assert fit.phi2 == pytest.approx(phi2, abs=1e-3)
    assert fit.vth0 == pytest.approx(vth0, abs=1e-4)
    assert fit.gamma == pytest.approx(gamma, abs=1e-3)
    assert fit.points == points
    assert fit.vth(0.15) == pytest.approx(eq1(vth0, gamma, phi2, 0.15), abs=1e-5)


def test_body_fit_sign_follows_the_thresholds():
    falling = {0.0: 0.341, 0.1: 0.328, 0.2: 0.314, 0.3: 0.299}
    rising = {vbs: 0.64 - value for vbs, value in falling.items()}
    down, up = hand.fit_body(falling), hand.fit_body(rising)
    print(f"  falling Vth: gamma {down.gamma:.4f}, rising Vth: gamma {up.gamma:.4f}")
    assert down.gamma > 0.1
    assert up.gamma < -0.1
    for fit, points in ((down, falling), (up, rising)):
        for vbs, value in points.items():
            assert fit.vth(vbs) == pytest.approx(value, abs=1e-3)


def test_body_fit_needs_three_points():
    points = {vbs: eq1(0.34, 0.235, 0.865, vbs) for vbs in (0.0, 0.15, 0.3)}
    assert hand.fit_body(points).gamma == pytest.approx(0.235, abs=1e-3)
    del points[0.15]
    with pytest.raises(HandError, match="three or more"):
        hand.fit_body(points)
    with pytest.raises(HandError, match="three or more"):
        hand.fit_body({})


def test_body_fit_above_the_grid_start():
    points = {vbs: eq1(0.34, 0.235, 0.865, vbs) for vbs in (0.0, 0.15, 0.3, 0.45)}
    fit = hand.fit_body(points)
    assert fit.phi2 == pytest.approx(0.865, abs=1e-3)


def test_body_fit_past_the_grid_is_refused():
    points = {vbs: eq1(0.45, 0.2, 1.3, vbs) for vbs in device.FIT_VBS}
    with pytest.raises(HandError):
        fit = hand.fit_body(points)
        print(f"  2phiF {fit.phi2:.3f} V, gamma {fit.gamma:.4f}")


# EKV current fit

@pytest.mark.parametrize("slope, ispec, length, temp", [(1.3, 0.8e-6, INPUT, 27.0), (1.62, 2.0e-6, CASCODE, -40.0)])
def test_slope_fit_recovers_ekv(slope, ispec, length, temp):
    vth = 0.35
    density = [ekv_current(vgs, 1.0, length, vth, slope, ispec, temp) for vgs in SWEEP]
    fit = hand.fit_slope(SWEEP, density, vth, length, temp)
    print(f"  n {fit.slope:.3f}, Ispec {fit.ispec * 1e6:.4f} uA, rms {fit.rms:.2e}")
    assert fit.slope == pytest.approx(slope, abs=1e-3)
    assert fit.ispec == pytest.approx(ispec, rel=1e-3)
    assert fit.rms < 1e-3
    assert fit.ut == pytest.approx(device.thermal_voltage(temp))


def test_slope_fit_needs_five_points_in_the_window():
    low, high = device.FIT_DENSITY
    density = [ekv_current(vgs, 1.0, INPUT, 0.35, 1.4, 1e-6, 27.0) for vgs in SWEEP]
    inside = [index for index, value in enumerate(density) if low <= value <= high]

    # keep every point outside the window and the first five or four inside it
    for count in (5, 4):
        kept = [index for index in range(len(SWEEP)) if index not in inside or index in inside[:count]]
        vgs = [SWEEP[index] for index in kept]
        values = [density[index] for index in kept]
        if count == 5:
            assert hand.fit_slope(vgs, values, 0.35, INPUT, 27.0).slope == pytest.approx(1.4, abs=1e-3)
        else:
            with pytest.raises(HandError, match="only 4 points"):
                hand.fit_slope(vgs, values, 0.35, INPUT, 27.0)


def test_slope_fit_past_the_grid_is_refused():
    density = [ekv_current(vgs, 1.0, INPUT, 0.35, 2.5, 1.2e-6, 27.0) for vgs in SWEEP]
    with pytest.raises(HandError):
        fit = hand.fit_slope(SWEEP, density, 0.35, INPUT, 27.0)
        print(f"  n {fit.slope:.3f}, rms {fit.rms:.3f}")


# EKV figures

def test_transistor_at_one_point():
    """100 uA in 50 / 0.35 um at n = 1.5, Ispec = 1 uA, 27 C, VBS = 0.3 V with eq. (1) of 0.35, 0.2, 0.8 V.

    IC = 0.7 and UT = 25.8649 mV. Vth = 0.35 + 0.2 (sqrt(0.5) - sqrt(0.8)) = 0.312536 V, and
    VGS - Vth = 2 n UT ln(exp(sqrt(IC)) - 1) = 20.872 mV. gm / Id = (1 - exp(-sqrt(IC))) / (n UT sqrt(IC))
    = 17.4628 /V.
    """
    nmos = Transistor(BodyFit(0.35, 0.2, 0.8, {}), SlopeFit(1.5, 1e-6, 27.0, 0.0))
    assert nmos.inversion(100e-6, 50, 0.35) == pytest.approx(0.7, rel=1e-9)
    assert nmos.vgs(100e-6, 50, 0.35, 0.3) == pytest.approx(0.333408, rel=1e-5)
    assert nmos.gm(100e-6, 50, 0.35) == pytest.approx(1.746276e-3, rel=1e-5)


def test_transistor_matches_its_own_current():
    body, fit = BodyFit(0.34, 0.235, 0.865, {}), SlopeFit(1.53, 1.2e-6, 27.0, 0.0)
    nmos = Transistor(body, fit)
    vth = body.vth(0.3)
    for current in (1e-6, 100e-6, 2e-3):
        vgs = nmos.vgs(current, 100, INPUT, 0.3)
        step = 1e-5
        slope = (ekv_current(vgs + step, 100, INPUT, vth, 1.53, 1.2e-6, 27.0)
                 - ekv_current(vgs - step, 100, INPUT, vth, 1.53, 1.2e-6, 27.0)) / (2 * step)
        print(f"  {current * 1e6:g} uA: VGS {vgs:.4f} V, gm {nmos.gm(current, 100, INPUT) * 1e3:.4f} mS")
        assert ekv_current(vgs, 100, INPUT, vth, 1.53, 1.2e-6, 27.0) == pytest.approx(current, rel=1e-9)
        assert nmos.gm(current, 100, INPUT) == pytest.approx(slope, rel=1e-5)


def test_transistor_weak_inversion_limit():
    nmos = Transistor(BodyFit(0.34, 0.235, 0.865, {}), SlopeFit(1.5, 1e-6, 27.0, 0.0))
    ut = device.thermal_voltage(27.0)

    # IC = 1e-6, where gm / Id sits sqrt(IC) / 2 = 0.05 % below 1 / (n UT)
    current = 1e-6 * 1e-6 * 10 / INPUT
    assert nmos.gm(current, 10, INPUT) / current == pytest.approx(1 / (1.5 * ut), rel=1e-3)


# bias and replica

def test_stage_current_holds_the_budget(config):
    assert config.budget.supply_ma == 0.85
    assert hand.stage_current(config, 8) == pytest.approx(340e-6, rel=1e-9)

    # two stages, two replicas at I / N and the bench reference at IBIAS = 2 I / N
    for ratio in (4, 9, 12):
        current = hand.stage_current(config, ratio)
        assert 2 * current + 2 * current / ratio + 2 * current / ratio == pytest.approx(0.85e-3, rel=1e-9)


def test_pelgrom_spread_by_hand():
    """gm/Id = 16 /V, AR = 3.5 um2, A1 = 28 um2, L = 0.35 um.

    ((16 x 3.9 mV um)^2 + (0.005 um)^2) (1/3.5 + 1/28) = 1.25960e-3, plus 2 (2 nm / 0.35 um)^2 = 6.5306e-5,
    gives 3.6399 %.
    """
    assert hand.stage_sigma_at(16, 3.5, 28, 0.35e-6) == pytest.approx(0.036399, rel=1e-4)


@pytest.mark.parametrize("order", [(TT, COLD), (COLD, TT)], ids=["tt_first", "cold_first"])
def test_sigma_takes_gm_over_id_at_tt(order):
    # the mismatch rows are judged at tt, so the spread takes gm/Id there whichever corner comes first
    kit = fake_kit(*order)
    current, width, ratio = 340e-6, 100.0, 8
    typical = kit.transistor("tt", INPUT).gm(current, width, INPUT) / current
    cold = kit.transistor("slow_cold", INPUT).gm(current, width, INPUT) / current
    expected = math.sqrt(((typical * 0.0039) ** 2 + 0.005 ** 2) * (1 / (width / ratio * INPUT) + 1 / (width * INPUT))
                         + 2 * (2e-9 / (INPUT * 1e-6)) ** 2)
    found = hand.sigma(kit, current, width, ratio)
    print(f"  gm/Id {typical:.3f} /V at tt, {cold:.3f} /V at slow_cold, spread {found * 100:.3f} %")
    assert abs(cold / typical - 1) > 0.01
    assert found == pytest.approx(expected, rel=1e-9)


# 56 fingers: the ratios 8 and 7 divide them, 9 to 12 do not
FINGERS_7_8 = 56


@pytest.mark.parametrize("scale, expected", [(1.001, 8), (0.999, 7)], ids=["inside", "outside"])
def test_largest_ratio_at_the_spread_limit(config, scale, expected):
    kit = fake_kit(TT, COLD)
    width = FINGERS_7_8 * device.FINGER_UM
    spread = hand.sigma(kit, hand.stage_current(config, 8), width, 8) * 100
    limit = spread * scale
    config = replace(config, budget=replace(config.budget, stage_sigma_pct=limit))
    print(f"  W1 {width:.0f} um: spread at N = 8 is {spread:.4f} %, limit {limit:.4f} %")
    assert hand.largest_ratio(config, kit, width) == expected


@pytest.mark.parametrize("count, expected", [(99, 11), (96, 12), (70, 10), (97, None)])
def test_largest_ratio_divides_the_fingers(config, count, expected):
    # a replica of W1 / N in whole fingers; 97 fingers is prime, and no ratio from 4 to 12 divides it
    kit = fake_kit(TT)
    assert hand.largest_ratio(config, kit, count * device.FINGER_UM) == expected


@pytest.mark.parametrize("bound_max, budget_max", [(12, 10), (10, 12)])
def test_largest_ratio_holds_bound_and_budget(config, bound_max, budget_max):
    kit = fake_kit(TT)
    config = replace(config, budget=replace(config.budget, replica_ratio_max=budget_max),
                     bounds={**config.bounds, "ratio": Range(4, bound_max)})
    assert hand.largest_ratio(config, kit, 2000.0) == 10


def test_largest_ratio_none_when_no_ratio_holds(config):
    kit = fake_kit(TT)
    assert hand.largest_ratio(config, kit, 5.0) is None


@pytest.mark.parametrize("vdd_min, expected", [(0.57, 0.57), (0.63, 0.6)])
def test_bias_supply_takes_the_lower(config, vdd_min, expected):
    # the corner's supply is 0.6 V; the budget's lowest supply rules where it lies below it
    config = replace(config, budget=replace(config.budget, vdd_min=vdd_min))
    assert hand.supply(config, "tt") == 0.6
    assert hand.bias_supply(config, "tt") == pytest.approx(expected)


def test_ibias_room_by_hand(config):
    kit = fake_kit(TT)
    body, fit = kit.bodies["tt", INPUT], kit.slopes["tt", INPUT]
    assert config.budget.vdd_min == 0.57
    expected = 0.57 - vgs_for(340e-6, 100, INPUT, config.vb, body, fit)
    found = hand.ibias_room(config, kit, "tt", 340e-6, 100)
    print(f"  VDD - V(IBIAS) {found * 1000:.2f} mV")
    assert found == pytest.approx(expected, abs=1e-5)


def test_headroom_by_hand(config):
    """VDS of M1 solves VDS = VDD - VGS(M2) with M2's source at VDS and its bulk at VB."""
    kit = fake_kit(TT)
    body, fit = kit.bodies["tt", CASCODE], kit.slopes["tt", CASCODE]
    current, width_input, width_cascode = 340e-6, 100.0, 150.0
    # the bias supply is the budget's 0.57 V, below the corner's 0.6 V
    vdd = 0.57
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        if vdd - vgs_for(current, width_cascode, CASCODE, config.vb - middle, body, fit) > middle:
            low = middle
        else:
            high = middle
    vds = (low + high) / 2
    # 3.4 uA/um lies 0.5315 decade above 1 uA/um, where the fake sweep's VDSsat is 100 mV: 110.63 mV
    vdsat = 0.1 + 0.02 * math.log10(3.4)
    found, margin = hand.headroom(config, kit, "tt", current, width_input, width_cascode)
    print(f"  VDS1 {found * 1000:.2f} mV, margin {margin * 1000:.2f} mV")
    assert found == pytest.approx(vds, abs=1e-5)
    assert margin == pytest.approx(vds - vdsat, abs=1e-5)


def test_wider_cascode_raises_vds(config):
    kit = fake_kit(TT, COLD)
    for corner in ("tt", "slow_cold"):
        found = [hand.headroom(config, kit, corner, 340e-6, 100.0, width)[0] for width in (40.0, 80.0, 160.0)]
        print(f"  {corner}: VDS1 " + ", ".join(f"{value * 1000:.1f}" for value in found) + " mV")
        assert found[0] < found[1] < found[2]


def test_small_signal_interpolates_in_log_current():
    sweep = [{"id": 1e-6, "gm": 2e-5}, {"id": 1e-4, "gm": 1e-3}, {"id": 1e-5, "gm": 2e-4}]
    assert hand.at_density(sweep, 1e-5, "gm") == pytest.approx(2e-4)
    assert hand.at_density(sweep, math.sqrt(1e-5 * 1e-4), "gm") == pytest.approx(6e-4)
    for density in (0.99e-6, 1.01e-4):
        with pytest.raises(HandError, match="outside the small-signal sweep"):
            hand.at_density(sweep, density, "gm")


# spirals

@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_best_coil_takes_the_highest_q_within_five_percent(reverse):
    candidates = [coil(10.0, 8), coil(10.4, 12), coil(11.0, 15)]
    if reverse:
        candidates.reverse()
    assert hand.Coils(candidates).best(10e-9).inductance == pytest.approx(10.4e-9)


@pytest.mark.parametrize("nanohenry, expected", [(10.49, 10.49), (10.51, 10.0)], ids=["inside", "outside"])
@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_best_coil_at_the_five_percent_edge(nanohenry, expected, reverse):
    candidates = [coil(10.0, 8), coil(nanohenry, 12)]
    if reverse:
        candidates.reverse()
    assert hand.Coils(candidates).best(10e-9).inductance == pytest.approx(expected * 1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_best_coil_takes_the_nearest_when_none_is_close(reverse):
    candidates = [coil(10.0, 15), coil(12.0, 12), coil(15.0, 5)]
    if reverse:
        candidates.reverse()
    assert hand.Coils(candidates).best(20e-9).inductance == pytest.approx(15e-9)

    # a better spiral within 5 % of the nearest one is taken instead
    candidates.append(coil(14.5, 9))
    assert hand.Coils(candidates).best(20e-9).inductance == pytest.approx(14.5e-9)


# input match and noise factor

CT, GM, LS = 300e-15, 6e-3, 2.5e-9
LG = 1 / (OMEGA ** 2 * CT) - LS

# the classic stage: no Cgd, Cgb, Csb, gmb or gds, the cascode node held by a large gm2, no RB, no losses, and
# every element at 290 K like the source
CLASSIC = hand.Stage(gm=GM, gmb=0.0, gds=0.0, ct=CT, cgd=0.0, cgb=0.0, csb=0.0, cx=1e-18, gm2b=1e3, gds2=0.0,
                     gl=1e-30, rb=1e30, ls=LS, rls=0.0, lg=LG, rlg=0.0, cin=1.0, gamma1=0.0, gamma2=0.0,
                     temp=hand.REFERENCE_TEMP - 273.15)


def zin(**changes):
    return hand.input_impedance_at(replace(CLASSIC, **changes), OMEGA)


def test_input_impedance_classic():
    """gm LS / Ct = 6 mS x 2.5 nH / 300 fF = 50 ohm, and LG + LS = 1 / (omega^2 Ct) = 14.659 nH."""
    found = zin()
    print(f"  Zin {found.real:.4f} {found.imag:+.2e}j ohm with LG {LG * 1e9:.4f} nH")
    assert LG == pytest.approx(12.1587e-9, rel=1e-4)
    assert found.real == pytest.approx(50.0, rel=1e-6)
    assert found.imag == pytest.approx(0.0, abs=1e-3)

    # 8 nH of LG leaves omega (LG + LS) - 1 / (omega Ct) = 158.34 - 221.05 = -62.71 ohm
    detuned = zin(lg=8e-9)
    assert detuned.real == pytest.approx(50.0, rel=1e-6)
    assert detuned.imag == pytest.approx(-62.71, abs=0.01)


def test_input_impedance_losses_and_cin():
    assert zin(rlg=3.0).real == pytest.approx(53.0, rel=1e-6)

    # the loss of LS adds its own value, and -j RLS gm / (omega Ct) = -2.6526 ohm through the device
    assert zin(rls=2.0).real == pytest.approx(52.0, rel=1e-6)
    assert zin(rls=2.0).imag == pytest.approx(-2.6526, abs=1e-3)

    # 1 pF of CIN adds -1 / (omega CIN) = -66.315 ohm
    assert zin(cin=1e-12).imag == pytest.approx(-66.315, abs=0.01)
    assert zin(cin=1e-12).real == pytest.approx(50.0, rel=1e-6)


def test_input_impedance_cascode_feedback():
    """With Cgd, the cascode node follows VGS: the real part falls below gm LS / Ct, and the gate's capacitance
    rises, so the LG of the classic match leaves an inductive reactance."""
    found = zin(cgd=50e-15, gm2b=8e-3, cx=100e-15)
    print(f"  Zin {found.real:.3f} {found.imag:+.3f}j ohm")
    assert found.real < 45.0
    assert found.imag > 20.0


def test_match_ls_by_hand():
    # (50 - 3 - 2) ohm x 300 fF / 6 mS
    assert hand.match_ls_at(GM, CT, 3.0, 2.0, 50.0) == pytest.approx(2.25e-9, rel=1e-9)


# Gm = gm / (2 omega Rs Ct) = 13.2629 mS of the matched stage
GM_EFF = 13.2629e-3


@pytest.mark.parametrize("changes, term", [
    ({}, 0.0),
    ({"rlg": 3.0}, 0.06),
    ({"rls": 2.0}, 0.04),
    # (Rs^2 + (omega LG - 1 / (omega CIN))^2) / (RB Rs) with CIN at 5 pF: (50^2 + (196.612 - 13.263)^2) / 2.5e6
    ({"rb": 50e3, "cin": 5e-12}, 0.0144468),
    # gamma gm Rs (omega Ct / gm)^2 = 0.8 x 0.3 x 0.753982^2
    ({"gamma1": 0.8}, 0.136437),
    # 1 / (RP Rs Gm^2) = 1 / (1 kohm x 50 ohm x 13.2629 mS^2)
    ({"gl": 1e-3}, 0.113698),
    # the cascode's noise reaches the drain by the share that flows into CX, and CX takes the same share of the
    # signal: gamma2 (omega CX)^2 / gm2 / (Rs Gm^2) with gm2 8 mS, CX 100 fF = 0.8 x 2.2739e-6 / 8 mS / 8.7952e-3
    ({"gamma2": 0.8, "gm2b": 8e-3, "cx": 100e-15}, 0.0258543),
], ids=["none", "rlg", "rls", "rb", "channel", "load", "cascode"])
def test_noise_factor_term(changes, term):
    stage = replace(CLASSIC, **changes)
    if "cin" in changes:
        stage = replace(stage, lg=LG + 1 / (OMEGA ** 2 * changes["cin"]))
    factor, shares = hand.noise_factor_at(stage, OMEGA)
    print(f"  F - 1 = {factor - 1:.6f}, shares {shares}")
    assert factor - 1 == pytest.approx(term, rel=1e-3, abs=1e-12)


# output tap and swing

def test_tap_admittance_by_hand():
    """1 pF in series with 50 ohm || 0.5 pF at 2.4 GHz.

    The shunt gives 50 / (1 + 0.376991j) = 43.778 - 16.504j ohm, and COUT adds -66.315j ohm, so
    Z = 43.778 - 82.819j ohm and Y = 4.98872 + 9.43754j mS.
    """
    found = hand.tap_admittance(OMEGA, 1e-12, 0.5e-12)
    assert found.real == pytest.approx(4.98872e-3, rel=1e-4)
    assert found.imag == pytest.approx(9.43754e-3, rel=1e-4)


@pytest.mark.parametrize("cout, csh", [(1.2e-12, 0.8e-12), (0.4e-12, 0.1e-12), (1.8e-12, 0.16e-12)])
def test_solve_tap_round_trip(cout, csh):
    admittance = hand.tap_admittance(OMEGA, cout, csh)
    resistance, capacitance = 1 / admittance.real, admittance.imag / OMEGA
    found = hand.solve_tap(OMEGA, resistance, capacitance, Range(0.1, 3), Range(0, 3))
    print(f"  {resistance:.2f} ohm || {capacitance * 1e15:.1f} fF: {found}")
    assert found is not None
    assert found[0] == pytest.approx(cout, rel=1e-6)
    assert found[1] == pytest.approx(csh, rel=1e-6)


def test_solve_tap_outside_the_bounds():
    admittance = hand.tap_admittance(OMEGA, 1.2e-12, 0.8e-12)
    resistance, capacitance = 1 / admittance.real, admittance.imag / OMEGA
    assert hand.solve_tap(OMEGA, resistance, capacitance, Range(0.1, 1.0), Range(0, 3)) is None
    assert hand.solve_tap(OMEGA, resistance, capacitance, Range(0.1, 3), Range(0, 0.7)) is None

    # the tap never presents less than the 50 ohm load
    assert hand.solve_tap(OMEGA, 20.0, 0.3e-12, Range(0.1, 3), Range(0, 3)) is None


def test_swing_gain_by_hand():
    # 0.3 V peak on 100 ohm is 450 uW, over 10 uW (-20 dBm): 45; the swing is already the 1 dB point's
    assert hand.swing_gain_at(0.3, 100.0, 1e-5) == pytest.approx(45.0, rel=1e-9)
    assert hand.swing_gain_at(0.3, 200.0, 1e-5) == pytest.approx(22.5, rel=1e-9)
    assert hand.swing_gain_at(0.3, 200.0, 1e-5) < hand.swing_gain_at(0.3, 100.0, 1e-5)



def test_compression_point_by_hand():
    # a 0.5 V swing at a gain of 10 over the source voltage takes a 50 mV source amplitude, whose available
    # power is 0.05^2 / (8 x 50 ohm) = 6.25 uW, -22.041 dBm; twice the gain puts it 6.02 dB lower
    assert hand.compression_point(0.5, 10.0) == pytest.approx(-22.0412, abs=1e-4)
    assert hand.compression_point(0.5, 20.0) == pytest.approx(-22.0412 - 6.0206, abs=1e-4)


@pytest.mark.parametrize("corner, vdsat_input, vdsat_cascode", [("tt", 0.10, 0.07), ("slow_cold", 0.11, 0.08)])
def test_swing_by_hand(config, corner, vdsat_input, vdsat_cascode):
    # 1 uA/um of M1 and 10 nA/um of M2 sit on points of the fake sweeps; the drain clips at both VDSsat above
    # ground, and 1.5 times that depth is the 1 dB amplitude at the corner's own supply of 0.6 V
    kit = fake_kit(TT, COLD)
    found = hand.swing(config, kit, corner, 100e-6, 100.0, 10000.0)
    assert found == pytest.approx(1.5 * (0.6 - vdsat_input - vdsat_cascode), abs=1e-9)


# hand.toml

def fake_result():
    kit = fake_kit(TT, COLD)
    for key, body in list(kit.bodies.items()):
        kit.bodies[key] = replace(body, points={vbs: body.vth(vbs) for vbs in device.FIT_VBS})
    kit.check_vth = 0.32
    spiral = SimpleNamespace(spiral=Spiral(10, 2.1, 165.1, 6))
    return SimpleNamespace(
        config=SimpleNamespace(name="nokit-fake", path=Path("configs/nokit-fake.toml")), kit=kit,
        start={"w1_um": 125.0, "ratio": 9, "cex_pf": 0.00785965},
        spirals={"lg": coil(11.6284, 13.9, spiral)},
        bounds={"w1_um": (35.0, 200.0), "ratio": (4.0, 9)},
        figures={"sigma_pct": 3.89186, "replica_width_min_um": float("nan"), "xin_ohm": -1.77636e-15,
                 "rp1_ohm": 2336.22},
        corners={"tt": {"vth_v": 0.299, "vds1_mv": 186.383}, "slow_cold": {"vth_v": 0.403, "vds1_mv": 99.6523}},
        misses=["the output swing allows at most 14.0 dB of S21 with IP1dB at -20 dBm"])


def test_hand_toml_is_marked_and_parses():
    result = fake_result()
    text = cli.toml(result, "kasol hand nokit-fake")
    first = text.splitlines()[0]
    print(f"  {first}")
    assert first.startswith("# generated by kasol hand nokit-fake from nokit-fake.toml")

    data = tomllib.loads(text)
    assert data["configuration"] == "nokit-fake"
    assert data["misses"] == result.misses
    assert data["start"] == {"w1_um": 125.0, "ratio": 9, "cex_pf": 0.00785965}
    assert data["bounds"]["ratio"] == {"min": 4.0, "max": 9}
    assert data["spiral"]["lg"]["nr_r"] == 6
    assert data["spiral"]["lg"]["l_nh"] == pytest.approx(11.6284)
    assert math.isnan(data["figures"]["replica_width_min_um"])
    assert data["figures"]["xin_ohm"] == pytest.approx(-1.77636e-15)
    assert data["corner"]["slow_cold"]["vds1_mv"] == pytest.approx(99.6523)
    fit = data["fit"]["tt"]["l0.35"]
    assert fit["gamma"] == pytest.approx(0.235)
    assert fit["ispec_ua"] == pytest.approx(1.2)
    assert fit["vth_vbs0.1_v"] == pytest.approx(result.kit.bodies["tt", INPUT].vth(0.1), abs=1e-6)
    assert data["check"]["vth_vbs0.15_v"] == 0.32


# command line

def test_cli_reports_a_missing_configuration(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(hand, "characterise", lambda *args, **kwargs: pytest.fail("characterised without a config"))
    assert cli.main(["hand", "nokit-missing-config"]) == 1
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert "configs/nokit-missing-config.toml" in err
    assert not (ROOT / "build/hand/nokit-missing-config").exists()
    assert not (ROOT / "designs/nokit-missing-config").exists()


def test_cli_reports_a_missing_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(device.subprocess, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    out = tmp_path / "hand.toml"
    assert cli.main(["hand", FBB, "--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert "PDK_ROOT" in err and "nokit" in err
    assert not out.exists()
