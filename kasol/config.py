"""Named LNA configurations"""

import math
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DESIGN_VARIABLES = ("w1_um", "l1_um", "w2_um", "l2_um", "w3_um", "l3_um", "w4_um", "l4_um", "ratio",
                    "lg_nh", "ls_nh", "ld1_nh", "ld2_nh", "cin_pf", "cex_pf", "cc_pf", "cout_pf", "csh_pf", "cd_pf",
                    "rb_kohm", "rw_kohm", "rq1_kohm", "rq2_kohm", "rlo_kohm", "rsh_kohm", "rref_kohm", "mirror")
WHOLE_BOUNDS = ("ratio", "mirror")
BINDING_SENSE = {"s21": "min", "nf": "max", "s11": "max", "power": "max", "mu": "min", "ip1db": "min", "ibulk": "max"}
BINDING_TARGETS = tuple(BINDING_SENSE)
ZERO_BOUNDS = ("cex_pf", "csh_pf")

TOP_KEYS = ("name", "vdd", "vb", "frequency_ghz", "ibias", "budget", "corner", "target", "bounds")
TOP_OPTIONS = ("cells", "point")
IBIAS_KEYS = ("min_ua", "max_ua")
CORNER_KEYS = ("name", "process", "vdd", "temp")
CORNER_OPTIONS = ("res", "cap")
TARGET_KEYS = ("name", "figure")
TARGET_OPTIONS = ("min", "max", "unit", "samples", "stretch", "about")
POINT_KEYS = ("name", "corner", "rows")
POINT_OPTIONS = ("vdd", "metal")

# sheet and via resistances of models/inductor2.lib that a point may set, and their process range (SG13G2
# Process Specification, sections 2.13 and 2.14)
METAL = {"rsh_tm2": (7.5e-3, 14.5e-3), "rsh_tm1": (15e-3, 21e-3), "r_tv2": (0.5, 2.2)}

# corner names of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
TEMPERATURE_C = (-55, 150)
FREQUENCY_GHZ = (0.1, 100)

# the design frequency lies on this grid, so that the transient benches' windows of whole cycles stay within
# 100 ns on their fixed steps and ngspice's six printed digits hold it exactly
FREQUENCY_GRID_GHZ = 0.01

# figures that the LNA's benches print, by bench; a target names one as BENCH.NAME
BENCH_FIGURES = {
    "sp": ("s21_db", "s11_db", "s22_db", "mu_min", "mu_min_ghz"),
    "noise": ("nf_db",),
    "dc": ("power_mw", "ibulk_ua", "vds_margin_m1_mv", "vds_margin_m3_mv", "vds_margin_mr1_mv", "vds_margin_mr3_mv",
           "ibias_room_mv", "mirror_error_m1_pct", "mirror_error_m3_pct", "iout_ua", "ibias1_ua", "bias_margin_mv"),
    "fom": ("fom_per_mw", "gain_db", "nf_db", "power_mw"),
    "p1db": ("gain_db", "ip1db_dbm"),
    "iip3": ("im3_slope", "iip3_dbm"),
}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Range:
    min: float
    max: float


@dataclass(frozen=True)
class Budget:
    supply_ma: float
    supply_3sigma_ma: float
    vdd_min: float
    replica_ratio_max: float
    stage_sigma_pct: float
    vds_margin_mv: float
    ibias_room_mv: float
    spiral_outer_max_um: float
    mu_min: float
    stage_vds_mv: float
    replica_error_pct: float


BUDGET_KEYS = tuple(item.name for item in fields(Budget))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Point:
    """A corner of the search: a configuration corner, perhaps at another supply or metal resistance, and the
    target rows that it judges besides the constraints."""

    name: str
    corner: Corner
    rows: tuple
    metal: tuple = ()
    specified: bool = False
    # a mismatch sample with this seed, from the kit's _mismatch sections; 0 is the nominal corner
    sample: int = 0


@dataclass(frozen=True)
class Target:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False
    about: str = ""

    @property
    def measure(self):
        """The figure's name within its bench: everything after the first dot."""
        return self.figure.split(".", 1)[-1]


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    vdd: float
    vb: float
    frequency: float
    ibias: Range
    budget: Budget
    corners: list
    targets: list
    bounds: dict
    cells: str = ""
    extra: tuple = ()

    @property
    def points(self):
        """Every point of the search: the corners, each judging every row, then the further points."""
        rows = tuple(row.name for row in self.targets if not row.samples and not row.stretch)
        return [Point(corner.name, corner, rows, specified=True) for corner in self.corners] + list(self.extra)

    @property
    def home(self):
        """The project folder of the file: the parent of its configs/ folder, else the folder that holds it."""
        folder = self.path.resolve().parent
        return folder.parent if folder.name == "configs" else folder

    @property
    def folder(self):
        """The configuration's own designs/NAME folder, which only it writes into."""
        return self.home / "designs" / self.name

    @property
    def called(self):
        """The configuration as a command names it: its bare name when it is one of the project's."""
        return self.name if self.path.resolve() == locate(self.name).resolve() else shown_root(self.path)

    def target(self, name):
        """The target row of that name."""
        for row in self.targets:
            if row.name == name:
                return row
        raise ConfigError(f"{shown(self.path)}: target.{name} is not in the file")


