"""Configuration loader tests"""

import tomllib
from dataclasses import asdict
from pathlib import Path

import pytest

from kasol.config import BINDING_TARGETS, DESIGN_VARIABLES, ConfigError, Range, load, read_limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/lna.limits.toml"
FBB = "wsn-0v6-fbb"
NOBIAS = "wsn-1v2-nobias"

TARGET_DEFAULTS = {"min": None, "max": None, "unit": "", "samples": 0, "stretch": False, "about": ""}
CORNER_DEFAULTS = {"res": "typ", "cap": "typ"}
SENSES = {"s21": "min", "nf": "max", "s11": "max", "power": "max", "mu": "min", "ip1db": "min", "ibulk": "max"}
S21_MIN = 'min = 12\nunit = "dB"\nabout = "forward gain at 2.4 GHz"'
NF_MAX = 'max = 6\nunit = "dB"\nabout = "noise figure at 2.4 GHz'

IP1DB_ROW = '''[[target]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -20
unit = "dBm"
about = "input 1 dB compression point at 2.4 GHz"

'''


@pytest.fixture
def draft(tmp_path, monkeypatch):
    """Write an edited copy of a real configuration into tmp_path, which becomes the working directory.

    The copy keeps the file name, so a message begins with that name alone. Every edit must match exactly
    once, to avoid a test that passes on an edit that never took place.
    """
    monkeypatch.chdir(tmp_path)

    def edit(*changes, source=FBB):
        text = (ROOT / "configs" / f"{source}.toml").read_text()
        for old, new in changes:
            assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {source}.toml"
            text = text.replace(old, new)
        path = Path(f"{source}.toml")
        path.write_text(text)
        return path

    return edit


def refused(path, *words):
    """The message of the ConfigError raised by load(path), checked for the file and the key."""
    with pytest.raises(ConfigError) as caught:
        load(path)
    message = str(caught.value)
    print(f"  {message}")
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message
    return message


# real configurations

@pytest.mark.parametrize("name", [FBB, NOBIAS])
def test_real_configuration_loads(name):
    config = load(name)
    print(f"  {config.name}: vdd {config.vdd} V, vb {config.vb} V, {len(config.corners)} corners, "
          f"{len(config.targets)} targets, {len(config.bounds)} bounds")
    assert config.name == name
    assert config.path == ROOT / "configs" / f"{name}.toml"
    assert config.frequency == pytest.approx(2.4e9)
    assert list(config.bounds) == list(DESIGN_VARIABLES)
    assert {row.name for row in config.targets} >= set(BINDING_TARGETS)


def test_fbb_targets_are_the_specification_rows():
    specification = tomllib.loads(LIMITS.read_text())
    config = load(FBB)
    assert [row.name for row in config.targets] == [row["name"] for row in specification["spec"]]
    for target, row in zip(config.targets, specification["spec"]):
        print(f"  {target.name}: min {target.min}, max {target.max}, samples {target.samples}")
        assert asdict(target) == TARGET_DEFAULTS | row


def test_fbb_corners_are_the_specification_corners():
    specification = tomllib.loads(LIMITS.read_text())
    config = load(FBB)
    assert len(config.corners) == len(specification["corner"])
    for corner, row in zip(config.corners, specification["corner"]):
        print(f"  {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}")
        assert asdict(corner) == CORNER_DEFAULTS | row


def test_nobias_runs_at_1v2_without_bulk_bias():
    fbb, nobias = load(FBB), load(NOBIAS)
    print(f"  vdd {nobias.vdd} V, vb {nobias.vb} V, corners at {[corner.vdd for corner in nobias.corners]} V")
    assert nobias.vdd == 1.2
    assert nobias.vb == 0
    assert nobias.targets == fbb.targets
    assert [corner.vdd for corner in nobias.corners] == [1.2] * len(fbb.corners)


