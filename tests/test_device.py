"""Kit characterisation parser tests"""

import math
from pathlib import Path

import pytest

from kasol import device
from kasol.device import DeviceError, read_table, threshold_elr

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TABLE = CASES / "wrdata_linear.txt"
PRINTED = CASES / "small_signal_print.out"
SWEEP = [index * device.VGS_STEP for index in range(int(round(device.VGS_STOP / device.VGS_STEP)) + 1)]


def erf_current(vgs_values, peak, width=0.1, top=1e-4):
    """Id whose gm is a Gaussian centred on peak, so gm peaks inside the sweep."""
    return [top / 2 * (1 + math.erf((vgs - peak) / width)) for vgs in vgs_values]


def erf_threshold(peak, width=0.1, vds=device.VDS_LINEAR):
    """Tangent at the gm peak: Id = top / 2 and gm = top / (width sqrt(pi)) there."""
    return peak - width * math.sqrt(math.pi) / 2 - vds / 2


def edited(tmp_path, source, old, new):
    """A copy of a case file with one line changed, which must match exactly once."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# threshold by extrapolation in the linear region

# 1 mV holds the 5 mV grid error and still catches a lost or doubled VDS / 2 (25 mV)
@pytest.mark.parametrize("peak", [0.45, 0.4523])
def test_elr_threshold_of_a_known_curve(peak):
    found = threshold_elr(SWEEP, erf_current(SWEEP, peak))
    print(f"  gm peak at {peak} V: Vth {found:.5f} V, expected {erf_threshold(peak):.5f} V")
    assert found == pytest.approx(erf_threshold(peak), abs=1e-3)


def test_elr_threshold_takes_vds_from_the_caller():
    current = erf_current(SWEEP, 0.45)
    shift = threshold_elr(SWEEP, current, vds=0.0) - threshold_elr(SWEEP, current, vds=0.1)
    assert shift == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("index, refused", [(1, True), (2, False), (-3, False), (-2, True)])
def test_elr_gm_peak_at_the_sweep_ends(index, refused):
    """The central difference first exists at SWEEP[1] and last at SWEEP[-2]; a peak there is an end."""
    current = erf_current(SWEEP, SWEEP[index], width=0.02)
    if refused:
        with pytest.raises(DeviceError, match="end of the sweep") as caught:
            threshold_elr(SWEEP, current)
        print(f"  {caught.value}")
    else:
        found = threshold_elr(SWEEP, current)
        print(f"  peak at {SWEEP[index]:.3f} V: Vth {found:.4f} V")
        assert found == pytest.approx(erf_threshold(SWEEP[index], width=0.02), abs=1e-3)


@pytest.mark.parametrize("shape", ["rising", "falling"])
def test_elr_monotonic_gm_is_refused(shape):
    # an exponential has its largest gm at the top, a square root at the bottom
    if shape == "rising":
        current = [1e-9 * math.exp(vgs / 0.04) for vgs in SWEEP]
    else:
        current = [1e-4 * math.sqrt(vgs + 0.01) for vgs in SWEEP]
    with pytest.raises(DeviceError, match="end of the sweep"):
        threshold_elr(SWEEP, current)


def test_elr_short_and_mismatched_lists_are_refused():
    vgs = SWEEP[88:93]
    current = erf_current(vgs, 0.45)
    assert threshold_elr(vgs, current) == pytest.approx(erf_threshold(0.45), abs=1e-3)
    with pytest.raises(DeviceError, match="five or more"):
        threshold_elr(vgs[:4], current[:4])
    with pytest.raises(DeviceError, match="five or more"):
        threshold_elr(vgs, current[:4])
    with pytest.raises(DeviceError, match="five or more"):
        threshold_elr(vgs[:4], current)


def test_elr_nan_current_is_refused():
    current = erf_current(SWEEP, 0.45)
    current[90] = math.nan
    with pytest.raises(DeviceError):
        print(f"  Vth {threshold_elr(SWEEP, current)}")


def test_thresholds_read_each_table(tmp_path, monkeypatch):
    """A stand-in for ngspice writes one table per body bias, each with its own gm peak."""
    peaks = {0.0: 0.45, 0.1: 0.43, 0.2: 0.41}

    def fake_run(text, folder, name):
        assert "set num_threads=1" in text
        for index, vbs in enumerate(peaks):
            assert f"alter VB dc = {vbs}" in text
            rows = [" v-sweep         -i(vd)         "]
            rows += [f" {vgs:.8e}  {current:.8e} " for vgs, current in zip(SWEEP, erf_current(SWEEP, peaks[vbs]))]
            Path(folder, f"linear{index}.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(device, "run_deck", fake_run)
    corner = device.Corner("tt", "tt", 27.0)
    found = device.thresholds(corner, 0.35, list(peaks), tmp_path)
    for vbs, peak in peaks.items():
        print(f"  VBS {vbs} V: Vth {found[vbs]:.4f} V")
        assert found[vbs] == pytest.approx(erf_threshold(peak), abs=1e-3)


# wrdata tables

def test_table_parses():
    columns = read_table(TABLE)
    assert list(columns) == ["v-sweep", "-i(vd)"]
    assert len(columns["v-sweep"]) == 6
    assert columns["v-sweep"][0] == 0.4
    assert columns["-i(vd)"][-1] == pytest.approx(7.60249939e-05, rel=1e-12)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="wrote no table") as caught:
        read_table(tmp_path / "nokit.txt")
    print(f"  {caught.value}")


@pytest.mark.parametrize("old, new, words", [
    ("4.40000000e-01  4.43768542e-05", "4.40000000e-01  4.43768542e-O5", "line 4 is garbled"),
    ("4.40000000e-01  4.43768542e-05", "4.40000000e-01", "line 4 has 1 fields"),
    ("4.40000000e-01  4.43768542e-05", "4.40000000e-01  4.43768542e-05  1.0", "line 4 has 3 fields"),
], ids=["garbled", "short_row", "long_row"])
def test_bad_table_line_is_refused(tmp_path, old, new, words):
    with pytest.raises(DeviceError, match=words) as caught:
        read_table(edited(tmp_path, TABLE, old, new))
    print(f"  {caught.value}")


def test_empty_table_is_refused(tmp_path):
    header = tmp_path / "header.txt"
    header.write_text(" v-sweep         -i(vd)         \n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (header, empty):
        with pytest.raises(DeviceError, match="no rows"):
            read_table(path)


def test_nan_in_table_is_refused(tmp_path):
    with pytest.raises(DeviceError):
        read_table(edited(tmp_path, TABLE, "4.43768542e-05", "nan"))


def test_table_without_header_is_refused(tmp_path):
    with pytest.raises(DeviceError):
        read_table(edited(tmp_path, TABLE, " v-sweep         -i(vd)         \n", ""))


# printed small-signal figures

def printed(monkeypatch, path):
    """Figures of device.small_signal when ngspice printed the text of path."""
    monkeypatch.setattr(device, "run_deck", lambda text, folder, name: Path(path).read_text())
    corner = device.Corner("tt", "tt", 27.0)
    return device.small_signal(corner, 0.35, 0.3, 0.15, 2.4e9, [0.30, 0.40], path.parent)


def test_printed_figures_parse(monkeypatch):
    points = printed(monkeypatch, PRINTED)
    assert [point["vgs"] for point in points] == [0.30, 0.40]

    # every figure but vgs and vdsat is per um of the 10 um device
    assert points[1]["id"] == pytest.approx(1.5e-5, rel=1e-9)
    assert points[1]["gm"] == pytest.approx(2.4e-4, rel=1e-9)
    assert points[0]["cgg"] == pytest.approx(1.8e-15, rel=1e-9)
    assert points[1]["cgd"] == pytest.approx(5.2e-16, rel=1e-9)
    assert points[1]["vdsat"] == 0.14


@pytest.mark.parametrize("old, new, words", [
    ("gm = 2.400000e-03\n", "", "printed 1 values of gm, expected 2"),
    ("g11 = 9.000000e-07", "g11 = 9.000000e-07 S", "printed 1 values of g11, expected 2"),
    ("sid = 8.000000e-24", "sid = 8.0e-24x", "a value of sid is no number"),
    ("cgd = 5.200000e-15", "cgd = nan", "not finite"),
], ids=["missing", "garbled", "non_number", "nan"])
def test_bad_printed_figure_is_refused(tmp_path, monkeypatch, old, new, words):
    with pytest.raises(DeviceError, match=words) as caught:
        printed(monkeypatch, edited(tmp_path, PRINTED, old, new))
    print(f"  {caught.value}")
