"""Hand equations of the LNA"""

import bisect
import functools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import sympy as sp

from . import device
from .inductor import TABLE, load_table, impedance, winding_capacitance

SOURCE_OHM = 50.0
REFERENCE_TEMP = 290.0

# starting lengths: 0.35 um input devices hold the L mismatch of the kit to 0.4 % per 2 nm (make nmos-l),
# 0.18 um cascodes keep their capacitance on the cascode node small
LENGTH_INPUT_UM = 0.35
LENGTH_CASCODE_UM = 0.18

# kit mismatch of sg13_lv_nmos per device (sg13g2_moslv_mismatch.lib): Vth in V um, mobility factor in um, L in m
MISMATCH_VTH = 0.0039
MISMATCH_MOBILITY = 0.005
MISMATCH_LENGTH = 2e-9

# fingers of every transistor width, um
FINGER_UM = device.FINGER_UM

# a tank's share of the winding capacitance, as in the spiral model's self-resonance
WINDING_SHARE = 0.5

# starting output loads, from a probe of mu at both ends of the band, and bias_ref as it was signed off
OUTPUT_SHUNT_KOHM = 2.0
TAP_LOSS_KOHM = 0.3
REFERENCE_KOHM = 34.67
REFERENCE_MIRROR = 32

# parts held within this span of their hand values in the search
SPANNED = ("lg_nh", "ls_nh", "ld1_nh", "ld2_nh", "cin_pf", "cc_pf", "cout_pf", "csh_pf")
SPAN = (0.75, 1.35)


# Symbols and equations

VBS, VTH0, GAMMA, PHI2 = sp.symbols("V_BS V_th0 gamma phi_2", real=True)
VGS, VTH, SLOPE, UT, ISPEC, ASPECT, IC = sp.symbols("V_GS V_th n U_T I_spec W_L IC", positive=True)
OMEGA, CT, LG, LS, GM, RLG, RLS, RB = sp.symbols("omega C_t L_G L_S g_m R_LG R_LS R_B", positive=True)
RS, RP, CGD, CX = sp.symbols("R_s R_p C_gd C_X", positive=True)
GM_ID, AREA_REPLICA, AREA_INPUT, LENGTH = sp.symbols("g_m/I_D A_R A_1 L", positive=True)
VSW, RLOAD, PIN = sp.symbols("V_sw R_L P_in", positive=True)

# eq. (1) of the reference, threshold against body bias
threshold = VTH0 + GAMMA * (sp.sqrt(PHI2 - VBS) - sp.sqrt(PHI2))

# EKV drain current in saturation, and its inverse in the inversion coefficient
drain_current = ISPEC * ASPECT * sp.log(1 + sp.exp((VGS - VTH) / (2 * SLOPE * UT))) ** 2
overdrive = 2 * SLOPE * UT * sp.log(sp.exp(sp.sqrt(IC)) - 1)
gm_over_id = (1 - sp.exp(-sp.sqrt(IC))) / (SLOPE * UT * sp.sqrt(IC))

# the classic match of the degenerated stage: real part gm LS / Ct to the source with the losses of LG and LS,
# and LG + LS resonating with Ct in series with CIN; the first guess of the search
match_ls = sp.solve(sp.Eq(GM * LS / CT + RLG + RLS, RS), LS)[0]

# Small-signal circuit of the degenerated stage, by nodal analysis of the gate, source, cascode node and drain.
# The source side (the source resistance, CIN, LG and its loss) is one impedance ZS to the gate, and RB, Cgd to
# the cascode node and Cgb load the gate. Ct = Cgs + CEX, LS and its loss, Csb, gm, gmb and gds of M1 meet at
# the source. The cascode node carries CX to ground and the source conductance gm2 + gmb2 of M2, and the drain
# the tank's resistance at resonance (GL) and gds2.
YS, ZLS, CGB, CSB, GMB, GDS, GM2B, GDS2, GL = sp.symbols("Y_S Z_LS C_gb C_sb g_mb g_ds g_m2b g_ds2 G_L")


def _stage_matrix():
    matrix = sp.zeros(4, 4)
    s = sp.I * OMEGA

    def branch(first, second, admittance):
        for node in (first, second):
            if node is not None:
                matrix[node, node] += admittance
        if first is not None and second is not None:
            matrix[first, second] -= admittance
            matrix[second, first] -= admittance

    gate, source, cascode, drain = range(4)
    branch(gate, None, YS + 1 / RB + s * CGB)
    branch(gate, source, s * CT)
    branch(gate, cascode, s * CGD)
    branch(source, None, 1 / ZLS + s * CSB)
    branch(cascode, source, GDS)
    branch(cascode, None, s * CX)
    branch(drain, cascode, GDS2)
    branch(drain, None, GL)

    # M1 draws gm vgs - gmb vs from the cascode node into the source, M2 draws gm2b vx from the drain
    matrix[cascode, gate] += GM
    matrix[cascode, source] -= GM + GMB
    matrix[source, gate] -= GM
    matrix[source, source] += GM + GMB
    matrix[drain, cascode] -= GM2B
    matrix[cascode, cascode] += GM2B
    return matrix


STAGE_SYMBOLS = (OMEGA, YS, RB, CGB, CT, CGD, ZLS, CSB, GDS, CX, GDS2, GL, GM, GMB, GM2B)


@functools.cache
def stage_functions():
    """The gate's impedance and the transfers from each node's current to the drain voltage, solved once (5 s)."""
    inverse = _stage_matrix().inv(method="LU")
    return (sp.lambdify(STAGE_SYMBOLS, inverse[0, 0], "cmath", cse=True),
            sp.lambdify(STAGE_SYMBOLS, list(inverse[3, :]), "cmath", cse=True))


