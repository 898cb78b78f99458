"""Start-up figures of the bias reference"""

import math
import re

import pytest

from kasol import startup
from kasol.large_signal import SignalError

STEP = 10e-9
RAMP = 1e-6


def write_run(folder, shape, ramp=RAMP, after=startup.AFTER_S, ramp_text=None):
    """startup.txt on the bench's 10 ns grid with the current shape(t), and startup_ramp.txt."""
    count = round((ramp + after) / STEP)
    lines = [f"{index * STEP:.12e} {shape(index * STEP):.12e}" for index in range(count + 1)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "startup_ramp.txt").write_text(ramp_text if ramp_text is not None else f"{ramp:g}\n")


def figures(folder, capsys):
    status = startup.main([str(folder)])
    captured = capsys.readouterr()
    print(f"  {captured.out.strip()} {captured.err.strip()}")
    found = dict(line.split(" = ") for line in captured.out.splitlines() if re.match(r"\w+ = ", line))
    return status, {name: float(value) for name, value in found.items()}, captured.err


def exponential(tau, final=60e-6):
    return lambda time: final * (1 - math.exp(-(time - RAMP) / tau)) if time > RAMP else 0.0


def test_exponential_settles_at_tau_ln_20(tmp_path, capsys):
    """60 uA (1 - exp(-t/2 us)) after the ramp stays within 5 % of its value at 30 us from t = 2 us ln(20 / (1 -
    exp(-15))) = 5.9915 us on."""
    write_run(tmp_path, exponential(2e-6))
    status, found, _ = figures(tmp_path, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(2 * math.log(20 / (1 - math.exp(-15))), abs=0.002)
    assert found["iout_end_ua"] == pytest.approx(60 * (1 - math.exp(-15)), rel=1e-6)


@pytest.mark.parametrize("excursion, settle", [(0.051, 20.0), (0.049, 2 * math.log(20 / (1 - math.exp(-15))))])
def test_a_late_excursion_just_past_the_band_sets_the_time(tmp_path, capsys, excursion, settle):
    """A 100 ns step of 5.1 % at 20 us after the ramp leaves the band, so the output settles only when it ends;
    4.9 % stays inside, and the exponential sets the time."""
    smooth = exponential(2e-6)
    write_run(tmp_path, lambda time: smooth(time) * (1 + excursion if RAMP + 19.9e-6 <= time <= RAMP + 20e-6 else 1))
    status, found, _ = figures(tmp_path, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(settle, abs=0.011)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_and_undershoot_both_count(tmp_path, capsys, sign):
    write_run(tmp_path, lambda time: 60e-6 * (1 + sign * 0.2 * math.exp(-(time - RAMP) / 1e-6)) if time > RAMP else 0)
    status, found, _ = figures(tmp_path, capsys)
    assert status == 0
    assert found["settle_us"] == pytest.approx(math.log(0.2 / 0.05), abs=0.002)


def test_settled_before_the_ramp_ends_is_zero(tmp_path, capsys):
    write_run(tmp_path, lambda time: 40e-6 if time > 0.5e-6 else 0.0)
    status, found, _ = figures(tmp_path, capsys)
    assert (status, found["settle_us"], found["iout_end_ua"]) == (0, 0.0, 40.0)


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    status, found, err = figures(tmp_path, capsys)
    assert status == 1 and not found and "startup_ramp.txt: no such file" in err

    write_run(tmp_path, exponential(2e-6))
    (tmp_path / "startup.txt").unlink()
    status, found, err = figures(tmp_path, capsys)
    assert status == 1 and not found and "startup.txt: no such file" in err

    write_run(tmp_path, exponential(2e-6))
    text = (tmp_path / "startup.txt").read_text()
    (tmp_path / "startup.txt").write_text(text.replace("e-05", "e-O5", 1))
    status, found, err = figures(tmp_path, capsys)
    assert status == 1 and not found and "is not a time and a value" in err


@pytest.mark.parametrize("text, words", [("", "not one time"), ("1e-6 2e-6\n", "not one time"),
                                         ("soon\n", "not one time"), ("-1e-6\n", "a ramp of -1e-06 s")])
def test_garbled_ramp_fails(tmp_path, capsys, text, words):
    write_run(tmp_path, exponential(2e-6), ramp_text=text)
    status, found, err = figures(tmp_path, capsys)
    assert status == 1 and not found and words in err


def test_run_that_stops_early_fails(tmp_path, capsys):
    write_run(tmp_path, exponential(2e-6), after=25e-6)
    status, found, err = figures(tmp_path, capsys)
    assert status == 1 and not found and "not 30 us after the ramp" in err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err