def shown(path):
    """The path relative to the working directory when it lies below it, else as it is."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def shown_root(path):
    """The path relative to the project when it lies below it, else as it is, for generated files."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def spelled(value):
    """A value as TOML writes it, for messages."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


class Reader:
    """Checks of one parsed file, each error prefixed with the file's path."""

    def __init__(self, path):
        self.path = path

    def fail(self, message):
        raise ConfigError(f"{shown(self.path)}: {message}")

    def read(self):
        """The parsed file; a missing, unreadable or garbled file fails."""
        try:
            with open(self.path, "rb") as file:
                return tomllib.load(file)
        except FileNotFoundError:
            problem = "no such file"
        except OSError as error:
            problem = f"cannot be read ({error.strerror})"
        except tomllib.TOMLDecodeError as error:
            problem = f"not valid TOML ({error})"
        except UnicodeDecodeError:
            problem = "not UTF-8 text"
        self.fail(problem)

    def table(self, data, where, required, optional=()):
        """Refuse a non-table, an unknown key and a missing key, in that order."""
        if not isinstance(data, dict):
            self.fail(f"{where} must be a table, not {spelled(data)}")
        prefix = f"{where}." if where else ""
        for key in data:
            if key not in required and key not in optional:
                self.fail(f"{prefix}{key} is an unknown key")
        for key in required:
            if key not in data:
                self.fail(f"{prefix}{key} is missing")
        return data

    def number(self, data, key, where):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{where} must be a number, not {spelled(value)}")
        if not math.isfinite(value):
            self.fail(f"{where} is {spelled(value)}, and it must be a finite number")
        return float(value)

    def positive(self, data, key, where):
        value = self.number(data, key, where)
        if value <= 0:
            self.fail(f"{where} is {value:g}, and it must be above 0")
        return value

    def unsigned(self, data, key, where):
        value = self.number(data, key, where)
        if value < 0:
            self.fail(f"{where} is {value:g}, and it must be 0 or more")
        return value

    def whole(self, data, key, where):
        value = self.number(data, key, where)
        if value < 1 or not value.is_integer():
            self.fail(f"{where} is {value:g}, and it must be a whole number of 1 or more")
        return value

    def within(self, data, key, where, limits):
        value = self.number(data, key, where)
        low, high = limits
        if not low <= value <= high:
            self.fail(f"{where} is {value:g}, and it must lie from {low:g} to {high:g}")
        return value

    def text(self, data, key, where):
        value = data[key]
        if not isinstance(value, str):
            self.fail(f"{where} must be a string, not {spelled(value)}")
        return value

    def choice(self, data, key, where, options):
        value = self.text(data, key, where)
        if value not in options:
            self.fail(f"{where} is {spelled(value)}, and it must be one of {', '.join(options)}")
        return value

    def ordered(self, low, high, where, low_key="min", high_key="max"):
        if low > high:
            self.fail(f"{where} has {low_key} {low:g} above {high_key} {high:g}")
        return Range(low, high)

    def rows(self, data, key):
        """An array of tables, which must hold at least one."""
        value = data[key]
        if not isinstance(value, list) or not all(isinstance(row, dict) for row in value):
            self.fail(f"{key} must be an array of tables ([[{key}]]), not {spelled(value)}")
        if not value:
            self.fail(f"{key} has no entries")
        return value

    def label(self, row, section, index):
        """The name of a corner or target row, which stands for the row in later messages."""
        if "name" not in row:
            self.fail(f"[[{section}]] number {index + 1}: name is missing")
        if not isinstance(row["name"], str):
            self.fail(f"[[{section}]] number {index + 1}: name must be a string, not {spelled(row['name'])}")
        return f"{section}.{row['name']}"

    def corner(self, row, index):
        where = self.label(row, "corner", index)
        self.table(row, where, CORNER_KEYS, CORNER_OPTIONS)
        return Corner(name=row["name"],
                      process=self.choice(row, "process", f"{where}.process", PROCESS_CORNERS),
                      vdd=self.positive(row, "vdd", f"{where}.vdd"),
                      temp=self.within(row, "temp", f"{where}.temp", TEMPERATURE_C),
                      res=self.choice(row, "res", f"{where}.res", PASSIVE_CORNERS) if "res" in row else "typ",
                      cap=self.choice(row, "cap", f"{where}.cap", PASSIVE_CORNERS) if "cap" in row else "typ")

    def target(self, row, index, section="target"):
        where = self.label(row, section, index)
        self.table(row, where, TARGET_KEYS, TARGET_OPTIONS)
        low = self.number(row, "min", f"{where}.min") if "min" in row else None
        high = self.number(row, "max", f"{where}.max") if "max" in row else None
        if low is None and high is None:
            self.fail(f"{where} has neither min nor max")
        if low is not None and high is not None:
            self.ordered(low, high, where)

        # hold a binding row to the sense of its specification row
        sense = BINDING_SENSE.get(row["name"])
        if sense:
            other = "max" if sense == "min" else "min"
            rule = f"and a binding {row['name']} row takes a {sense} and no {other}"
            if sense not in row:
                self.fail(f"{where}.{sense} is missing, {rule}")
            if other in row:
                self.fail(f"{where}.{other} is given, {rule}")

        samples = row.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            self.fail(f"{where}.samples must be a whole number of 0 or more, not {spelled(samples)}")
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            self.fail(f"{where}.stretch must be true or false, not {spelled(stretch)}")

        return Target(name=row["name"],
                      figure=self.figure(row, f"{where}.figure"),
                      min=low, max=high,
                      unit=self.text(row, "unit", f"{where}.unit") if "unit" in row else "",
                      samples=samples, stretch=stretch,
                      about=self.text(row, "about", f"{where}.about") if "about" in row else "")

    def figure(self, row, where):
        """A figure that one of the benches prints, as BENCH.NAME."""
        value = self.text(row, "figure", where)
        bench, _, name = value.partition(".")
        if name not in BENCH_FIGURES.get(bench, ()):
            known = ", ".join(f"{bench}.{name}" for bench, names in BENCH_FIGURES.items() for name in names)
            self.fail(f"{where} is {spelled(value)}, which no bench prints; the figures are {known}")
        return value

    def frequency(self, data):
        """The design frequency in Hz, within its range and on its grid."""
        value = self.within(data, "frequency_ghz", "frequency_ghz", FREQUENCY_GHZ)
        steps = value / FREQUENCY_GRID_GHZ
        if abs(steps - round(steps)) > 1e-6:
            self.fail(f"frequency_ghz is {value:g}, and it must be a whole multiple of {FREQUENCY_GRID_GHZ:g} GHz, "
                      "so that the transient benches hold whole cycles of it in their windows")
        return float(round(steps) * round(FREQUENCY_GRID_GHZ * 1e9))

    def budget(self, data, vdd):
        data = self.table(data, "budget", BUDGET_KEYS)
        checks = {"supply_ma": self.positive, "supply_3sigma_ma": self.positive, "vdd_min": self.positive,
                  "replica_ratio_max": self.whole, "stage_sigma_pct": self.positive, "vds_margin_mv": self.unsigned,
                  "ibias_room_mv": self.unsigned, "spiral_outer_max_um": self.positive, "mu_min": self.positive,
                  "stage_vds_mv": self.unsigned, "replica_error_pct": self.positive}
        budget = Budget(**{key: checks[key](data, key, f"budget.{key}") for key in BUDGET_KEYS})
        if budget.vdd_min > vdd:
            self.fail(f"budget.vdd_min is {budget.vdd_min:g}, and it must not exceed vdd {vdd:g}")
        return budget

    def bound(self, data, key):
        where = f"bounds.{key}"
        bound = self.table(data, where, ("min", "max"))
        if key in WHOLE_BOUNDS:
            low, high = self.whole(bound, "min", f"{where}.min"), self.whole(bound, "max", f"{where}.max")
        else:
            least = self.unsigned if key in ZERO_BOUNDS else self.positive
            low, high = least(bound, "min", f"{where}.min"), self.number(bound, "max", f"{where}.max")
        return self.ordered(low, high, where)

    def point(self, row, index, corners, targets):
        where = self.label(row, "point", index)
        self.table(row, where, POINT_KEYS, POINT_OPTIONS)
        base = corners.get(self.choice(row, "corner", f"{where}.corner", tuple(corners)))
        vdd = self.positive(row, "vdd", f"{where}.vdd") if "vdd" in row else base.vdd
        rows = row["rows"]
        if not isinstance(rows, list) or not all(isinstance(name, str) for name in rows):
            self.fail(f"{where}.rows must be an array of target names, not {spelled(rows)}")
        for name in rows:
            if name not in targets:
                self.fail(f"{where}.rows names {name}, which is not a target")
        metal = ()
        if "metal" in row:
            found = self.table(row["metal"], f"{where}.metal", (), tuple(METAL))
            metal = tuple((key, self.within(found, key, f"{where}.metal.{key}", METAL[key])) for key in found)
        if "vdd" not in row and not metal:
            self.fail(f"{where} moves neither vdd nor metal, so it repeats corner.{base.name}")
        return Point(row["name"], replace(base, vdd=vdd), tuple(rows), metal)

    def unique(self, rows, section):
        seen = set()
        for row in rows:
            if row.name in seen:
                self.fail(f"{section}.{row.name} is given twice")
            seen.add(row.name)

    def config(self, data):
        # read the top level
        self.table(data, "", TOP_KEYS, TOP_OPTIONS)
        name = self.text(data, "name", "name")
        if name != self.path.stem:
            self.fail(f'name is "{name}", which differs from the file name {self.path.name}')
        vdd = self.positive(data, "vdd", "vdd")
        vb = self.number(data, "vb", "vb")
        frequency = self.frequency(data)

        # check the reference current and budget
        ibias = self.table(data["ibias"], "ibias", IBIAS_KEYS)
        ibias = self.ordered(self.positive(ibias, "min_ua", "ibias.min_ua"),
                             self.number(ibias, "max_ua", "ibias.max_ua"), "ibias", "min_ua", "max_ua")
        budget = self.budget(data["budget"], vdd)

        # check corners and targets
        corners = [self.corner(row, index) for index, row in enumerate(self.rows(data, "corner"))]
        self.unique(corners, "corner")
        targets = [self.target(row, index) for index, row in enumerate(self.rows(data, "target"))]
        self.unique(targets, "target")
        names = {row.name for row in targets}
        for key in BINDING_TARGETS:
            if key not in names:
                self.fail(f"target.{key} is missing, and every binding target ({', '.join(BINDING_TARGETS)}) must be given")

        # check the design variable bounds
        self.table(data["bounds"], "bounds", DESIGN_VARIABLES)
        bounds = {key: self.bound(data["bounds"][key], key) for key in DESIGN_VARIABLES}

        # the schematics' folder within the project folder
        cells = self.text(data, "cells", "cells") if "cells" in data else ""
        if Path(cells).is_absolute() or ".." in Path(cells).parts:
            self.fail(f'cells is "{cells}", and it must be a folder inside the project')

        # further points of the search
        extra = []
        if "point" in data:
            by_name = {corner.name: corner for corner in corners}
            extra = [self.point(row, index, by_name, names) for index, row in enumerate(self.rows(data, "point"))]
            self.unique(extra, "point")
            for point in extra:
                if point.name in by_name:
                    self.fail(f"point.{point.name} has the name of a corner")

        return Config(name=name, path=self.path, vdd=vdd, vb=vb, frequency=frequency, ibias=ibias, budget=budget,
                      corners=corners, targets=targets, bounds=bounds, cells=cells, extra=tuple(extra))