@dataclass(frozen=True)
class Stage:
    """Element values of the degenerated stage in SI units; Ct is Cgs + CEX, and the tank is tuned out."""

    gm: float
    gmb: float
    gds: float
    ct: float
    cgd: float
    cgb: float
    csb: float
    cx: float
    gm2b: float
    gds2: float
    gl: float
    rb: float
    ls: float
    rls: float
    lg: float
    rlg: float
    cin: float
    gamma1: float
    gamma2: float
    temp: float

    def zls(self, omega):
        return self.rls + 1j * omega * self.ls

    def source_side(self, omega, rs=0.0):
        return rs + self.rlg + 1j * omega * self.lg + 1 / (1j * omega * self.cin)

    def values(self, omega, ys, ct=None):
        return (omega, ys, self.rb, self.cgb, self.ct if ct is None else ct, self.cgd, self.zls(omega), self.csb,
                self.gds, self.cx, self.gds2, self.gl, self.gm, self.gmb, self.gm2b)


def input_impedance_at(stage, omega, ct=None):
    """Impedance into the stage's input port at omega: the source side's CIN and LG in series with the gate node."""
    return stage.source_side(omega) + stage_functions()[0](*stage.values(omega, 0.0, ct))


def voltage_gain_at(stage, omega, rs=50.0):
    """Drain voltage over the source's open-circuit voltage."""
    side = stage.source_side(omega, rs)
    return abs(stage_functions()[1](*stage.values(omega, 1 / side))[0] / side)


def noise_factor_at(stage, omega, rs=50.0, source_temp=REFERENCE_TEMP):
    """Noise factor from an rs source at source_temp, the output taken at the drain; every element at stage.temp."""
    side = stage.source_side(omega, rs)
    transfer = stage_functions()[1](*stage.values(omega, 1 / side))
    gate, source, cascode, drain = transfer
    thermal = 4 * device.BOLTZMANN * (stage.temp + 273.15)

    # each source as a current between two nodes: its transfer to the drain voltage and its density
    sources = {
        "rs": (gate / side, 4 * device.BOLTZMANN * source_temp * rs),
        "lg": (gate / side, thermal * stage.rlg),
        "rb": (gate, thermal / stage.rb),
        "ls": (source / stage.zls(omega), thermal * stage.rls),
        "m1": (source - cascode, thermal * stage.gamma1 * stage.gm),
        "m2": (cascode - drain, thermal * stage.gamma2 * stage.gm2b),
        "load": (drain, thermal * stage.gl),
    }
    powers = {name: abs(gain) ** 2 * density for name, (gain, density) in sources.items()}
    shares = {name: power / powers["rs"] for name, power in powers.items() if name != "rs"}
    return 1 + sum(shares.values()), shares


# cascode stage gain at resonance
stage_gain = GM * RP

# Pelgrom spread of the stage current against its replica: Vth and mobility over both areas (um2) and the
# L of both devices (m), which the kit draws per instance whatever the area
stage_sigma = sp.sqrt(((GM_ID * MISMATCH_VTH) ** 2 + MISMATCH_MOBILITY ** 2) * (1 / AREA_REPLICA + 1 / AREA_INPUT)
                      + 2 * (MISMATCH_LENGTH / LENGTH) ** 2)

# output swing: the largest power gain that puts the input 1 dB point at P_in, where Vsw is the drain amplitude at
# 1 dB compression and RL the load that the tap presents at the drain
swing_gain = VSW ** 2 / (2 * RLOAD) / PIN

EQUATIONS = {
    "threshold": threshold, "drain_current": drain_current, "overdrive": overdrive, "gm_over_id": gm_over_id,
    "match_ls": match_ls,
    "stage_gain": stage_gain, "swing_gain": swing_gain, "stage_sigma": stage_sigma,
}


def numeric(expression, *symbols):
    return sp.lambdify(symbols, expression, "math")


threshold_at = numeric(threshold, VTH0, GAMMA, PHI2, VBS)
overdrive_at = numeric(overdrive, SLOPE, UT, IC)
gm_over_id_at = numeric(gm_over_id, SLOPE, UT, IC)
stage_sigma_at = numeric(stage_sigma, GM_ID, AREA_REPLICA, AREA_INPUT, LENGTH)
match_ls_at = numeric(match_ls, GM, CT, RLG, RLS, RS)
swing_gain_at = numeric(swing_gain, VSW, RLOAD, PIN)


class HandError(ValueError):
    pass


# Fits

@dataclass(frozen=True)
class BodyFit:
    """Constants of eq. (1) and the ELR thresholds they were fitted to."""

    vth0: float
    gamma: float
    phi2: float
    points: dict

    def vth(self, vbs):
        return threshold_at(self.vth0, self.gamma, self.phi2, vbs)


# 2phiF range of the eq. (1) fit and its steps, V; slope factor range of the EKV fit and its steps
PHI2_GRID = (0.4, 1.2, 800)
SLOPE_GRID = (1.0, 2.2, 1200)


def fit_body(points):
    """Least squares of eq. (1) over the 2phiF range, with Vth0 and gamma linear at each step."""
    if len(points) < 3:
        raise HandError("eq. (1) needs three or more threshold points")
    if not all(math.isfinite(vbs) and math.isfinite(vth) for vbs, vth in points.items()):
        raise HandError("a threshold point of eq. (1) is not finite")
    # eq. (1) needs 2phiF above every body bias
    least = max(PHI2_GRID[0], max(points) + 0.001)
    if least >= PHI2_GRID[1]:
        raise HandError(f"a body bias of {max(points):g} V leaves no 2phiF in the fit's range")
    step_size = (PHI2_GRID[1] - PHI2_GRID[0]) / PHI2_GRID[2]
    best = None
    for step in range(int(round((PHI2_GRID[1] - least) / step_size)) + 1):
        phi2 = least + step * step_size
        xs = [math.sqrt(phi2 - vbs) - math.sqrt(phi2) for vbs in points]
        ys = list(points.values())
        count = len(xs)
        mean_x, mean_y = sum(xs) / count, sum(ys) / count
        spread = sum((x - mean_x) ** 2 for x in xs)
        gamma = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
        vth0 = mean_y - gamma * mean_x
        residual = sum((vth0 + gamma * x - y) ** 2 for x, y in zip(xs, ys))
        if best is None or residual < best[0]:
            best = (residual, vth0, gamma, phi2)
    if min(abs(best[3] - edge) for edge in (least, PHI2_GRID[1])) < step_size / 2:
        raise HandError(f"the fit of eq. (1) ends on the edge of its 2phiF range at {best[3]:.3f} V")
    return BodyFit(best[1], best[2], best[3], dict(points))