@pytest.mark.parametrize("name, vdd_min", [(FBB, 0.57), (NOBIAS, 1.14)])
def test_real_budget_and_input_lengths(name, vdd_min):
    config = load(name)
    budget = config.budget
    print(f"  {name}: vdd_min {budget.vdd_min} V, IBIAS room {budget.ibias_room_mv} mV, "
          f"spiral up to {budget.spiral_outer_max_um} um, l1 {config.bounds['l1_um']}, l3 {config.bounds['l3_um']}")
    assert budget.vdd_min == vdd_min
    assert budget.vdd_min == pytest.approx(0.95 * config.vdd)
    assert budget.ibias_room_mv == 150
    assert budget.spiral_outer_max_um == 230
    assert config.bounds["l1_um"] == config.bounds["l3_um"] == Range(0.35, 0.7)


def test_bare_name_and_path_load_alike(monkeypatch):
    monkeypatch.chdir(ROOT / "kasol")
    by_name = load(FBB)
    by_text = load(str(ROOT / "configs" / f"{FBB}.toml"))
    by_path = load(Path("..") / "configs" / f"{FBB}.toml")
    print(f"  {by_name.path}, {by_text.path}, {by_path.path}")
    assert by_name.targets == by_text.targets == by_path.targets
    assert by_name.bounds == by_path.bounds


def test_target_lookup():
    config = load(FBB)
    assert config.target("ip1db").min == -20
    with pytest.raises(ConfigError) as caught:
        config.target("iip2")
    print(f"  {caught.value}")
    assert str(config.path.name) in str(caught.value)
    assert "target.iip2" in str(caught.value)


# bound at its limit

@pytest.mark.parametrize("low, legal", [(20, True), (20.001, False)])
def test_bound_at_its_limit(draft, low, legal):
    path = draft(("w1_um = {min = 20, max = 200}", f"w1_um = {{min = {low}, max = 20}}"))
    if legal:
        assert load(path).bounds["w1_um"] == Range(20, 20)
        print("  min 20 and max 20 load")
    else:
        refused(path, "bounds.w1_um has min 20.001 above max 20")


# values at their limits