def read_limits(path):
    """The [[spec]] rows of a specification's limits file as targets by name, with the checks of a
    configuration's [[target]] rows; a row given twice is an error too."""
    reader = Reader(Path(path))
    data = reader.read()
    if "spec" not in data:
        reader.fail("no [[spec]] rows")
    targets = {}
    for index, row in enumerate(reader.rows(data, "spec")):
        target = reader.target(row, index, "spec")
        if target.name in targets:
            reader.fail(f"spec.{target.name} is given twice")
        targets[target.name] = target
    return targets


def locate(config):
    """The file of a configuration: a .toml path as given, or configs/NAME.toml under the project root."""
    if str(config).endswith(".toml"):
        return Path(config)
    if isinstance(config, Path) or "/" in config or "\\" in config:
        raise ConfigError(f"{config}: not a configuration name, and not a path ending in .toml")
    return ROOT / "configs" / f"{config}.toml"


def names():
    """The project's configurations by name."""
    return sorted(path.stem for path in (ROOT / "configs").glob("*.toml"))


def load(config):
    """A configuration by bare name (wsn-0v6-fbb) or by the path of its .toml file."""
    path = locate(config)
    reader = Reader(path)
    if not str(config).endswith(".toml") and not path.is_file():
        reader.fail(f"no such file; the configurations are {', '.join(names())}")
    return reader.config(reader.read())