@dataclass(frozen=True)
class SlopeFit:
    """EKV slope factor and specific current per square at one corner, with the fit's rms error in ln Id."""

    slope: float
    ispec: float
    temp: float
    rms: float

    @property
    def ut(self):
        return device.thermal_voltage(self.temp)


def fit_slope(vgs, density, vth, length_um, temp, window=device.FIT_DENSITY):
    """Fit n and Ispec of the EKV current to Id per um of width over a current window (A/um)."""
    ut = device.thermal_voltage(temp)
    low, high = window
    points = [(v, i) for v, i in zip(vgs, density) if low <= i <= high]
    if len(points) < 5:
        raise HandError(f"only {len(points)} points of the saturation sweep lie in the fit window")
    if not all(math.isfinite(v) and math.isfinite(i) for v, i in points):
        raise HandError("a point of the saturation sweep is not finite")
    best = None
    for step in range(SLOPE_GRID[2] + 1):
        slope = SLOPE_GRID[0] + step * (SLOPE_GRID[1] - SLOPE_GRID[0]) / SLOPE_GRID[2]
        logs = []
        for v, i in points:
            shape = math.log1p(math.exp((v - vth) / (2 * slope * ut))) ** 2
            logs.append(math.log(i * length_um / shape))
        mean = sum(logs) / len(logs)
        rms = math.sqrt(sum((value - mean) ** 2 for value in logs) / len(logs))
        if best is None or rms < best[0]:
            best = (rms, slope, math.exp(mean))
    if min(abs(best[1] - edge) for edge in SLOPE_GRID[:2]) < (SLOPE_GRID[1] - SLOPE_GRID[0]) / SLOPE_GRID[2] / 2:
        raise HandError(f"the EKV fit ends on the edge of its slope-factor range at n = {best[1]:.3f}")
    return SlopeFit(best[1], best[2], temp, best[0])


@dataclass(frozen=True)
class Transistor:
    """EKV figures of sg13_lv_nmos at one corner and body bias."""

    body: BodyFit
    slope: SlopeFit

    def inversion(self, current, width_um, length_um):
        return current / (self.slope.ispec * width_um / length_um)

    def vgs(self, current, width_um, length_um, vbs):
        coefficient = self.inversion(current, width_um, length_um)
        return self.body.vth(vbs) + overdrive_at(self.slope.slope, self.slope.ut, coefficient)

    def gm(self, current, width_um, length_um):
        coefficient = self.inversion(current, width_um, length_um)
        return current * gm_over_id_at(self.slope.slope, self.slope.ut, coefficient)


# Kit characterisation

@dataclass
class Kit:
    """Fits of every corner at both starting lengths, and small-signal sweeps of both devices at every corner."""

    bodies: dict
    slopes: dict
    signals: dict
    cascode_signals: dict
    check_vth: float
    corners: dict

    def transistor(self, corner, length_um):
        return Transistor(self.bodies[corner, length_um], self.slopes[corner, length_um])

    @property
    def typical(self):
        return "tt" if "tt" in self.corners else next(iter(self.corners))

    @property
    def small_signal(self):
        return self.signals[self.typical]

    @property
    def cascode_signal(self):
        return self.cascode_signals[self.typical]


SMALL_SIGNAL_VGS = [0.08 + 0.02 * index for index in range(39)]

# The capacitances per um of a 10 um device in two fingers are up to 17 % above those of 20 fingers (the outer
# diffusion edges), so the small-signal sweeps use a device of the LNA's size.
SWEEP_WIDTH_UM = 100.0


def characterise(config, folder, progress=print):
    """Fit eq. (1) and the EKV current, and sweep both devices' small-signal figures, at every corner."""
    folder = Path(folder)
    corners = {corner.name: device.Corner(corner.name, corner.process, corner.temp) for corner in config.corners}
    supplies = {corner.name: corner.vdd for corner in config.corners}
    bodies, slopes, signals, cascode_signals, check = {}, {}, {}, {}, None
    for name, corner in corners.items():
        for length_um, vds in ((LENGTH_INPUT_UM, device.VDS_SATURATION),
                               (LENGTH_CASCODE_UM, supplies[name] - device.VDS_SATURATION)):
            where = folder / f"{name}_l{length_um:g}"
            progress(f"hand: thresholds and saturation sweep of sg13_lv_nmos L = {length_um:g} um at {name}")
            vbs_values = list(device.FIT_VBS) + [device.CHECK_VBS]
            found = device.thresholds(corner, length_um, vbs_values, where)
            if name == "tt" and length_um == LENGTH_INPUT_UM:
                check = found[device.CHECK_VBS]
            body = fit_body({vbs: found[vbs] for vbs in device.FIT_VBS})
            vgs, density = device.saturation(corner, length_um, config.vb, where, vds=vds)
            bodies[name, length_um] = body
            slopes[name, length_um] = fit_slope(vgs, density, body.vth(config.vb), length_um, corner.temp)

        # sweep both devices near the drain voltages of the stack: VDS of M1 is VDD less the cascode's Vth
        body = bodies[name, LENGTH_CASCODE_UM]
        vds = 0.15
        for _ in range(50):
            vds = min(max(supplies[name] - body.vth(config.vb - vds), 0.1), supplies[name] - 0.1)
        progress(f"hand: small-signal sweeps of the input device and the cascode at {name}, VDS(M1) {vds:.3f} V")
        signals[name] = device.small_signal(corner, LENGTH_INPUT_UM, config.vb, vds, config.frequency,
                                            SMALL_SIGNAL_VGS, folder / f"{name}_signal", width_um=SWEEP_WIDTH_UM)
        cascode_signals[name] = device.small_signal(corner, LENGTH_CASCODE_UM, config.vb - vds, supplies[name] - vds,
                                                    config.frequency, SMALL_SIGNAL_VGS,
                                                    folder / f"{name}_cascode_signal", width_um=SWEEP_WIDTH_UM)
    return Kit(bodies, slopes, signals, cascode_signals, check, corners)