EDGES = [
    # budget
    pytest.param("vdd_min = 0.57\n", "vdd_min = {}\n", 0.6, 0.601, lambda config: config.budget.vdd_min,
                 "budget.vdd_min is 0.601, and it must not exceed vdd 0.6", id="vdd_min at vdd"),
    pytest.param("vdd_min = 0.57\n", "vdd_min = {}\n", 0.001, 0, lambda config: config.budget.vdd_min,
                 "budget.vdd_min is 0, and it must be above 0", id="vdd_min above 0"),
    pytest.param("supply_ma = 0.85\n", "supply_ma = {}\n", 0.001, 0, lambda config: config.budget.supply_ma,
                 "budget.supply_ma is 0, and it must be above 0", id="supply_ma above 0"),
    pytest.param("supply_3sigma_ma = 0.95\n", "supply_3sigma_ma = {}\n", 0.001, 0,
                 lambda config: config.budget.supply_3sigma_ma, "budget.supply_3sigma_ma is 0, and it must be above 0",
                 id="supply_3sigma_ma above 0"),
    pytest.param("replica_ratio_max = 12\n", "replica_ratio_max = {}\n", 1, 0,
                 lambda config: config.budget.replica_ratio_max,
                 "budget.replica_ratio_max is 0, and it must be a whole number of 1 or more",
                 id="replica_ratio_max at 1"),
    pytest.param("replica_ratio_max = 12\n", "replica_ratio_max = {}\n", 12, 11.5,
                 lambda config: config.budget.replica_ratio_max,
                 "budget.replica_ratio_max is 11.5, and it must be a whole number", id="replica_ratio_max whole"),
    pytest.param("stage_sigma_pct = 4\n", "stage_sigma_pct = {}\n", 0.001, 0,
                 lambda config: config.budget.stage_sigma_pct,
                 "budget.stage_sigma_pct is 0, and it must be above 0", id="stage_sigma_pct above 0"),
    pytest.param("vds_margin_mv = 0\n", "vds_margin_mv = {}\n", 0, -0.001, lambda config: config.budget.vds_margin_mv,
                 "budget.vds_margin_mv is -0.001, and it must be 0 or more", id="vds_margin_mv at 0"),
    pytest.param("ibias_room_mv = 150\n", "ibias_room_mv = {}\n", 0, -0.001, lambda config: config.budget.ibias_room_mv,
                 "budget.ibias_room_mv is -0.001, and it must be 0 or more", id="ibias_room_mv at 0"),
    pytest.param("spiral_outer_max_um = 230\n", "spiral_outer_max_um = {}\n", 0.001, 0,
                 lambda config: config.budget.spiral_outer_max_um,
                 "budget.spiral_outer_max_um is 0, and it must be above 0",
                 id="spiral_outer_max_um above 0"),
    pytest.param("min_ua = 40\n", "min_ua = {}\n", 0.001, 0, lambda config: config.ibias.min,
                 "ibias.min_ua is 0, and it must be above 0", id="ibias min above 0"),

    # frequency and corners
    pytest.param("frequency_ghz = 2.4\n", "frequency_ghz = {}\n", 0.1, 0.099, lambda config: config.frequency / 1e9,
                 "frequency_ghz is 0.099, and it must lie from 0.1 to 100", id="frequency at 0.1 GHz"),
    pytest.param("frequency_ghz = 2.4\n", "frequency_ghz = {}\n", 100, 100.1, lambda config: config.frequency / 1e9,
                 "frequency_ghz is 100.1, and it must lie from 0.1 to 100", id="frequency at 100 GHz"),
    pytest.param("temp = -40\n", "temp = {}\n", -55, -55.1, lambda config: config.corners[1].temp,
                 "corner.slow_cold.temp is -55.1, and it must lie from -55 to 150", id="temp at -55 C"),
    pytest.param("temp = 85\n", "temp = {}\n", 150, 150.1, lambda config: config.corners[2].temp,
                 "corner.fast_hot.temp is 150.1, and it must lie from -55 to 150", id="temp at 150 C"),

    # ratio and capacitor bounds
    pytest.param("ratio = {min = 4, max = 12}", "ratio = {{min = {}, max = 12}}", 1, 0,
                 lambda config: config.bounds["ratio"].min,
                 "bounds.ratio.min is 0, and it must be a whole number of 1 or more", id="ratio min at 1"),
    pytest.param("ratio = {min = 4, max = 12}", "ratio = {{min = {}, max = 12}}", 4, 4.5,
                 lambda config: config.bounds["ratio"].min, "bounds.ratio.min is 4.5, and it must be a whole number",
                 id="ratio min whole"),
    pytest.param("ratio = {min = 4, max = 12}", "ratio = {{min = 4, max = {}}}", 12, 12.5,
                 lambda config: config.bounds["ratio"].max, "bounds.ratio.max is 12.5, and it must be a whole number",
                 id="ratio max whole"),
    pytest.param("mirror = {min = 16, max = 48}", "mirror = {{min = {}, max = 48}}", 16, 16.5,
                 lambda config: config.bounds["mirror"].min, "bounds.mirror.min is 16.5, and it must be a whole number",
                 id="mirror min whole"),
    pytest.param("cex_pf = {min = 0, max = 1}", "cex_pf = {{min = {}, max = 1}}", 0, -0.001,
                 lambda config: config.bounds["cex_pf"].min, "bounds.cex_pf.min is -0.001, and it must be 0 or more",
                 id="cex_pf min at 0"),
    pytest.param("csh_pf = {min = 0, max = 3}", "csh_pf = {{min = {}, max = 3}}", 0, -0.001,
                 lambda config: config.bounds["csh_pf"].min, "bounds.csh_pf.min is -0.001, and it must be 0 or more",
                 id="csh_pf min at 0"),
]


