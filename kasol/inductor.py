"""Octagonal spiral model"""

import csv
import math
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import klayout.db as db

from .layout.kit import LAYERS
from .spice import SpiceError, number

TOPMETAL2 = LAYERS["TopMetal2"]
TABLE = Path(__file__).resolve().parents[1] / "models/inductor2_legal.csv"

NOMINAL_TEMP = 27.0
DESIGN_FREQUENCY = 2.4e9
FIT_FREQUENCY = 4.8e9
MU0 = 4e-7 * math.pi

# Modified Wheeler formula for an octagonal spiral (Mohan et al., "Simple Accurate Expressions for Planar
# Spiral Inductances", IEEE Journal of Solid-State Circuits, October 1999, coefficient table of the modified
# Wheeler expression)
K1, K2 = 2.25, 3.55

# SG13G2 Process Specification: sheet resistances at target and their temperature coefficients (section 2.13),
# TopVia2 resistance at target (section 2.14) and TopMetal2 thickness (section 2.16)
RSTM2, RSTM1 = 11e-3, 18e-3
TC_TM2, TC_TM1 = 3800e-6, 3700e-6
RTV2 = 1.1
THICKNESS_TM2 = 3.0e-6

# The specification gives no temperature coefficient for TopVia2. The vias take the TopMetal1 figure rather
# than none, to avoid understating the loss at a hot corner.
TC_TV2 = TC_TM1

# TopMetal2 to substrate over the PWell:block, from the kit's Magic technology (extract section), in F/um2
AREA_CAP = 3.233e-18

# Fringe along the winding's outer and inner outline, in F/um. Magic drops most of the fringe where turns face
# each other, so a lone strip's 31.175 aF/um on both edges of every turn gave four times its figure. This value
# is fitted to Magic's extraction of three drawn spirals (w = 5, 6 and 8 um), which it matches within 3 %.
OUTLINE_CAP = 5.0e-18

# Geometry of the SG13_dev inductor2 PCell, in um: the lead from the pins to the outer turn, and the TopVia2
# array of a width w square (count per side floor((w + 0.06) / 1.96))
LEAD = 30.0
VIA_MARGIN, VIA_PITCH = 0.06, 1.96

TAN_EIGHTH = math.tan(math.pi / 8)

TABLE_COLUMNS = ["w_um", "s_um", "nr_r", "d_asked_um", "d_um", "dout_um", "tm2_area_um2", "length_um",
                 "l_nh", "r_dc_ohm", "q_2g4", "c_ff"]


class SpiralError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SpiralError(f"{name}={value!r} is not a number")
    if value <= 0:
        raise SpiralError(f"{name}={value!r} is not positive")
    return float(value)