def at_density(sweep, density, name):
    """A small-signal figure per um at a drain current per um, interpolated in log current."""
    points = sorted(sweep, key=lambda point: point["id"])
    if not points[0]["id"] <= density <= points[-1]["id"]:
        raise HandError(f"a current of {density * 1e6:.3g} uA/um lies outside the small-signal sweep")
    for low, high in zip(points, points[1:]):
        if low["id"] <= density <= high["id"]:
            share = math.log(density / low["id"]) / math.log(high["id"] / low["id"])
            return low[name] + share * (high[name] - low[name])
    raise HandError(f"no sweep point brackets {density:.3g} A/um")


# Spirals

@dataclass(frozen=True)
class Coil:
    """One legal spiral at the design frequency: L and series R from the model, and its winding capacitance."""

    row: object
    inductance: float
    resistance: float
    capacitance: float
    omega: float

    @property
    def parallel_resistance(self):
        reactance = self.inductance * self.omega
        return (self.resistance ** 2 + reactance ** 2) / self.resistance

    @property
    def quality(self):
        return self.inductance * self.omega / self.resistance

    def describe(self):
        spiral = self.row.spiral
        return f"w={spiral.w:g}u s={spiral.s:g}u d={spiral.d:g}u nr_r={spiral.nr_r}"


def coils(config, bound, table):
    """Legal spirals within the outer-size budget and an inductance bound, with their figures at tt."""
    omega = 2 * math.pi * config.frequency
    found = []
    for row in table:
        if row.spiral.dout > config.budget.spiral_outer_max_um or not bound.min <= row.l_nh <= bound.max:
            continue
        z = impedance(row.spiral, config.frequency)
        found.append(Coil(row, z.imag / omega, z.real, winding_capacitance(row.spiral), omega))
    if not found:
        raise HandError(f"no legal spiral of {bound.min:g} to {bound.max:g} nH fits within "
                        f"{config.budget.spiral_outer_max_um:g} um")
    return Coils(found)


class Coils:
    """Spirals sorted by inductance, for lookups by bisection."""

    def __init__(self, candidates):
        self.coils = sorted(candidates, key=lambda coil: coil.inductance)
        self.values = [coil.inductance for coil in self.coils]
        if not self.coils:
            raise HandError("no spiral to choose from")

    def __iter__(self):
        return iter(self.coils)

    def __len__(self):
        return len(self.coils)

    def thinned(self, step=0.01):
        """The highest-Q spiral of each band of inductance one step wide (relative)."""
        bands = {}
        for coil in self.coils:
            band = math.floor(math.log(coil.inductance) / math.log1p(step))
            if band not in bands or coil.quality > bands[band].quality:
                bands[band] = coil
        return Coils(bands.values())

    def best(self, inductance):
        """The highest-Q spiral within 5 % of an inductance, or of the nearest inductance in the list."""
        index = bisect.bisect_left(self.values, inductance)
        nearest = min((self.values[position] for position in (index - 1, index) if 0 <= position < len(self.values)),
                      key=lambda value: abs(value - inductance))
        aim = inductance if abs(nearest / inductance - 1) <= 0.05 else nearest
        low = bisect.bisect_left(self.values, aim * 0.95 * (1 - 1e-12))
        high = bisect.bisect_right(self.values, aim * 1.05 * (1 + 1e-12))
        return max((coil for coil in self.coils[low:high] if abs(coil.inductance / aim - 1) <= 0.05),
                   key=lambda coil: coil.quality)


# Bias

def stage_current(config, ratio):
    """Current of each stage when the supply budget holds both stages, both replicas and the bench reference."""
    return config.budget.supply_ma * 1e-3 / (2 * (1 + 2 / ratio))


def supply(config, corner):
    return next(row.vdd for row in config.corners if row.name == corner)


def bias_supply(config, corner):
    """The supply at which the bias bounds hold at a corner: its own, or the budget's lowest if that is lower."""
    return min(supply(config, corner), config.budget.vdd_min)


def vdsat(kit, corner, current, width_um, cascode=False):
    """The model's VDSsat of the input device (or the cascode) at a corner and current."""
    sweep = (kit.cascode_signals if cascode else kit.signals)[corner]
    return at_density(sweep, current / width_um, "vdsat")


def ibias_room(config, kit, corner, current, width_um):
    """VDD - V(IBIAS) at the bias supply; the IBIAS node sits at VGS of MR1, at the current density of M1."""
    return (bias_supply(config, corner)
            - kit.transistor(corner, LENGTH_INPUT_UM).vgs(current, width_um, LENGTH_INPUT_UM, config.vb))


def headroom(config, kit, corner, current, width_input, width_cascode, vdd=None):
    """VDS of the input device, VDD - VGS of its cascode at the bias supply, and its margin over the model's VDSsat.

    MR1 sits at the same VDS, because MR2 runs at the density of M2 with its gate on VDD as well.
    """
    vdd = bias_supply(config, corner) if vdd is None else vdd
    cascode = kit.transistor(corner, LENGTH_CASCODE_UM)
    vds = 0.1
    for _ in range(100):
        before = vds
        vds = vdd - cascode.vgs(current, width_cascode, LENGTH_CASCODE_UM, config.vb - vds)
        if abs(vds - before) < 1e-7:
            break
    else:
        raise HandError(f"VDS of M1 did not settle at {corner} (W2 = {width_cascode:g} um)")
    return vds, vds - vdsat(kit, corner, current, width_input)