@pytest.mark.parametrize("old, new, legal, illegal, read, words", EDGES)
def test_value_at_its_limit(draft, old, new, legal, illegal, read, words):
    # load the value at the limit
    config = load(draft((old, new.format(legal))))
    print(f"  {new.format(legal).strip()} loads")
    assert read(config) == pytest.approx(legal)

    # refuse the value just past it
    refused(draft((old, new.format(illegal))), words)


POSITIVE_BOUNDS = [key for key in DESIGN_VARIABLES if key not in ("ratio", "mirror", "cex_pf", "csh_pf")]


@pytest.mark.parametrize("key", POSITIVE_BOUNDS)
def test_bound_min_above_zero(draft, key):
    bound = tomllib.loads((ROOT / "configs" / f"{FBB}.toml").read_text())["bounds"][key]
    old = f"{key} = {{min = {bound['min']:g}, max = {bound['max']:g}}}"

    # load a small positive min
    config = load(draft((old, f"{key} = {{min = 0.001, max = {bound['max']:g}}}")))
    print(f"  {key}: min 0.001 loads")
    assert config.bounds[key].min == 0.001

    # refuse a min of 0
    refused(draft((old, f"{key} = {{min = 0, max = {bound['max']:g}}}")),
            f"bounds.{key}.min is 0, and it must be above 0")


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_process_corner_loads(draft, process):
    config = load(draft(('process = "ss"', f'process = "{process}"')))
    print(f"  process {process} loads")
    assert config.corners[1].process == process


@pytest.mark.parametrize("spread", ["typ", "wcs", "bcs"])
def test_every_passive_corner_loads(draft, spread):
    config = load(draft(('res = "wcs"\ncap = "wcs"', f'res = "{spread}"\ncap = "{spread}"')))
    print(f"  res and cap {spread} load")
    assert (config.corners[1].res, config.corners[1].cap) == (spread, spread)


@pytest.mark.parametrize("name, sense", SENSES.items())
def test_binding_target_of_both_senses_is_refused(draft, name, sense):
    other, value = ("max", 1000) if sense == "min" else ("min", -1000)
    refused(draft((f'name = "{name}"\n', f'name = "{name}"\n{other} = {value}\n')),
            f"target.{name}.{other} is given, and a binding {name} row takes a {sense} and no {other}")


def test_mismatch_row_may_have_both_senses(draft):
    config = load(draft(('name = "s21_mc"\n', 'name = "s21_mc"\nmax = 1000\n')))
    row = config.target("s21_mc")
    print(f"  s21_mc: min {row.min}, max {row.max}")
    assert (row.min, row.max) == (12, 1000)


# faulty files

