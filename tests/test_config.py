"""Configuration loader tests"""

import tomllib
from dataclasses import asdict
from pathlib import Path

import pytest

from kasol.config import BINDING_TARGETS, DESIGN_VARIABLES, ConfigError, Range, load

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/lna.limits.toml"
FBB = "wsn-0v6-fbb"
NOBIAS = "wsn-1v2-nobias"

TARGET_DEFAULTS = {"min": None, "max": None, "unit": "", "samples": 0, "stretch": False, "about": ""}
CORNER_DEFAULTS = {"res": "typ", "cap": "typ"}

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
    pytest.param([("ibias_room_mv = 100\n", "")], "budget.ibias_room_mv is missing", id="missing budget key"),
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
    assert str(caught.value) == message
