"""LNA netlists from a sizing"""

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import jinja2.meta

from . import device, inductor
from .config import DESIGN_VARIABLES, ROOT, Reader, load, shown, shown_root

TEMPLATES = ROOT / "templates"
TEMPLATE = "lna.spice.j2"
REFERENCE_TEMPLATE = "bias_ref.spice.j2"
STAGE_TEMPLATE = "stage1.spice.j2"

SIZES = DESIGN_VARIABLES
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

# the output's series loss is an rppd this wide, to reach a few hundred ohm, and no rppd is shorter than the
# PCell's least length
RPPD_WIDE_UM = 2.0
RPPD_LENGTH_MIN_UM = 0.5

# bias_ref's output device in fingers of its mirror branch, 10 um wide and 2 um long
MIRROR_FINGERS = 8
MIRROR_FINGER_UM = 10.0

# parts that belong to bias_ref, and those of the stage-1 cell
REFERENCE_PARTS = ("rref_w", "rref_l", "mp3_w", "mp3_ng")
STAGE_PARTS = ("m1_w", "m1_l", "m1_ng", "m2_w", "m2_l", "m2_ng", "mr1_w", "mr1_ng", "mr2_w", "mr2_ng", "rb_w", "rb_l",
               "rw_w", "rw_l")

# the stage-1 bench's reference at the corners of the stage's specification, by the LNA's point names
STAGE_CORNERS = {"typical": "tt", "cold": "slow_cold", "hot": "fast_hot"}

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
    figures: dict = field(default_factory=dict)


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

    # the stage-1 replica's share of IBIAS at each corner, measured by the optimiser, or the hand equations' one
    # value for all three
    currents = {}
    if table == "sizing":
        for name, corner in STAGE_CORNERS.items():
            row = data.get("point", {}).get(corner, {})
            if "ibias1_ua" not in row:
                reader.fail(f"no point.{corner}.ibias1_ua, the current of the stage-1 replica")
            currents[name] = reader.positive(row, "ibias1_ua", f"point.{corner}.ibias1_ua")
    else:
        row = data.get("figures", {})
        if "stage_current_ua" not in row:
            reader.fail("no figures.stage_current_ua, the hand equations' stage current")
        current = reader.positive(row, "stage_current_ua", "figures.stage_current_ua") / sizes["ratio"]
        currents = {name: current for name in STAGE_CORNERS}
    return Sizing(path, sizes, spirals, {"stage1_ibias_ua": currents})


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