FAULTS = [
    # unknown keys
    pytest.param([("frequency_ghz = 2.4\n", 'frequency_ghz = 2.4\nband = "ism"\n')],
                 "band is an unknown key", id="unknown key at top level"),
    pytest.param([("max_ua = 90\n", "max_ua = 90\ntyp_ua = 65\n")], "ibias.typ_ua is an unknown key",
                 id="unknown key in ibias"),
    pytest.param([("supply_ma = 0.85\n", "supply_ma = 0.85\nsupply_mv = 510\n")],
                 "budget.supply_mv is an unknown key", id="unknown key in budget"),
    pytest.param([("temp = 27\n", "temp = 27\nvoltage = 0.6\n")], "corner.tt.voltage is an unknown key",
                 id="unknown key in a corner"),
    pytest.param([('name = "s21"\n', 'name = "s21"\nweight = 2\n')], "target.s21.weight is an unknown key",
                 id="unknown key in a target"),
    pytest.param([("rw_kohm = {min = 5, max = 50}\n", "rw_kohm = {min = 5, max = 50}\nrx_kohm = {min = 1, max = 2}\n")],
                 "bounds.rx_kohm is an unknown key", id="unknown bound"),
    pytest.param([("w1_um = {min = 20, max = 200}", "w1_um = {min = 20, max = 200, step = 5}")],
                 "bounds.w1_um.step is an unknown key", id="unknown key in a bound"),

    # missing keys
    pytest.param([("vb = 0.3\n", "")], "vb is missing", id="missing vb"),
    pytest.param([("min_ua = 40\n", "")], "ibias.min_ua is missing", id="missing ibias min"),
    pytest.param([("ibias_room_mv = 150\n", "")], "budget.ibias_room_mv is missing", id="missing budget key"),
    pytest.param([("vdd_min = 0.57\n", "")], "budget.vdd_min is missing", id="missing vdd_min"),
    pytest.param([("temp = 85\n", "")], "corner.fast_hot.temp is missing", id="missing corner temp"),
    pytest.param([('name = "ibulk"\n', "")], "[[target]] number 7: name is missing", id="missing target name"),
    pytest.param([('figure = "p1db.ip1db_dbm"\n', "")], "target.ip1db.figure is missing",
                 id="missing target figure"),
    pytest.param([("rw_kohm = {min = 5, max = 50}\n", "")], "bounds.rw_kohm is missing", id="missing bound"),
    pytest.param([("w1_um = {min = 20, max = 200}", "w1_um = {min = 20}")], "bounds.w1_um.max is missing",
                 id="missing bound max"),
    pytest.param([(IP1DB_ROW, "")], "target.ip1db is missing", id="missing binding target"),

    # wrong types
    pytest.param([("vdd = 0.6\nvb", 'vdd = "0.6"\nvb')], 'vdd must be a number, not "0.6"', id="string for a number"),
    pytest.param([("supply_ma = 0.85\n", "supply_ma = true\n")], "budget.supply_ma must be a number, not true",
                 id="bool for a number"),
    pytest.param([('process = "ss"', "process = 1")], "corner.slow_cold.process must be a string, not 1",
                 id="number for a string"),
    pytest.param([('name = "s21"\n', 'name = "s21"\nsamples = -1\n')], "target.s21.samples must be a whole number",
                 id="negative samples"),
    pytest.param([('name = "s21"\n', 'name = "s21"\nsamples = 2.5\n')], "target.s21.samples must be a whole number",
                 id="fractional samples"),
    pytest.param([('name = "s21"\n', 'name = "s21"\nstretch = "yes"\n')], "target.s21.stretch must be true or false",
                 id="string for stretch"),
    pytest.param([("w1_um = {min = 20, max = 200}", "w1_um = 20")], "bounds.w1_um must be a table, not 20",
                 id="number for a bound"),

    # ranges
    pytest.param([('name = "s21"\n', 'name = "s21"\nmax = 11\n')], "target.s21 has min 12 above max 11",
                 id="target min above max"),
    pytest.param([('min = 1\nabout = "least', 'about = "least')], "target.mu has neither min nor max",
                 id="target without a limit"),
    pytest.param([("w1_um = {min = 20, max = 200}", "w1_um = {min = 30, max = 20}")],
                 "bounds.w1_um has min 30 above max 20", id="bound min above max"),
    pytest.param([("min_ua = 40\n", "min_ua = 95\n")], "ibias has min_ua 95 above max_ua 90",
                 id="ibias min above max"),
    pytest.param([("vdd = 0.6\nvb", "vdd = 0\nvb")], "vdd is 0, and it must be above 0", id="zero vdd"),
    pytest.param([("vdd = 0.6\ntemp = 85", "vdd = -0.6\ntemp = 85")], "corner.fast_hot.vdd is -0.6",
                 id="negative corner vdd"),
    pytest.param([("frequency_ghz = 2.4\n", "frequency_ghz = -2.4\n")], "frequency_ghz is -2.4",
                 id="negative frequency"),

    # numbers that are not finite
    pytest.param([("ibias_room_mv = 150\n", "ibias_room_mv = nan\n")],
                 "budget.ibias_room_mv is nan, and it must be a finite number", id="nan in budget"),
    pytest.param([("replica_ratio_max = 12\n", "replica_ratio_max = inf\n")],
                 "budget.replica_ratio_max is inf, and it must be a finite number", id="inf in budget"),
    pytest.param([("vdd = 0.6\nvb", "vdd = inf\nvb")], "vdd is inf, and it must be a finite number", id="inf vdd"),
    pytest.param([("vb = 0.3\n", "vb = -inf\n")], "vb is -inf, and it must be a finite number", id="negative inf vb"),
    pytest.param([("frequency_ghz = 2.4\n", "frequency_ghz = nan\n")], "frequency_ghz is nan", id="nan frequency"),
    pytest.param([("max_ua = 90\n", "max_ua = inf\n")], "ibias.max_ua is inf", id="inf ibias max"),
    pytest.param([("vdd = 0.6\ntemp = 85", "vdd = +inf\ntemp = 85")], "corner.fast_hot.vdd is inf",
                 id="inf corner vdd"),
    pytest.param([("temp = 85\n", "temp = nan\n")], "corner.fast_hot.temp is nan", id="nan corner temp"),
    pytest.param([(S21_MIN, S21_MIN.replace("12", "nan"))], "target.s21.min is nan", id="nan target min"),
    pytest.param([(NF_MAX, NF_MAX.replace("6", "inf"))], "target.nf.max is inf", id="inf target max"),
    pytest.param([("cex_pf = {min = 0, max = 1}", "cex_pf = {min = nan, max = 1}")], "bounds.cex_pf.min is nan",
                 id="nan bound min"),
    pytest.param([("w1_um = {min = 20, max = 200}", "w1_um = {min = 20, max = inf}")], "bounds.w1_um.max is inf",
                 id="inf bound max"),

    # corner names
    pytest.param([('process = "ss"', 'process = "sx"')],
                 'corner.slow_cold.process is "sx", and it must be one of tt, ss, ff, sf, fs', id="unknown process"),
    pytest.param([('process = "tt"', 'process = "TT"')], 'corner.tt.process is "TT"', id="process in capitals"),
    pytest.param([('res = "wcs"', 'res = "wsc"')], 'corner.slow_cold.res is "wsc", and it must be one of typ, wcs, bcs',
                 id="unknown res corner"),
    pytest.param([('cap = "bcs"', 'cap = "typical"')], 'corner.fast_hot.cap is "typical", and it must be one of typ',
                 id="unknown cap corner"),
    pytest.param([('res = "wcs"', "res = 1")], "corner.slow_cold.res must be a string, not 1", id="number for res"),

    # target senses
    pytest.param([(S21_MIN, S21_MIN.replace("min", "max"))],
                 "target.s21.min is missing, and a binding s21 row takes a min and no max", id="s21 with a max alone"),
    pytest.param([(NF_MAX, NF_MAX.replace("max", "min"))],
                 "target.nf.max is missing, and a binding nf row takes a max and no min", id="nf with a min alone"),

    # names
    pytest.param([('name = "nf_mc"', 'name = "nf"')], "target.nf is given twice", id="duplicate target"),
    pytest.param([('name = "fast_hot"', 'name = "tt"')], "corner.tt is given twice", id="duplicate corner"),
    pytest.param([('name = "wsn-0v6-fbb"', 'name = "wsn-0v6"')], 'name is "wsn-0v6"', id="name unlike the file"),
]


