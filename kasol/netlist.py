"""LNA netlists from a sizing"""

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import jinja2.meta

from . import device, inductor
from .config import DESIGN_VARIABLES, ROOT, Reader, load, shown, shown_root

TEMPLATES = ROOT / "templates"
TEMPLATE = "lna.spice.j2"

# sizes of the sizing file besides the design variables
SIZES = DESIGN_VARIABLES + ("ibias_ua",)
SPIRALS = ("lg", "ls", "ld1", "ld2")
SPIRAL_KEYS = ("w_um", "s_um", "d_um", "nr_r")
SPIRAL_OPTIONS = ("l_nh", "q")

# the sizing file's table of sizes
SIZE_TABLES = {"sizing.toml": "sizing", "hand.toml": "start"}

# drawing grid of device sizes, um
GRID_UM = 0.01

# cap_cmim by the kit's model (capacitors_mod.lib) and PCell limit (sg13g2_tech.json); the PCell's smallest side of
# 1.14 um draws 1.2996 um2, under the 1.30 um2 of the kit's MIM.f rule, so the least side is 1.15 um
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04
CMIM_SIDE_MIN_UM = 1.15
CMIM_MAX_PF = 8.0

# rppd at one width by the kit's model (resistors_mod.lib, cornerRES.lib at res_typ); the r3_cmc model adds its
# width offset xw on top of the subcircuit's, so the body is 0.012 um wider than drawn
RPPD_WIDTH_UM = 0.5
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_OFFSET_UM = 0.012
RPPD_END_OHM_UM = 35.0

# inductance of a spiral against the sizing's value
INDUCTANCE_TOLERANCE = 0.005

# capacitors that the sizing may leave out
OPTIONAL_CAPACITORS = ("cex", "csh")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    path: Path
    sizes: dict
    spirals: dict


class SizingReader(Reader):
    """The checks of a configuration file, applied to a sizing file and failing with NetlistError."""

    def fail(self, message):
        raise NetlistError(f"{shown(self.path)}: {message}")


def read_sizing(path):
    """The sizes and spirals of a sizing.toml or hand.toml; a missing, unknown or garbled key is an error naming it."""
    path = Path(path)
    reader = SizingReader(path)
    data = reader.read()
    table = SIZE_TABLES.get(path.name)
    if table is None:
        reader.fail(f"a sizing file is named {' or '.join(SIZE_TABLES)}")

    # read the sizes
    if table not in data:
        reader.fail(f"no [{table}] table")
    found = reader.table(data[table], table, SIZES)
    sizes = {key: reader.number(found, key, f"{table}.{key}") for key in SIZES}
    reader.whole(found, "ratio", f"{table}.ratio")

    # read the drawn spirals
    if "spiral" not in data:
        reader.fail("no [spiral.NAME] tables")
    drawn = reader.table(data["spiral"], "spiral", SPIRALS)
    spirals = {}
    for name in SPIRALS:
        row = reader.table(drawn[name], f"spiral.{name}", SPIRAL_KEYS, SPIRAL_OPTIONS)
        values = [reader.number(row, key, f"spiral.{name}.{key}") for key in SPIRAL_KEYS]
        try:
            spirals[name] = inductor.Spiral(*values)
        except inductor.SpiralError as error:
            reader.fail(f"spiral.{name}: {error}")
    return Sizing(path, sizes, spirals)


def sizing_path(config):
    """The sizing of a configuration: designs/NAME/sizing.toml once the optimiser has written it, else hand.toml."""
    optimised = config.folder / "sizing.toml"
    return optimised if optimised.is_file() else config.folder / "hand.toml"


# drawn sizes

def on_grid(value):
    return round(value / GRID_UM) * GRID_UM


def transistor(width_um, fingers):
    """Width on the grid and finger count of a device split into that many equal fingers."""
    finger = on_grid(width_um / fingers)
    if finger < device.FINGER_UM / 10:
        raise NetlistError(f"a finger of {finger:g} um is too narrow")
    return finger * fingers, fingers


