"""Compression and intercept tests"""

import math

import pytest

from kasol import bench, large_signal
from kasol.config import ROOT, Corner, load

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
INCLUDES = bench.INCLUDES + (ROOT / "designs" / "wsn-0v6-fbb" / "bias.spice",)
ROOM = Corner("t290", "tt", 0.6, 16.85)

# the cubic case: v(x) = A1 v - A3 v^3 at a matched 50 ohm input, so a sine of amplitude a at the input is an
# available power of a^2 / 100 W
A1, A3 = 10.0, 1000.0


def available_dbm(amplitude_squared):
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


# the cubic amplifier, by hand

def test_cubic_amplifier_by_both_benches(tmp_path):
    """1 dB compression at a^2 = 0.145 A1/A3 (more exactly (1 - 10^(-1/20)) 4/3 A1/A3), the intercept at
    a^2 = 4/3 A1/A3, 9.6 dB apart."""
    by_hand_p1db = available_dbm((1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / A3)
    by_hand_iip3 = available_dbm(4 / 3 * A1 / A3)
    lines = []
    for name in ("p1db", "iip3"):
        folder = tmp_path / name
        text = bench.deck_text(BENCHES / f"lna_{name}.sp", [CASES / "cubic_amplifier.spice"], ROOM, INCLUDES)
        bench.device.run_deck(text, folder, name)
        assert {"p1db": large_signal.p1db, "iip3": large_signal.iip3}[name](folder, lines.append) == 0
    found = dict(line.split(" = ") for line in lines if " = " in line)
    print(f"  IP1dB {found['ip1db_dbm']} dBm (by hand {by_hand_p1db:.3f}), IIP3 {found['iip3_dbm']} dBm "
          f"(by hand {by_hand_iip3:.3f}), slope {found['im3_slope']}, gain {found['gain_db']} dB")
    assert float(found["ip1db_dbm"]) == pytest.approx(by_hand_p1db, abs=0.25)
    assert float(found["iip3_dbm"]) == pytest.approx(by_hand_iip3, abs=0.05)
    assert float(found["iip3_dbm"]) - float(found["ip1db_dbm"]) == pytest.approx(9.6, abs=0.3)
    # the gain at -50 dBm, a^2 = 1e-6, compressed by 3/4 A3/A1 a^2
    assert float(found["gain_db"]) == pytest.approx(20 * math.log10(A1 / 2 * (1 - 0.75 * A3 / A1 * 1e-6)), abs=0.02)


def test_small_signal_gain_against_s21(tmp_path):
    """The p1db bench's gain at its lowest level against S21 of the sp bench, hand-sized LNA at tt."""
    corner = load("wsn-0v6-fbb").corners[0]
    cells = [ROOT / "cells" / "lna.spice"]
    s21 = bench.run(BENCHES / "lna_sp.sp", cells, corner, tmp_path / "sp", ["s21_db"], INCLUDES)["s21_db"]
    folder = tmp_path / "p1db"
    text = bench.deck_text(BENCHES / "lna_p1db.sp", cells, corner, INCLUDES)
    short = "set levels = ( -50 -40 -35 -30 -27 -24 -22 -20 -18 -15 -10 -5 )"
    assert short in text
    text = text.replace(short, "set levels = ( -50 -45 )")
    bench.device.run_deck(text, folder, "p1db")
    wave = large_signal.read_wave(folder / "p1db_-50.txt")
    gain = large_signal.dbm(large_signal.amplitude(wave, 2.4e9)) + 50
    print(f"  gain at -50 dBm {gain:.3f} dB, S21 {s21:.3f} dB")
    assert gain == pytest.approx(s21, abs=0.1)


# compression

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("drop, found", [(0.999, False), (1.0, True), (1.001, True)])
def test_compression_just_at_the_limit(order, drop, found):
    levels = [-40, -30, -20][::order]
    gains = [15.0, 14.8, 15.0 - drop][::order]
    point = large_signal.compression_point(levels, gains)
    if found:
        assert point == pytest.approx(-30 + (1 - 0.2) / (drop - 0.2) * 10)
    else:
        assert point is None


@pytest.mark.parametrize("order", [1, -1])
def test_compression_takes_the_first_crossing_above_the_lowest_level(order):
    levels = [-40, -30, -25, -20, -15][::order]
    gains = [15.0, 15.3, 13.5, 15.2, 12.0][::order]
    assert large_signal.compression_point(levels, gains) == pytest.approx(-30 + (1 + 0.3) / (1.5 + 0.3) * 5)


def test_compression_refuses_bad_levels():
    with pytest.raises(large_signal.SignalError, match="at least two"):
        large_signal.compression_point([-40], [15.0])
    with pytest.raises(large_signal.SignalError, match="repeated"):
        large_signal.compression_point([-40, -30, -30], [15.0, 14.0, 13.0])


# intercept

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slope, found", [(2.49, False), (2.51, True), (3.49, True), (3.51, False)])
def test_intercept_slope_limits(order, slope, found):
    levels = [-50, -45][::order]
    tones = [-35.0, -30.0][::order]
    products = [-90.0, -90.0 + 5 * slope][::order]
    point, measured = large_signal.intercept(levels, tones, products)
    if found:
        assert point == pytest.approx(-50 + (-35 + 90) / 2) and measured == pytest.approx(slope)
    else:
        assert point is None


@pytest.mark.parametrize("order", [1, -1])
def test_intercept_takes_the_lowest_level_with_the_right_slope(order):
    levels = [-60, -55, -50, -45][::order]
    tones = [-45.0, -40.0, -35.0, -30.0][::order]
    products = [-110.0, -105.0, -90.0, -75.0][::order]
    point, slope = large_signal.intercept(levels, tones, products)
    assert slope == pytest.approx(3.0) and point == pytest.approx(-55 + (-40 + 105) / 2)


# reading runs

def wave_file(path, frequency, cycles=12, points=800, amplitude_v=0.1, start=1e-7, jitter=0.0, growth=0.0):
    """A sine on a uniform step, with the count of points beside it as the benches write it; growth is the
    relative rise of its amplitude over the run."""
    step = cycles / frequency / points
    lines = [f"{start + index * step + (jitter if index == 5 else 0):.12e} "
             f"{amplitude_v * (1 + growth * index / points) * math.sin(2 * math.pi * frequency * index * step):.12e}"
             for index in range(points + 1)]
    path.write_text("\n".join(lines) + "\n")
    path.with_suffix(".points").write_text(f"{points + 1}\n")
    return path


def tone_file(folder, bench):
    """The tones that a bench writes before its sweep, as ngspice prints them."""
    path = folder / ("p1db_tone.txt" if bench == "p1db" else "iip3_tones.txt")
    path.write_text("2.4E+09\n" if bench == "p1db" else "2.38E+09 2.42E+09\n")
    return path


def test_tone_on_its_bin_gives_its_amplitude(tmp_path):
    wave = large_signal.read_wave(wave_file(tmp_path / "w.txt", 2.4e9))
    assert large_signal.amplitude(wave, 2.4e9) == pytest.approx(0.1, rel=1e-9)
    assert large_signal.amplitude(wave, 4.8e9) == pytest.approx(0.0, abs=1e-9)


def test_tone_that_misses_its_bin_fails(tmp_path):
    wave = large_signal.read_wave(wave_file(tmp_path / "w.txt", 2.4e9))
    with pytest.raises(large_signal.SignalError, match="not a whole number"):
        large_signal.amplitude(wave, 2.41e9)
    with pytest.raises(large_signal.SignalError, match="not a whole number"):
        large_signal.amplitude(wave, 2.4e9 * (1 + 2e-6))


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(large_signal.SignalError, match="no such file"):
        large_signal.read_wave(tmp_path / "none.txt")
    garbled = wave_file(tmp_path / "g.txt", 2.4e9)
    garbled.write_text(garbled.read_text().replace("e-07", "e-O7", 1))
    with pytest.raises(large_signal.SignalError, match="line 1 is not a time and a value"):
        large_signal.read_wave(garbled)
    with pytest.raises(large_signal.SignalError, match="uniform step"):
        large_signal.read_wave(wave_file(tmp_path / "j.txt", 2.4e9, jitter=1e-13))
    short = tmp_path / "s.txt"
    short.write_text("1e-7 0.1\n")
    with pytest.raises(large_signal.SignalError, match="too few"):
        large_signal.read_wave(short)


def test_post_script_fails_without_a_level_file(tmp_path, capsys):
    tone_file(tmp_path, "p1db")
    (tmp_path / "p1db_levels.txt").write_text("-40 -30\n")
    wave_file(tmp_path / "p1db_-40.txt", 2.4e9)
    assert large_signal.main(["p1db", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "p1db_-30.txt: no such file" in captured.err and "ip1db_dbm" not in captured.out
    (tmp_path / "p1db_levels.txt").write_text("-40 minus30\n")
    assert large_signal.main(["p1db", str(tmp_path)]) == 1
    assert "not a list of levels" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["p1db", "iip3"])
def test_one_level_fails_with_a_clear_error(tmp_path, capsys, bench):
    tone_file(tmp_path, bench)
    (tmp_path / f"{bench}_levels.txt").write_text("-40\n")
    wave_file(tmp_path / f"{bench}_-40.txt", 2.4e9)
    assert large_signal.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"{bench}_levels.txt: 1 levels, at least two needed" in captured.err
    assert "_dbm" not in captured.out
    (tmp_path / f"{bench}_levels.txt").write_text("\n")
    assert large_signal.main([bench, str(tmp_path)]) == 1
    assert "0 levels, at least two needed" in capsys.readouterr().err


def test_post_script_prints_no_figure_without_compression(tmp_path, capsys):
    tone_file(tmp_path, "p1db")
    (tmp_path / "p1db_levels.txt").write_text("-40 -30\n")
    wave_file(tmp_path / "p1db_-40.txt", 2.4e9, amplitude_v=0.01)
    wave_file(tmp_path / "p1db_-30.txt", 2.4e9, amplitude_v=0.0316)
    assert large_signal.main(["p1db", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "gain_db = " in out and "ip1db_dbm" not in out.replace("no ip1db_dbm", "")


def test_run_off_the_step_grid_fails(tmp_path, capsys):
    tone_file(tmp_path, "p1db")
    (tmp_path / "p1db_levels.txt").write_text("-40 -30\n")
    for level in (-40, -30):
        wave_file(tmp_path / f"p1db_{level}.txt", 2.4e9, cycles=24, points=1600)
    (tmp_path / "p1db_-30.points").write_text("1602\n")
    assert large_signal.main(["p1db", str(tmp_path)]) == 1
    assert "took 1602 points where the step grid has 1601" in capsys.readouterr().err
    (tmp_path / "p1db_-30.points").write_text("many\n")
    assert large_signal.main(["p1db", str(tmp_path)]) == 1
    assert "not a count of points" in capsys.readouterr().err


@pytest.mark.parametrize("growth, settled", [(0.0060, False), (0.0055, True)])
def test_unsettled_run_fails(tmp_path, capsys, growth, settled):
    """Two windows of 12 periods at the ends of a run of 24: an amplitude 0.60 % higher in the last window moves
    the fundamental 0.052 dB, just past the limit of 0.05 dB, and 0.55 % moves it 0.048 dB, just inside."""
    tone_file(tmp_path, "p1db")
    (tmp_path / "p1db_levels.txt").write_text("-40 -30\n")
    wave_file(tmp_path / "p1db_-40.txt", 2.4e9, cycles=24, points=1600)
    wave_file(tmp_path / "p1db_-30.txt", 2.4e9, cycles=24, points=1600, growth=growth * 2)
    large_signal.main(["p1db", str(tmp_path)])
    captured = capsys.readouterr()
    assert ("has not settled" in captured.err) != settled


@pytest.mark.parametrize("bench", ["p1db", "iip3"])
@pytest.mark.parametrize("text, words", [(None, "no such file"), ("2.4 GHz\n", "not a list of frequencies"),
                                         ("\n", "is not"), ("2.4E+09 2.4E+09 2.4E+09\n", "is not"),
                                         ("-2.4E+09 2.42E+09\n", "positive frequencies")])
def test_missing_or_garbled_tone_file_fails(tmp_path, capsys, bench, text, words):
    """The post script takes its frequencies only from the tone file that the deck wrote."""
    (tmp_path / f"{bench}_levels.txt").write_text("-40 -30\n")
    for level in (-40, -30):
        wave_file(tmp_path / f"{bench}_{level}.txt", 2.4e9)
    path = tone_file(tmp_path, bench)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert large_signal.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(f"  {captured.err.strip()}")
    assert path.name in captured.err and words in captured.err and "_dbm =" not in captured.out


@pytest.mark.parametrize("frequencies, step, least, steps", [
    ([2.4e9], 6.25e-12, 5e-9, 800), ([2.4e9], 6.25e-12, 4.99e-9, 800), ([2.4e9], 6.25e-12, 5.01e-9, 1000),
    ([2.38e9, 2.42e9, 2.34e9, 2.46e9], 12.5e-12, 0.0, 4000), ([2.4e9], 6.2500000001e-12, 5e-9, 800)])
def test_window_of_whole_cycles(frequencies, step, least, steps):
    """At 2.4 GHz a period is 66.67 steps of 6.25 ps, so whole periods come in 200 steps (3 periods); a window of
    at least 5.01 ns takes 1000. Tones and products 20 MHz apart need 50 ns. The step counts to six digits."""
    assert large_signal.window_steps(frequencies, step, least) == steps


def test_post_script_needs_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert large_signal.main(["iip3"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the full sweeps

def test_characterise_reads_its_figures_and_curve():
    from kasol.study import characterise
    lines = ["level -50 dBm: gain 14.8933 dB", "level -20 dBm: gain 13.7 dB", "gain_db = 14.8933", "ip1db_dbm = -20.27"]
    assert characterise.figure(lines, characterise.FIGURES["p1db"]) == -20.27
    assert characterise.figure(lines, characterise.FIGURES["iip3"]) is None
    assert characterise.curve(lines) == ([-50.0, -20.0], [pytest.approx(-35.1067), pytest.approx(-6.3)])
    with pytest.raises(large_signal.SignalError, match="2 values of ip1db_dbm"):
        characterise.figure(lines + ["ip1db_dbm = -19.0"], "ip1db_dbm")