@pytest.mark.parametrize("changes, words", FAULTS)
def test_fault_is_refused(draft, changes, words):
    refused(draft(*changes), words)


def test_garbled_file_is_refused(draft):
    refused(draft(("vdd = 0.6\nvb", "vdd = \nvb")), "not valid TOML (", "line 3")


def test_missing_file_is_refused(draft):
    refused(Path("wsn-absent.toml"), "no such file")


def test_missing_bare_name_is_refused(monkeypatch):
    monkeypatch.chdir(ROOT)
    message = refused(Path("configs/wsn-absent.toml"), "no such file")
    with pytest.raises(ConfigError) as caught:
        load("wsn-absent")
    assert str(caught.value) == message.replace("no such file", "no such file; the configurations are wsn-0v6-fbb, "
                                                                "wsn-1v2-nobias")


def test_cells_folder_must_lie_inside_the_project(draft):
    for value in ("/cells", "../cells", "cells/../../x"):
        refused(draft(('cells = "cells"\n', f'cells = "{value}"\n')),
                f'cells is "{value}", and it must be a folder inside the project')


def test_unknown_bare_name_lists_the_configurations():
    with pytest.raises(ConfigError) as caught:
        load("nokit")
    print(f"  {caught.value}")
    assert str(caught.value).endswith("no such file; the configurations are wsn-0v6-fbb, wsn-1v2-nobias")