def sigma(kit, current, width_um, ratio):
    """Spread of the stage current against N times the replica's at tt, the corner of the mismatch rows."""
    gm_over_id = kit.transistor(kit.typical, LENGTH_INPUT_UM).gm(current, width_um, LENGTH_INPUT_UM) / current
    return stage_sigma_at(gm_over_id, width_um / ratio * LENGTH_INPUT_UM, width_um * LENGTH_INPUT_UM,
                          LENGTH_INPUT_UM * 1e-6)


def largest_ratio(config, kit, width_um):
    """The largest replica ratio within the bounds and the budget whose spread holds and that divides the fingers."""
    bound = config.bounds["ratio"]
    top = int(min(bound.max, config.budget.replica_ratio_max))
    count = device.finger_count(width_um)
    for ratio in range(top, int(math.ceil(bound.min)) - 1, -1):
        if count % ratio:
            continue
        if sigma(kit, stage_current(config, ratio), width_um, ratio) * 100 <= config.budget.stage_sigma_pct:
            return ratio
    return None


def fingers(low, high, step=FINGER_UM):
    """Widths in whole fingers from low to high, um."""
    first = math.ceil(low / step - 1e-9)
    return [count * step for count in range(max(first, 1), int(math.floor(high / step + 1e-9)) + 1)]


# Output tap

def tap_admittance(omega, cout, csh):
    """Admittance at the drain of COUT in series with CSH parallel to the 50 ohm load."""
    load = 1 / SOURCE_OHM + 1j * omega * csh
    return 1 / (1 / (1j * omega * cout) + 1 / load)


def solve_tap(omega, resistance, capacitance, cout_bound, csh_bound):
    """COUT and CSH (F) that present a resistance and a capacitance at the drain, or None."""

    def cout_for(csh):
        low, high = cout_bound.min * 1e-12, cout_bound.max * 1e-12
        if (1 / tap_admittance(omega, low, csh).real - resistance) * (1 / tap_admittance(omega, high, csh).real
                                                                      - resistance) > 0:
            return None
        for _ in range(80):
            middle = (low + high) / 2
            if 1 / tap_admittance(omega, middle, csh).real > resistance:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def excess(csh):
        cout = cout_for(csh)
        return None if cout is None else tap_admittance(omega, cout, csh).imag / omega - capacitance

    # bracket a sign change of the excess on a grid of CSH where some COUT gives the resistance
    grid = [csh_bound.min * 1e-12 + (csh_bound.max - csh_bound.min) * 1e-12 * index / 60 for index in range(61)]
    found = [(csh, excess(csh)) for csh in grid]
    found = [(csh, value) for csh, value in found if value is not None]
    bracket = next(((low, high) for (low, low_value), (high, high_value) in zip(found, found[1:])
                    if low_value * high_value <= 0), None)
    if bracket is None:
        return None
    low, high = bracket
    low_sign = excess(low) > 0
    for _ in range(80):
        middle = (low + high) / 2
        value = excess(middle)
        if value is None:
            return None
        if (value > 0) == low_sign:
            low = middle
        else:
            high = middle
    csh = (low + high) / 2
    return cout_for(csh), csh


# Starting point

@dataclass
class Hand:
    """Starting point, bounds and figures of one configuration."""

    config: object
    kit: Kit
    start: dict = field(default_factory=dict)
    spirals: dict = field(default_factory=dict)
    bounds: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


FIGURES = ("gm", "gmb", "gds", "sid", "cgg", "cgd", "cdd", "cgb", "css", "g11")


def small_signal_at(kit, current, width_um, sweep=None):
    """Small-signal figures of a device of the width at the current, from a sweep per um (the input device's)."""
    density = current / width_um
    return {name: at_density(sweep or kit.small_signal, density, name) * width_um for name in FIGURES}


def stage_devices(kit, current, width_input, width_cascode):
    """Small-signal elements of a stage's input device and cascode at tt; gm of the input device by EKV."""
    typical = kit.typical
    first = small_signal_at(kit, current, width_input)
    second = small_signal_at(kit, current, width_cascode, kit.cascode_signal)
    cgs = first["cgg"] - first["cgd"] - first["cgb"]
    thermal = 4 * device.BOLTZMANN * (kit.corners[typical].temp + 273.15)
    return dict(gm=kit.transistor(typical, LENGTH_INPUT_UM).gm(current, width_input, LENGTH_INPUT_UM),
                gmb=first["gmb"], gds=first["gds"], cgs=cgs, cgd=first["cgd"], cgb=first["cgb"],
                csb=first["css"] - cgs, cx=first["cdd"] - first["cgd"] + second["css"],
                gm2b=second["gm"] + second["gmb"], gds2=second["gds"],
                gamma1=first["sid"] / (thermal * first["gm"]), gamma2=second["sid"] / (thermal * second["gm"]),
                temp=kit.corners[typical].temp, first=first, second=second)


# the elements of a Stage that come from its devices
DEVICE_ELEMENTS = ("gm", "gmb", "gds", "cgd", "cgb", "csb", "cx", "gm2b", "gds2", "gamma1", "gamma2", "temp")


def tune(stage, omega, low, high):
    """The stage with Ct between low and high (F) for which the input impedance is real, or None."""
    low_sign = input_impedance_at(stage, omega, low).imag > 0
    if (input_impedance_at(stage, omega, high).imag > 0) == low_sign:
        return None
    for _ in range(50):
        middle = (low + high) / 2
        if (input_impedance_at(stage, omega, middle).imag > 0) == low_sign:
            low = middle
        else:
            high = middle
    return replace(stage, ct=(low + high) / 2)