def rppd_length(resistance_kohm, width_um=RPPD_WIDTH_UM):
    """Length of an rppd of that width with that resistance at res_typ, on the grid."""
    body = resistance_kohm * 1e3 - 2 * RPPD_END_OHM_UM / width_um
    if body <= 0:
        raise NetlistError(f"{resistance_kohm:g} kohm is below the ends of an rppd {width_um:g} um wide")
    length = on_grid(body * (width_um + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM)
    if length < RPPD_LENGTH_MIN_UM - 1e-9:
        raise NetlistError(f"{resistance_kohm:g} kohm draws an rppd {width_um:g} um wide only {length:g} um long, "
                           f"below the PCell's {RPPD_LENGTH_MIN_UM:g} um")
    return length


def rppd_resistance(length_um, width_um=RPPD_WIDTH_UM):
    """Resistance of an rppd of that width at res_typ, kohm."""
    return (RPPD_SHEET_OHM * length_um / (width_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_END_OHM_UM / width_um) / 1e3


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
        parts[f"{cascode}_w"], parts[f"{cascode}_ng"] = transistor(width, ratio * max(1, round(width / device.FINGER_UM / ratio)))
        parts[f"{cascode}_l"] = on_grid(length)
        parts[f"mr{2 * stage}_ng"] = parts[f"{cascode}_ng"] // ratio
        parts[f"mr{2 * stage}_w"] = parts[f"{cascode}_w"] / ratio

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

    # bias, de-Q and output resistors, and bias_ref's own resistor
    for name in ("rb", "rw", "rq1", "rq2", "rlo", "rref"):
        parts[f"{name}_w"] = RPPD_WIDTH_UM
        parts[f"{name}_l"] = rppd_length(sizes[f"{name}_kohm"])
    parts["rsh_w"] = RPPD_WIDE_UM
    parts["rsh_l"] = rppd_length(sizes["rsh_kohm"], RPPD_WIDE_UM)

    # bias_ref's output mirror in whole fingers of its branch
    parts["mp3_ng"] = MIRROR_FINGERS * round(sizes["mirror"])
    parts["mp3_w"] = MIRROR_FINGER_UM * parts["mp3_ng"]
    return parts, flags


def count(name):
    return name.endswith(("_ng", "_nr"))


def spelled(name, value):
    """A template number as SPICE reads it: a count, or um with the u suffix."""
    return f"{round(value)}" if count(name) else f"{value:.8g}u"


@functools.cache
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


# read each template once per process: a search that runs for an hour must render its last batch from the
# template of its first, even when the file is edited meanwhile
@functools.cache
def template(name):
    """A template and the values that it names."""
    environment_ = environment()
    source = environment_.loader.get_source(environment_, name)[0]
    return environment_.from_string(source), jinja2.meta.find_undeclared_variables(environment_.parse(source))


def render_template(name, values):
    """A template with exactly the values that it names; a missing or unused value is an error naming it."""
    compiled, wanted = template(name)
    missing, unused = sorted(wanted - set(values)), sorted(set(values) - wanted)
    if missing:
        raise NetlistError(f"templates/{name}: no value for {', '.join(missing)}")
    if unused:
        raise NetlistError(f"templates/{name}: {', '.join(unused)} is not in the template")
    try:
        return compiled.render(**values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"templates/{name}: {error.message}") from None


def values_of(parts, names):
    return {name: f"{{{name}}}" if names else spelled(name, value) for name, value in parts.items()}


def render_reference(title, parts, names=False):
    """The bias_ref subcircuit, under a title line when one is given."""
    values = values_of({name: parts[name] for name in REFERENCE_PARTS}, names)
    return render_template(REFERENCE_TEMPLATE, {"title": title, **values})


def render(title, parts, flags, names=False):
    """The LNA subcircuit after its bias_ref, with numbers, or with each size as the parameter of its own name."""
    values = values_of({name: value for name, value in parts.items() if name not in REFERENCE_PARTS}, names)
    return render_template(TEMPLATE, {"title": title, "bias_ref": render_reference("", parts, names).strip() + "\n",
                                      **values, **flags})


def render_stage(title, parts):
    values = values_of({name: parts[name] for name in STAGE_PARTS}, False)
    return render_template(STAGE_TEMPLATE, {"title": title, **values})


def bias_text(config, sizing, command):
    return (f"* LNA bias of {config.name}, generated by {command} from {shown_root(config.path)}\n\n"
            f"* bulk bias of the isolated wells\n"
            f".param vbulk = {config.vb:g}\n")


def stage_text(config, sizing, parts, command):
    """The stage-1 bench's reference currents, its share of the LNA's IBIAS at each corner, and the replica ratio."""
    currents = sizing.figures.get("stage1_ibias_ua")
    if not currents:
        raise NetlistError(f"{shown(sizing.path)}: no figure stage1_ibias_ua, the share of IBIAS in the "
                           "stage-1 replica")
    lines = [f"* Stage-1 bench bias of {config.name}, generated by {command} from {shown_root(sizing.path)}", "",
             "* the stage's share of IBIAS at the typical, cold and hot corner, and its replica ratio"]
    lines += [f".param iref_{name} = {currents[name]:.6g}u" for name in STAGE_CORNERS]
    lines += [f".param nratio = {parts['m1_ng'] // parts['mr1_ng']}", "", "* LS of the sizing, at the stage's source"]
    lines += [f".param ls_{name} = {spelled('ls_' + name, parts['ls_' + name])}" for name in ("w", "s", "d", "nr")]
    return "\n".join(lines) + "\n"


def texts(config, cell=None):
    """The LNA cell and the bias file of a configuration, {path: text}. The cell goes to lna.spice in the
    configuration's cells folder, else in its designs/NAME folder, unless named."""
    sizing = read_sizing(sizing_path(config))
    check_spirals(sizing, inductor.TABLE)
    parts, flags = drawn(sizing.sizes, sizing.spirals)
    command = f"kasol netlist {config.called}" + (f" --cell {cell}" if cell else "")
    cell = Path(cell) if cell else (config.home / config.cells if config.cells else config.folder) / "lna.spice"

    def titled(what, template):
        return f"{what} of {config.name}, generated by {command} from {shown_root(sizing.path)} and templates/{template}"

    return {cell: render(titled("LNA", TEMPLATE), parts, flags),
            cell.parent / "bias_ref.spice": render_reference(titled("Bias reference", REFERENCE_TEMPLATE), parts),
            cell.parent / "stage1.spice": render_stage(titled("Stage-1 cascode cell", STAGE_TEMPLATE), parts),
            config.folder / "bias.spice": bias_text(config, sizing, command),
            config.folder / "stage.spice": stage_text(config, sizing, parts, command)}


def write(name, cell=None, progress=print):
    """Write the LNA cell and the bias file of a configuration."""
    config = load(name)
    written = texts(config, cell)
    for path, text in written.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    progress(f"netlist: wrote {', '.join(shown_root(path) for path in written)} "
             f"from {shown_root(sizing_path(config))}")
    return list(written)