def test_limits_files_read_as_targets():
    for name, vdd in (("lna", 0.6), ("lna-1v2", 1.2)):
        found = read_limits(ROOT / "signoff" / f"{name}.limits.toml")
        print(f"  {name}: {len(found)} rows, s21 >= {found['s21'].min:g}, power <= {found['power'].max:g}")
        assert found["s21"].min == 12 and found["power"].max == 0.6 and found["power_mc"].samples == 30
        assert found["iip3"].stretch and not found["nf"].stretch


# figure names and the design frequency

S21_FIGURE = 'name = "s21"\nfigure = "sp.s21_db"'


@pytest.mark.parametrize("figure", ["sp.s21_bd", "tran.ip1db_dbm", "s21_db", "sp.", ".s21_db", "sp.s21_db.x"])
def test_figure_that_no_bench_prints_is_refused(draft, figure):
    message = refused(draft((S21_FIGURE, f'name = "s21"\nfigure = "{figure}"')),
                      f'target.s21.figure is "{figure}", which no bench prints; the figures are sp.s21_db, ')
    assert "noise.nf_db" in message and "p1db.ip1db_dbm" in message


def test_every_bench_prints_the_figures_that_a_target_may_name():
    """The table of figures against the print lines of each bench and the post script's output."""
    import re
    from kasol.config import BENCH_FIGURES

    printed = {}
    for bench in ("sp", "noise", "dc", "fom"):
        text = (ROOT / "benches" / f"lna_{bench}.sp").read_text()
        printed[bench] = {name for line in re.findall(r"^print (.+)$", text, re.M) for name in line.split()}
    post = (ROOT / "kasol" / "large_signal.py").read_text()
    for bench in ("p1db", "iip3"):
        body = post.split(f"\ndef {bench}(", 1)[1].split("\ndef ", 1)[0]
        printed[bench] = set(re.findall(r'out\(f"(\w+) = ', body))
    for bench, names in BENCH_FIGURES.items():
        print(f"  {bench}: {', '.join(names)}")
        assert set(names) <= printed[bench], set(names) - printed[bench]


@pytest.mark.parametrize("command", [["hand"], ["netlist"], ["batch"], ["optimize", "--trials", "1"]])
def test_every_command_refuses_an_unknown_figure(draft, capsys, command):
    from kasol import cli

    path = draft((S21_FIGURE, 'name = "s21"\nfigure = "sp.s21_bd"'))
    assert cli.main([command[0], str(path), *command[1:]]) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}")
    assert 'target.s21.figure is "sp.s21_bd", which no bench prints' in message


@pytest.mark.parametrize("frequency, legal", [(2.45, True), (2.41, True), (2.405, False), (0.87, True),
                                              (2.4001, False)])
def test_frequency_lies_on_a_10_mhz_grid(draft, frequency, legal):
    path = draft(("frequency_ghz = 2.4\n", f"frequency_ghz = {frequency}\n"))
    if legal:
        assert load(path).frequency == round(frequency * 1e9)
        return
    refused(path, f"frequency_ghz is {frequency:g}, and it must be a whole multiple of 0.01 GHz")
