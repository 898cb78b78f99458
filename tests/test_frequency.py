"""Benches at another design frequency"""

import math
import re

import pytest

from kasol import batch, bench, device, large_signal, netlist
from kasol.config import ROOT, Corner, load

FBB = "wsn-0v6-fbb"
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
ROOM = Corner("t290", "tt", 0.6, 16.85)

# the lc_section case: series 100 ohm, then a shunt of 50 ohm in series with 500 ohm, 5 nH and 1 pF in parallel
SERIES_OHM, SHUNT_OHM, TANK = 100.0, 50.0, (500.0, 5e-9, 1e-12)


def lc_section(frequency):
    """S21 and S22 of the lc_section case by its ABCD matrix, 50 ohm ports."""
    omega = 2 * math.pi * frequency
    resistance, inductance, capacitance = TANK
    tank = 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    shunt = 1 / (SHUNT_OHM + tank)
    a, b, c, d = 1 + SERIES_OHM * shunt, SERIES_OHM, shunt, 1
    total = a + b / 50 + c * 50 + d
    return 2 / total, (-a + b / 50 - c * 50 + d) / total


@pytest.fixture(scope="module")
def retargeted(tmp_path_factory):
    """wsn-0v6-fbb copied to 2.45 GHz as its own configuration, rendered by kasol netlist."""
    folder = tmp_path_factory.mktemp("retargeted")
    text = (ROOT / "configs" / f"{FBB}.toml").read_text()
    for old, new in (('name = "wsn-0v6-fbb"', 'name = "ism"'), ("frequency_ghz = 2.4\n", "frequency_ghz = 2.45\n")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    config = folder / "configs" / "ism.toml"
    config.parent.mkdir()
    config.write_text(text)
    design = folder / "designs" / "ism"
    design.mkdir(parents=True)
    sizing = (ROOT / "designs" / FBB / "sizing.toml").read_text()
    (design / "sizing.toml").write_text(sizing.replace(f'configuration = "{FBB}"', 'configuration = "ism"'))
    netlist.write(str(config), progress=lambda line: None)
    return load(str(config))


def parameters(config):
    text = (config.folder / "bias.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def test_bias_file_carries_the_frequency_and_windows(retargeted):
    found = parameters(retargeted)
    print(f"  {found}")
    assert found["freq"] == 2.45e9
    assert (found["iip3_low"], found["iip3_high"]) == (2.43e9, 2.47e9)

    # 2.45 GHz makes 49 cycles in 20 ns, and the tones and products, 10 MHz apart, need 100 ns
    assert found["p1db_window"] == pytest.approx(20e-9, rel=1e-9)
    assert found["iip3_window"] == pytest.approx(100e-9, rel=1e-9)
    assert batch.proxy_window(2.45e9) == pytest.approx(20e-9, rel=1e-9)


@pytest.mark.parametrize("frequency, steps", [(2.4e9, 800), (2.45e9, 3200), (2.44e9, 4000), (0.87e9, 16000)])
def test_p1db_window_holds_whole_periods(frequency, steps):
    """At least 12 periods on the 6.25 ps step: 2.4 GHz gives 12 periods in 800 steps, 2.44 GHz 61 in 4000."""
    found = large_signal.window_steps([frequency], large_signal.P1DB_STEP_S, 12 / frequency)
    cycles = frequency * found * large_signal.P1DB_STEP_S
    print(f"  {frequency / 1e9:g} GHz: {found} steps, {cycles:.6f} periods")
    assert found == steps and cycles >= 12 and abs(cycles - round(cycles)) < 1e-9


def test_small_signal_benches_measure_at_the_configured_frequency(retargeted, tmp_path):
    """The lc_section case by the sp, noise and fom benches with the 2.45 GHz bias file, against its ABCD matrix
    at 2.45 GHz, which lies 0.036 dB of S21 away from 2.4 GHz, 36 times the tolerance."""
    includes = bench.INCLUDES + (retargeted.folder / "bias.spice",)
    cells = [CASES / "lc_section.spice"]
    s21, s22 = lc_section(2.45e9)
    other, _ = lc_section(2.4e9)
    expected = 20 * math.log10(abs(s21))
    available = -10 * math.log10(abs(s21) ** 2 / (1 - abs(s22) ** 2))
    sp = bench.run(BENCHES / "lna_sp.sp", cells, ROOM, tmp_path / "sp", ["s21_db"], includes)
    noise = bench.run(BENCHES / "lna_noise.sp", cells, ROOM, tmp_path / "noise", ["nf_db"], includes)
    fom = bench.run(BENCHES / "lna_fom.sp", cells, ROOM, tmp_path / "fom", ["gain_db"], includes)
    print(f"  S21 {sp['s21_db']:.4f} dB (by hand {expected:.4f}, at 2.4 GHz {20 * math.log10(abs(other)):.4f}), "
          f"fom gain {fom['gain_db']:.4f} dB, NF {noise['nf_db']:.4f} dB (by hand {available:.4f})")
    assert abs(expected - 20 * math.log10(abs(other))) > 0.03
    assert sp["s21_db"] == pytest.approx(expected, abs=1e-3)
    assert fom["gain_db"] == pytest.approx(expected, abs=1e-3)
    assert noise["nf_db"] == pytest.approx(available, abs=1e-3)


@pytest.mark.parametrize("name", ["p1db", "iip3"])
def test_large_signal_benches_run_at_the_configured_frequency(retargeted, tmp_path, name):
    """The cubic amplifier, whose figures do not depend on frequency, by both transient benches at 2.45 GHz: the
    post script reads the tones that the deck wrote and finds whole cycles in the windows."""
    # the cubic amplifier has no bias network, so 200 ns of settling is plenty
    bias = tmp_path / "bias.spice"
    bias.write_text(re.sub(r"^\.param p1db_settle = .*$", ".param p1db_settle = 2e-07",
                           (retargeted.folder / "bias.spice").read_text(), flags=re.M))
    includes = bench.INCLUDES + (bias,)
    text = bench.deck_text(BENCHES / f"lna_{name}.sp", [CASES / "cubic_amplifier.spice"], ROOM, includes)
    folder = tmp_path / name
    device.run_deck(text, folder, name)
    tones = (folder / ("p1db_tone.txt" if name == "p1db" else "iip3_tones.txt")).read_text().split()
    lines = []
    assert {"p1db": large_signal.p1db, "iip3": large_signal.iip3}[name](folder, lines.append) == 0
    found = dict(line.split(" = ") for line in lines if " = " in line)
    print(f"  tones {tones}: {found}")
    assert [float(tone) for tone in tones] == ([2.45e9] if name == "p1db" else [2.43e9, 2.47e9])
    figure = {"p1db": "ip1db_dbm", "iip3": "iip3_dbm"}[name]
    by_hand = 10 * math.log10(((1 - 10 ** (-1 / 20)) if name == "p1db" else 1) * 4 / 3 * 10 / 1000 / 100 / 1e-3)
    assert float(found[figure]) == pytest.approx(by_hand, abs=0.25 if name == "p1db" else 0.05)


def test_batch_deck_measures_at_the_configured_frequency(retargeted, tmp_path):
    """The LNA at tt in a batch deck at 2.45 GHz: its design point and S21 against the sp bench on the same cell."""
    sizing = netlist.read_sizing(retargeted.folder / "sizing.toml", retargeted)
    [found] = batch.evaluate(retargeted, [sizing], tmp_path / "batch", workers=1, points=retargeted.points[:1],
                             compression=False, progress=lambda line: None)
    result = found["tt"]
    assert not result.failed, result.failure
    cell = retargeted.home / "cells" / "lna.spice"
    includes = bench.INCLUDES + (retargeted.folder / "bias.spice",)
    plain = bench.run(BENCHES / "lna_sp.sp", [cell], retargeted.corners[0], tmp_path / "sp", ["s21_db", "mu_min"],
                      includes)
    print(f"  batch: {result.figures['design_ghz']:.6g} GHz, S21 {result.figures['s21_db']:.4f} dB, mu_min "
          f"{result.figures['mu_min']:.6f}; sp bench S21 {plain['s21_db']:.4f} dB, mu_min {plain['mu_min']:.6f}")
    assert result.figures["design_ghz"] == pytest.approx(2.45, rel=1e-9)
    assert result.figures["s21_db"] == pytest.approx(plain["s21_db"], abs=1e-3)
    assert result.figures["mu_min"] == pytest.approx(plain["mu_min"], abs=0.005)