def _turns(value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value != int(value):
        raise SpiralError(f"nr_r={value!r} is not a whole number of turns")
    if value < 1:
        raise SpiralError(f"nr_r={value!r} is not a positive number of turns")
    return int(value)


@dataclass(frozen=True)
class Spiral:
    """An inductor2 as the kit's LVS deck reports it, in um: width, space, inner diameter as drawn, turns."""

    w: float
    s: float
    d: float
    nr_r: int

    def __post_init__(self):
        for name in ("w", "s", "d"):
            object.__setattr__(self, name, _number(getattr(self, name), name))
        object.__setattr__(self, "nr_r", _turns(self.nr_r))

    @property
    def dout(self):
        return self.d + 2 * self.nr_r * self.w + 2 * (self.nr_r - 1) * self.s

    @property
    def din(self):
        return self.d


def _micron(text, where):
    try:
        return round(number(str(text), where) * 1e6, 6)
    except SpiceError as error:
        raise SpiralError(str(error)) from None


def measure(layout, cell):
    """The drawn parameters of one inductor2 PCell variant in a layout.

    w, s and nr_r come from the PCell's parameters; d comes from the TopMetal2 extent, because the PCell
    clamps the inner diameter that it is asked for.
    """
    if not cell.is_pcell_variant():
        raise SpiralError(f"cell {cell.name} is not a PCell variant (load the SG13_dev library before reading the GDS)")
    params = cell.pcell_parameters_by_name()
    missing = [key for key in ("w", "s", "nr_r") if key not in params]
    if missing:
        raise SpiralError(f"cell {cell.name} has no parameter {', '.join(missing)}")
    w, s = _micron(params["w"], f"{cell.name} w"), _micron(params["s"], f"{cell.name} s")
    try:
        turns = _turns(params["nr_r"])
    except SpiralError as error:
        raise SpiralError(f"cell {cell.name}: {error}") from None
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()
    if metal.is_empty():
        raise SpiralError(f"cell {cell.name} draws no TopMetal2")
    dout = metal.bbox().width() * layout.dbu
    d = round(dout - 2 * turns * w - 2 * (turns - 1) * s, 3)
    if d <= 0:
        raise SpiralError(f"cell {cell.name} has a TopMetal2 extent of {dout:.3f} um, too small for {turns} turns")
    return Spiral(w, s, d, turns)


# geometry

def winding_length(spiral):
    """Centre-line length of the turns in um, each turn an octagon of across-flats diameter d + w + 2 k (w + s)."""
    n = spiral.nr_r
    return 8 * TAN_EIGHTH * n * (spiral.d + spiral.w + (n - 1) * (spiral.w + spiral.s))


def lead_length(spiral):
    """One lead in um, from the pin to the via array under the inner turn (TopMetal2 to the outer turn for one turn)."""
    if spiral.nr_r == 1:
        return LEAD + spiral.w / 2
    return LEAD + (spiral.nr_r - 1) * (spiral.w + spiral.s) + spiral.w / 2


def underpass_length(spiral):
    """One TopMetal1 crossing in um, between the centres of its two via arrays, the 45-degree jog counted straight."""
    return (1 + math.sqrt(2)) * spiral.w + (1 + 2 * (math.sqrt(2) - 1)) * spiral.s


def vias_per_array(spiral):
    return math.floor((spiral.w + VIA_MARGIN) / VIA_PITCH) ** 2


def via_arrays(spiral):
    """Two under the leads and two for each of the nr_r - 1 crossings; a single turn has none."""
    return 0 if spiral.nr_r == 1 else 2 * spiral.nr_r


# resistance

def _warm(coefficient, temp):
    return 1 + coefficient * (temp - NOMINAL_TEMP)


def resistance_parts(spiral, temp=NOMINAL_TEMP):
    """DC resistance in ohm of the TopMetal2 winding, the TopMetal1 leads and underpasses, and the TopVia2 arrays."""
    topmetal2 = RSTM2 * winding_length(spiral) / spiral.w
    topmetal1 = topvia2 = 0.0
    if spiral.nr_r == 1:
        topmetal2 += RSTM2 * 2 * lead_length(spiral) / spiral.w
    else:
        topmetal1 = RSTM1 * (2 * lead_length(spiral) + (spiral.nr_r - 1) * underpass_length(spiral)) / spiral.w
        per_array = vias_per_array(spiral)
        if per_array < 1:
            raise SpiralError(f"w={spiral.w:g} um holds no TopVia2")
        topvia2 = RTV2 * via_arrays(spiral) / per_array
    return {"topmetal2": topmetal2 * _warm(TC_TM2, temp), "topmetal1": topmetal1 * _warm(TC_TM1, temp),
            "topvia2": topvia2 * _warm(TC_TV2, temp)}


def resistance(spiral, temp=NOMINAL_TEMP):
    return sum(resistance_parts(spiral, temp).values())


def skin_factor(frequency):
    """Series resistance over DC resistance of TopMetal2 at a frequency, one-dimensional estimate."""
    if frequency <= 0:
        raise SpiralError(f"frequency {frequency} Hz is not positive")
    resistivity = RSTM2 * THICKNESS_TM2
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    ratio = THICKNESS_TM2 / depth
    return ratio / (1 - math.exp(-ratio))


def _ladder_shape():
    """The ratio x = omega L2 / R2 at the design frequency that fits the skin factor at both frequencies."""
    scale = FIT_FREQUENCY / DESIGN_FREQUENCY
    growth = (skin_factor(FIT_FREQUENCY) - 1) / (skin_factor(DESIGN_FREQUENCY) - 1)
    return math.sqrt((scale ** 2 - growth) / (scale ** 2 * (growth - 1)))


LADDER_X = _ladder_shape()


@dataclass(frozen=True)
class Ladder:
    """Rdc in series with R2 parallel to L2, and the main inductor L1; ohm and H at 27 C."""

    rdc: float
    r2: float
    l2: float
    l1: float


def inductance(spiral):
    """Modified Wheeler inductance in H."""
    n, dout, din = spiral.nr_r, spiral.dout * 1e-6, spiral.din * 1e-6
    average = (dout + din) / 2
    fill = (dout - din) / (dout + din)
    return K1 * MU0 * n ** 2 * average / (1 + K2 * fill)


def ladder(spiral):
    rdc = resistance(spiral)
    omega = 2 * math.pi * DESIGN_FREQUENCY
    excess = (skin_factor(DESIGN_FREQUENCY) - 1) * rdc
    r2 = excess * (1 + LADDER_X ** 2) / LADDER_X ** 2
    l2 = LADDER_X * r2 / omega
    l1 = inductance(spiral) - excess / (LADDER_X * omega)
    if l1 <= 0:
        raise SpiralError(f"{spiral}: the skin-effect ladder leaves no main inductance")
    return Ladder(rdc, r2, l2, l1)


def temperature_coefficient(spiral):
    """The tc1 of every resistor of the model: the parts' coefficients weighted by their resistance at 27 C."""
    parts = resistance_parts(spiral)
    weights = {"topmetal2": TC_TM2, "topmetal1": TC_TM1, "topvia2": TC_TV2}
    return sum(parts[name] * weights[name] for name in parts) / sum(parts.values())


def impedance(spiral, frequency, temp=NOMINAL_TEMP):
    """Z in ohm between LA and LB, without any capacitance."""
    values = ladder(spiral)
    omega = 2 * math.pi * frequency
    r2 = values.r2 * _warm(temperature_coefficient(spiral), temp)
    branch = 1j * omega * values.l2
    return resistance(spiral, temp) + r2 * branch / (r2 + branch) + 1j * omega * values.l1


def series_inductance(spiral, frequency=DESIGN_FREQUENCY, temp=NOMINAL_TEMP):
    return impedance(spiral, frequency, temp).imag / (2 * math.pi * frequency)


def quality(spiral, frequency=DESIGN_FREQUENCY, temp=NOMINAL_TEMP):
    z = impedance(spiral, frequency, temp)
    return z.imag / z.real


# capacitance

def winding_capacitance(spiral):
    """TopMetal2 winding to substrate in F, from the strip's area and the spiral's outline; leads and underpasses left out."""
    outline = 8 * TAN_EIGHTH * (spiral.dout + spiral.din)
    return spiral.w * winding_length(spiral) * AREA_CAP + outline * OUTLINE_CAP


def self_resonance(spiral, share=0.5):
    """Resonance in Hz of the Wheeler inductance with a share of the winding capacitance across it."""
    return 1 / (2 * math.pi * math.sqrt(inductance(spiral) * share * winding_capacitance(spiral)))


# legal table

@dataclass(frozen=True)
class Row:
    spiral: Spiral
    d_asked: float
    tm2_area: float
    length: float
    l_nh: float
    r_dc: float
    q: float
    c_ff: float


def _key(spiral):
    return (round(spiral.w, 3), round(spiral.s, 3), round(spiral.d, 3), spiral.nr_r)


class SpiralTable:
    """The legal inductor2 rows of one table file, looked up by their drawn w, s, d and nr_r."""

    def __init__(self, path, rows):
        self.path = Path(path)
        self.rows = {_key(row.spiral): row for row in rows}

    def __len__(self):
        return len(self.rows)

    def __iter__(self):
        return iter(self.rows.values())

    def row(self, spiral):
        if not isinstance(spiral, Spiral):
            raise SpiralError(f"{self.path}: {spiral!r} is not a Spiral")
        found = self.rows.get(_key(spiral))
        if found is None:
            raise SpiralError(f"{self.path}: no legal inductor2 with w={spiral.w:g} s={spiral.s:g} d={spiral.d:g} "
                              f"nr_r={spiral.nr_r}")
        return found


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise SpiralError(f"{path}: the first line does not say the table is generated")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != TABLE_COLUMNS:
        raise SpiralError(f"{path}: columns are {header}, expected {TABLE_COLUMNS}")

    rows, seen = [], set()
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(TABLE_COLUMNS):
            raise SpiralError(f"{path}: line {number} has {len(fields)} fields, expected {len(TABLE_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError("a value is not finite")
            w, s, turns, d_asked, d, dout, area, length, l_nh, r_dc, q, c_ff = values
            spiral = Spiral(w, s, d, turns)
        except (ValueError, SpiralError) as error:
            raise SpiralError(f"{path}: line {number} is garbled ({error})") from None
        if abs(spiral.dout - dout) > 0.002:
            raise SpiralError(f"{path}: line {number} has dout={dout:g}, but w, s, d and nr_r give {spiral.dout:.3f}")
        if _key(spiral) in seen:
            raise SpiralError(f"{path}: line {number} repeats w={w:g} s={s:g} d={d:g} nr_r={spiral.nr_r}")
        seen.add(_key(spiral))
        rows.append(Row(spiral, d_asked, area, length, l_nh, r_dc, q, c_ff))
    if not rows:
        raise SpiralError(f"{path}: no rows")
    return SpiralTable(path, rows)


def lookup(table, spiral):
    """The legal row of a spiral from a loaded table or a table file; an unknown spiral is an error naming the file."""
    if not isinstance(table, SpiralTable):
        table = load_table(table)
    return table.row(spiral)