def with_spirals(stage, devices, lg, ls):
    """The stage with LG and LS, each with half its winding capacitance at the gate and at the source."""
    return replace(stage, lg=lg.inductance, rlg=lg.resistance, ls=ls.inductance, rls=ls.resistance,
                   cgb=devices["cgb"] + WINDING_SHARE * lg.capacitance,
                   csb=devices["csb"] + WINDING_SHARE * ls.capacitance)


def match(config, kit, current, width_input, width_cascode, lg_coils, ls_coils, load):
    """LG from the legal table, LS for the real part and CEX for a real input impedance, for the lowest noise."""
    omega = 2 * math.pi * config.frequency
    devices = stage_devices(kit, current, width_input, width_cascode)
    gm, cgs = devices["gm"], devices["cgs"]
    cin = config.bounds["cin_pf"].max * 1e-12
    rb = start_rb(config) * 1e3
    low, high = cgs + config.bounds["cex_pf"].min * 1e-12, cgs + config.bounds["cex_pf"].max * 1e-12
    elements = {name: devices[name] for name in DEVICE_ELEMENTS}

    best = None
    for lg in lg_coils:
        guess = SOURCE_OHM - lg.resistance
        if guess <= 0:
            continue

        # first guess by the classic match, then LS from the table
        slope = guess / gm
        b = lg.inductance - 1 / (omega ** 2 * cin)
        ct = (-b + math.sqrt(b * b + 4 * slope / omega ** 2)) / (2 * slope)
        ls = ls_coils.best(match_ls_at(gm, ct, lg.resistance, 0.0, SOURCE_OHM))
        stage = with_spirals(Stage(ct=ct, gl=1 / load, rb=rb, ls=0.0, rls=0.0, lg=0.0, rlg=0.0, cin=cin,
                                   **elements), devices, lg, ls)

        # tune Ct for a real input impedance, move LS by the real part's error, and tune again
        for _ in range(3):
            stage = tune(stage, omega, low, high)
            if stage is None:
                break
            zin = input_impedance_at(stage, omega)
            moved = ls_coils.best(stage.ls * (SOURCE_OHM - lg.resistance) / max(zin.real - lg.resistance, 1e-3))
            if moved is ls:
                break
            ls = moved
            stage = with_spirals(stage, devices, lg, ls)
        stage = stage and tune(stage, omega, low, high)
        if stage is None:
            continue

        zin = input_impedance_at(stage, omega)
        factor, shares = noise_factor_at(stage, omega, SOURCE_OHM)
        reflection = abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM))
        score = (reflection > 10 ** (-15 / 20), factor)
        if best is None or score < best[0]:
            best = (score, dict(lg=lg, ls=ls, stage=stage, cex=stage.ct - cgs, cgs=cgs, gm=gm, zin=zin, cin=cin,
                                rb=rb, factor=factor, shares=shares, reflection=reflection, devices=devices))
    return None if best is None else best[1]


def start_rb(config):
    """RB at 50 kohm keeps its noise off the gate (design review R3-7), within the bounds."""
    bound = config.bounds["rb_kohm"]
    return min(max(50.0, bound.min), bound.max)


def second_gate(devices):
    """Capacitance at the gate of M3, whose cascode node follows its gate by gm3 / (gm4 + gmb4)."""
    return devices["cgs"] + devices["cgb"] + devices["cgd"] * (1 + devices["gm"] / devices["gm2b"])


def stage_load(config, devices, coupling, ld_coils):
    """LD1 tuning the cascode's drain with CC in series with the gate of M3, and its winding's share."""
    omega = 2 * math.pi * config.frequency
    gate = second_gate(devices)
    capacitance = devices["second"]["cdd"] + coupling * gate / (coupling + gate)
    coil = ld_coils.best(1 / (omega ** 2 * capacitance))
    for _ in range(3):
        coil = ld_coils.best(1 / (omega ** 2 * (capacitance + WINDING_SHARE * coil.capacitance)))
    return coil, capacitance + WINDING_SHARE * coil.capacitance


def output_tap(config, devices, ld2_coils, load_most):
    """LD2 with the highest Q whose tank COUT and CSH tune while presenting at most load_most at the drain."""
    omega = 2 * math.pi * config.frequency
    for coil in sorted(ld2_coils, key=lambda item: -item.quality):
        load = min(coil.parallel_resistance, load_most)
        capacitance = 1 / (omega ** 2 * coil.inductance) - devices["second"]["cdd"] - WINDING_SHARE * coil.capacitance
        if capacitance <= 0:
            continue
        solved = solve_tap(omega, load, capacitance, config.bounds["cout_pf"], config.bounds["csh_pf"])
        if solved is not None:
            return coil, load, solved
    raise HandError(f"{config.path}: no legal LD2 within the bounds is tuned by a COUT and CSH within theirs")


def second_stage(devices, rb, load):
    """Stage 2 as the nodal circuit driven at its gate: no degeneration, and the tank and tap as its load."""
    elements = {name: devices[name] for name in DEVICE_ELEMENTS}
    return Stage(ct=devices["cgs"], gl=1 / load, rb=rb, ls=1e-15, rls=0.0, lg=0.0, rlg=0.0, cin=1.0, **elements)


# A sine clipped on one side loses 1 dB of its fundamental at 1.5 times the clipping depth.
CLIP_1DB = 1.5


def swing(config, kit, corner, current, width_input, width_cascode):
    """Amplitude of a stage's drain at 1 dB compression. The drain sits at VDD and clips downward where both devices
    leave saturation, VDD less both VDSsat of the model below it; upward the tank lets it swing freely."""
    depth = (supply(config, corner) - vdsat(kit, corner, current, width_input)
             - vdsat(kit, corner, current, width_cascode, cascode=True))
    return CLIP_1DB * depth