def cmim_side(capacitance_pf):
    """Side of a square cap_cmim of that capacitance, on the grid."""
    femto = capacitance_pf * 1e3
    side = (-4 * CMIM_EDGE_FF + math.sqrt((4 * CMIM_EDGE_FF) ** 2 + 4 * CMIM_AREA_FF * femto)) / (2 * CMIM_AREA_FF)
    return on_grid(side)


def cmim_capacitance(side_um):
    """Capacitance of a square cap_cmim, pF."""
    return (CMIM_AREA_FF * side_um ** 2 + 4 * CMIM_EDGE_FF * side_um) * 1e-3


def rppd_length(resistance_kohm):
    """Length of an rppd of the fixed width with that resistance at res_typ, on the grid."""
    body = resistance_kohm * 1e3 - 2 * RPPD_END_OHM_UM / RPPD_WIDTH_UM
    if body <= 0:
        raise NetlistError(f"{resistance_kohm:g} kohm is below the ends of an rppd {RPPD_WIDTH_UM:g} um wide")
    return on_grid(body * (RPPD_WIDTH_UM + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM)


def rppd_resistance(length_um):
    """Resistance of an rppd of the fixed width at res_typ, kohm."""
    return (RPPD_SHEET_OHM * length_um / (RPPD_WIDTH_UM + RPPD_WIDTH_OFFSET_UM)
            + 2 * RPPD_END_OHM_UM / RPPD_WIDTH_UM) / 1e3


def check_spirals(sizing, table):
    """Every spiral is a legal drawing whose model inductance is the sizing's value."""
    where = shown(sizing.path) if sizing.path else "candidate"
    for name, spiral in sizing.spirals.items():
        try:
            inductor.lookup(table, spiral)
        except inductor.SpiralError as error:
            raise NetlistError(f"{where}: spiral.{name}: {error}") from None
        model = inductor.series_inductance(spiral) * 1e9
        wanted = sizing.sizes[f"{name}_nh"]
        if abs(model / wanted - 1) > INDUCTANCE_TOLERANCE:
            raise NetlistError(f"{where}: spiral.{name} has {model:.4g} nH by the model, but {name}_nh is {wanted:.4g}")


def drawn(sizes, spirals):
    """Numbers of the template: device sizes in um and counts, and the optional parts."""
    parts, ratio = {}, round(sizes["ratio"])

    # input devices in whole multiples of the replica, cascodes with replicas of the same finger
    for stage, (signal, cascode) in {1: ("m1", "m2"), 2: ("m3", "m4")}.items():
        width, length = sizes[f"w{2 * stage - 1}_um"], sizes[f"l{2 * stage - 1}_um"]
        parts[f"{signal}_w"], parts[f"{signal}_ng"] = transistor(width, ratio * max(1, round(width / device.FINGER_UM / ratio)))
        parts[f"{signal}_l"] = on_grid(length)
        parts[f"mr{2 * stage - 1}_ng"] = parts[f"{signal}_ng"] // ratio
        parts[f"mr{2 * stage - 1}_w"] = parts[f"{signal}_w"] / ratio
        width, length = sizes[f"w{2 * stage}_um"], sizes[f"l{2 * stage}_um"]
        parts[f"{cascode}_w"], parts[f"{cascode}_ng"] = transistor(width, device.finger_count(width))
        parts[f"{cascode}_l"] = on_grid(length)
        parts[f"mr{2 * stage}_ng"] = max(1, round(parts[f"{cascode}_ng"] / ratio))
        parts[f"mr{2 * stage}_w"] = parts[f"{cascode}_w"] / parts[f"{cascode}_ng"] * parts[f"mr{2 * stage}_ng"]

    # spirals as drawn
    for name, spiral in spirals.items():
        parts.update({f"{name}_w": spiral.w, f"{name}_s": spiral.s, f"{name}_d": spiral.d, f"{name}_nr": spiral.nr_r})

    # capacitors, the optional ones left out below the smallest MIM
    least = cmim_capacitance(CMIM_SIDE_MIN_UM)
    flags = {}
    for name in ("cin", "cex", "cc", "cout", "csh"):
        value = sizes[f"{name}_pf"]
        if name in OPTIONAL_CAPACITORS:
            flags[name] = value >= least
            value = max(value, least)
        elif value < least:
            raise NetlistError(f"{name}_pf is {value:g}, below the smallest cap_cmim of {least * 1e3:.2f} fF")
        if value > CMIM_MAX_PF:
            raise NetlistError(f"{name}_pf is {value:g}, above the largest cap_cmim of {CMIM_MAX_PF:g} pF")
        parts[f"{name}_side"] = cmim_side(value)
    flags["cd_count"] = math.ceil(sizes["cd_pf"] / CMIM_MAX_PF)
    parts["cd_side"] = cmim_side(sizes["cd_pf"] / flags["cd_count"])

    # bias resistors
    for name in ("rb", "rw"):
        parts[f"{name}_w"] = RPPD_WIDTH_UM
        parts[f"{name}_l"] = rppd_length(sizes[f"{name}_kohm"])
    return parts, flags


def count(name):
    return name.endswith(("_ng", "_nr"))


def spelled(name, value):
    """A template number as SPICE reads it: a count, or um with the u suffix."""
    return f"{round(value)}" if count(name) else f"{value:.8g}u"


def reference(sizes):
    """The IBIAS reference current as SPICE reads it."""
    return f"{sizes['ibias_ua']:.8g}u"


@functools.cache
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_template(name, values):
    """A template with exactly the values that it names; a missing or unused value is an error naming it."""
    environment_ = environment()
    source = environment_.loader.get_source(environment_, name)[0]
    wanted = jinja2.meta.find_undeclared_variables(environment_.parse(source))
    missing, unused = sorted(wanted - set(values)), sorted(set(values) - wanted)
    if missing:
        raise NetlistError(f"templates/{name}: no value for {', '.join(missing)}")
    if unused:
        raise NetlistError(f"templates/{name}: {', '.join(unused)} is not in the template")
    try:
        return environment_.get_template(name).render(**values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"templates/{name}: {error.message}") from None


def render(title, parts, flags, names=False):
    """The LNA subcircuit with numbers, or with each size as the parameter of its own name."""
    values = {name: f"{{{name}}}" if names else spelled(name, value) for name, value in parts.items()}
    return render_template(TEMPLATE, {"title": title, **values, **flags})


def bias_text(config, sizing, command):
    ibias = sizing.sizes["ibias_ua"]
    if not config.ibias.min <= ibias <= config.ibias.max:
        raise NetlistError(f"{shown(sizing.path)}: ibias_ua is {ibias:g}, outside the configuration's "
                           f"{config.ibias.min:g} to {config.ibias.max:g} uA")
    return (f"* LNA bias of {config.name}, generated by {command} from {shown_root(config.path)} and "
            f"{shown_root(sizing.path)}\n\n"
            f"* bulk bias of the isolated wells and the reference current into the bench's PMOS mirror\n"
            f".param vbulk = {config.vb:g}\n"
            f".param iref = {reference(sizing.sizes)}\n")


def texts(config, cell=None):
    """The LNA cell and the bias file of a configuration, {path: text}. The cell goes to lna.spice in the
    configuration's cells folder, else in its designs/NAME folder, unless named."""
    sizing = read_sizing(sizing_path(config))
    check_spirals(sizing, inductor.TABLE)
    parts, flags = drawn(sizing.sizes, sizing.spirals)
    command = f"kasol netlist {config.called}" + (f" --cell {cell}" if cell else "")
    cell = Path(cell) if cell else (config.home / config.cells if config.cells else config.folder) / "lna.spice"
    title = (f"LNA of {config.name}, generated by {command} from {shown_root(sizing.path)} and "
             f"templates/{TEMPLATE}")
    return {cell: render(title, parts, flags), config.folder / "bias.spice": bias_text(config, sizing, command)}


def write(name, cell=None, progress=print):
    """Write the LNA cell and the bias file of a configuration."""
    config = load(name)
    written = texts(config, cell)
    for path, text in written.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    progress(f"netlist: wrote {' and '.join(shown_root(path) for path in written)} "
             f"from {shown_root(sizing_path(config))}")
    return list(written)