def compression_point(swing_v, gain):
    """Available input power in dBm at which a node of the gain (over the source voltage) reaches its swing."""
    return 10 * math.log10((swing_v / gain) ** 2 / (8 * SOURCE_OHM) * 1e3)


def design(config, kit, table=None, progress=print):
    """Starting point and bounds of a configuration from the fitted kit figures."""
    table = table if table is not None else load_table(TABLE)
    hand = Hand(config, kit)
    omega = 2 * math.pi * config.frequency
    bounds = config.bounds
    lg_coils = coils(config, bounds["lg_nh"], table).thinned()
    ls_coils = coils(config, bounds["ls_nh"], table)
    ld1_coils = coils(config, bounds["ld1_nh"], table)
    ld2_coils = coils(config, bounds["ld2_nh"], table)
    coupling = min(max(2.0, bounds["cc_pf"].min), bounds["cc_pf"].max) * 1e-12
    margin = config.budget.vds_margin_mv / 1000

    def headroom_met(current, width, cascode):
        return all(headroom(config, kit, corner, current, width, cascode)[1] >= margin for corner in kit.corners)

    def room_met(current, width):
        return min(ibias_room(config, kit, corner, current, width) for corner in kit.corners) * 1000 \
            >= config.budget.ibias_room_mv

    # search the input width for the lowest noise factor, preferring the headroom, the IBIAS range and the match
    progress("hand: input width, replica ratio and cascode width")
    candidates = []
    cascodes = fingers(bounds["w2_um"].min, bounds["w2_um"].max)
    for width in fingers(bounds["w1_um"].min, bounds["w1_um"].max):
        ratio = largest_ratio(config, kit, width)
        if ratio is None:
            continue
        current = stage_current(config, ratio)
        if not room_met(current, width):
            continue
        fitting = [cascode for cascode in cascodes if headroom_met(current, width, cascode)]
        cascode = fitting[0] if fitting else cascodes[-1]
        try:
            devices = stage_devices(kit, current, width, cascode)
            load = stage_load(config, devices, coupling, ld1_coils)
            found = match(config, kit, current, width, cascode, lg_coils, ls_coils, load[0].parallel_resistance)
        except HandError:
            continue
        if found is not None:
            outside = not config.ibias.min <= 2 * current / ratio * 1e6 <= config.ibias.max
            candidates.append(((not fitting, outside, found["reflection"] > 10 ** (-10 / 20), found["factor"]),
                               width, ratio, current, cascode, bool(fitting), found, load))
    if not candidates:
        raise HandError(f"{config.path}: no input width within the bounds meets the IBIAS room, the replica spread "
                        "and the match")
    _, width, ratio, current, cascode, fits, found, (ld1, node1) = min(candidates, key=lambda item: item[0])
    devices = found["devices"]
    if not fits:
        hand.misses.append(f"no cascode width up to {bounds['w2_um'].max:g} um keeps VDS - VDSsat of M1 at "
                           f"{config.budget.vds_margin_mv:g} mV or more at every corner")

    # bias figures at every corner
    for corner in kit.corners:
        vds, headroom_margin = headroom(config, kit, corner, current, width, cascode)
        hand.corners[corner] = {
            "bias_vdd_v": bias_supply(config, corner),
            "vth_v": kit.bodies[corner, LENGTH_INPUT_UM].vth(config.vb),
            "vgs1_v": kit.transistor(corner, LENGTH_INPUT_UM).vgs(current, width, LENGTH_INPUT_UM, config.vb),
            "vds1_mv": vds * 1000, "vdsat1_mv": vdsat(kit, corner, current, width) * 1000,
            "vds_margin_mv": headroom_margin * 1000,
            "ibias_room_mv": ibias_room(config, kit, corner, current, width) * 1000,
            "gm1_ms": kit.transistor(corner, LENGTH_INPUT_UM).gm(current, width, LENGTH_INPUT_UM) * 1000,
            "swing_v": swing(config, kit, corner, current, width, cascode),
        }
    worst_swing = min(values["swing_v"] for values in hand.corners.values())

    # stage 1 into LD1 and the gate of M3
    rb = found["rb"]
    gate3 = second_gate(devices)
    first = replace(found["stage"], gl=1 / parallel(ld1.parallel_resistance, rb) + devices["first"]["g11"])
    gain1 = voltage_gain_at(first, omega)
    share = coupling / (coupling + gate3)

    # output tap: the largest load at the drain of M4 with which S21 of the row plus 2 dB keeps IP1dB
    ip1db = config.target("ip1db").min
    power_in = 10 ** (ip1db / 10) * 1e-3
    load_most = swing_gain_at(worst_swing, 1.0, power_in) / 10 ** ((config.target("s21").min + 2) / 10)
    ld2, load, (cout, csh) = output_tap(config, devices, ld2_coils, load_most)
    stage2 = second_stage(devices, 1e12, parallel(ld2.parallel_resistance, load))
    gain2 = voltage_gain_at(stage2, omega, 1e-9)
    s21 = 2 * math.sqrt(SOURCE_OHM / load) * gain1 * share * gain2
    compression = {"drain1": compression_point(worst_swing, gain1),
                   "drain2": compression_point(worst_swing, gain1 * share * gain2)}
    ip1db_start = min(compression.values())
    s21_max = 10 * math.log10(swing_gain_at(worst_swing, load, power_in))
    gain1_max = 20 * math.log10(worst_swing / math.sqrt(8 * SOURCE_OHM * power_in))

    hand.start = {
        "w1_um": width, "l1_um": LENGTH_INPUT_UM, "w2_um": cascode, "l2_um": LENGTH_CASCODE_UM,
        "w3_um": width, "l3_um": LENGTH_INPUT_UM, "w4_um": cascode, "l4_um": LENGTH_CASCODE_UM, "ratio": ratio,
        "lg_nh": found["lg"].inductance * 1e9, "ls_nh": found["ls"].inductance * 1e9,
        "ld1_nh": ld1.inductance * 1e9, "ld2_nh": ld2.inductance * 1e9,
        "cin_pf": found["cin"] * 1e12, "cex_pf": found["cex"] * 1e12, "cc_pf": coupling * 1e12,
        "cout_pf": cout * 1e12, "csh_pf": csh * 1e12, "cd_pf": (bounds["cd_pf"].min + bounds["cd_pf"].max) / 2,
        "rb_kohm": rb / 1e3, "rw_kohm": min(max(20.0, bounds["rw_kohm"].min), bounds["rw_kohm"].max),
    }
    hand.spirals = {"lg": found["lg"], "ls": found["ls"], "ld1": ld1, "ld2": ld2}

    # loads that the hand equations leave out start light, and bias_ref starts as its signed-off drawing
    def clamped(name, value):
        return min(max(value, bounds[name].min), bounds[name].max)

    hand.start.update({"rq1_kohm": bounds["rq1_kohm"].max, "rq2_kohm": bounds["rq2_kohm"].max,
                       "rlo_kohm": clamped("rlo_kohm", OUTPUT_SHUNT_KOHM), "rsh_kohm": clamped("rsh_kohm", TAP_LOSS_KOHM),
                       "rref_kohm": clamped("rref_kohm", REFERENCE_KOHM), "mirror": clamped("mirror", REFERENCE_MIRROR)})

    # reference current into IBIAS, shared by both replicas
    ibias = 2 * current / ratio * 1e6

    # misses of the bounds at the starting point
    if not config.ibias.min <= ibias <= config.ibias.max:
        hand.misses.append(f"IBIAS of {ibias:.1f} uA lies outside the configuration's {config.ibias.min:g} to "
                           f"{config.ibias.max:g} uA")
    if ip1db_start < ip1db:
        node = min(compression, key=compression.get)
        hand.misses.append(f"the drain of stage {node[-1]} reaches its {worst_swing:.2f} V swing at "
                           f"{ip1db_start:.1f} dBm, so IP1dB lies below {ip1db:g} dBm")
    if s21_max < config.target("s21").min:
        hand.misses.append(f"the output swing allows at most {s21_max:.1f} dB of S21 with IP1dB at {ip1db:g} dBm")

    # bounds that the hand equations set
    hand.bounds = {name: (bound.min, bound.max) for name, bound in bounds.items()}
    least_width = next((candidate for candidate in fingers(bounds["w1_um"].min, bounds["w1_um"].max)
                        if room_met(current, candidate)), None)
    least_cascode = next((candidate for candidate in cascodes if headroom_met(current, width, candidate)), None)
    replica_least = next((width / candidate for candidate in range(int(bounds["ratio"].max), 0, -1)
                          if sigma(kit, current, width, candidate) * 100 <= config.budget.stage_sigma_pct), None)
    if least_width is not None:
        for name in ("w1_um", "w3_um"):
            hand.bounds[name] = (max(bounds[name].min, least_width), bounds[name].max)
    if least_cascode is not None:
        for name in ("w2_um", "w4_um"):
            hand.bounds[name] = (max(bounds[name].min, least_cascode), bounds[name].max)
    hand.bounds["lg_nh"] = (bounds["lg_nh"].min,
                            min(bounds["lg_nh"].max, max(coil.inductance for coil in lg_coils) * 1e9))

    # the match, the tanks and the output tap stay within a span of their hand values, because a draw over the
    # configuration's whole range almost never matches the input or tunes the tanks
    for name in SPANNED:
        low, high = hand.bounds[name]
        start = hand.start[name]
        hand.bounds[name] = (max(low, start * SPAN[0]), min(high, start * SPAN[1]))

    stage = found["stage"]
    zin = found["zin"]
    hand.figures = {
        "stage_current_ua": current * 1e6, "supply_ma": config.budget.supply_ma,
        "power_budget_mw": config.budget.supply_ma * config.vdd,
        "sigma_pct": sigma(kit, current, width, ratio) * 100,
        "replica_width_min_um": replica_least if replica_least is not None else float("nan"),
        "input_width_min_um": least_width if least_width is not None else float("nan"),
        "cascode_width_min_um": least_cascode if least_cascode is not None else float("nan"),
        "gm1_ms": found["gm"] * 1e3, "cgs1_ff": found["cgs"] * 1e15, "cgd1_ff": stage.cgd * 1e15,
        "cgb1_ff": devices["cgb"] * 1e15, "cascode_node_ff": stage.cx * 1e15,
        "gamma1": stage.gamma1, "gamma2": stage.gamma2,
        "ft_match_ghz": found["gm"] / stage.ct / (2 * math.pi) / 1e9,
        "rin_ohm": zin.real, "xin_ohm": zin.imag, "s11_db": 20 * math.log10(found["reflection"]),
        "lg_q": found["lg"].quality, "ls_q": found["ls"].quality,
        "nf_db": 10 * math.log10(found["factor"]),
        **{f"nf_share_{name}": value for name, value in found["shares"].items()},
        "rp1_ohm": ld1.parallel_resistance, "rp2_ohm": ld2.parallel_resistance,
        "stage_gain1": stage_gain_at(found["gm"], ld1.parallel_resistance),
        "node1_ff": node1 * 1e15, "gate3_ff": gate3 * 1e15, "load2_ohm": load, "swing_v": worst_swing,
        "drain1_gain_db": 20 * math.log10(gain1), "drain1_gain_max_db": gain1_max,
        "s21_db": 20 * math.log10(s21), "s21_max_db": s21_max, "ip1db_dbm": ip1db_start, "ibias_ua": ibias,
    }
    return hand


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


stage_gain_at = numeric(stage_gain, GM, RP)
