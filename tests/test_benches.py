"""LNA bench checks on two-ports worked by hand"""

import math
import re

import numpy
import pytest
import skrf

from kasol import batch, bench, netlist, spice
from kasol.config import ROOT, Corner, load

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
BIAS = ROOT / "designs" / "wsn-0v6-fbb" / "bias.spice"
INCLUDES = bench.INCLUDES + (BIAS,)
SP = ["s21_db", "s11_db", "s22_db", "mu_min", "mu_min_ghz"]
BOLTZMANN_290_50 = 4 * 1.380649e-23 * 290 * 50

# the source at 290 K, and a cold corner
ROOM = Corner("t290", "tt", 0.6, 16.85)
COLD = Corner("cold", "tt", 0.6, -40)


def mu_of(network):
    """Least mu over a scikit-rf network, with its frequency."""
    s11, s12, s21, s22 = (network.s[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - numpy.conj(s11) * delta) + abs(s12 * s21))
    least = int(numpy.argmin(mu))
    return mu[least], network.f[least]


def run_sp(case, tmp_path):
    folder = tmp_path / case
    found = bench.run(BENCHES / "lna_sp.sp", [CASES / f"{case}.spice"], ROOM, folder, SP, INCLUDES)
    network = skrf.Network(str(folder / "lna.s2p"))
    return found, network


# S-parameters and mu

def test_sp_on_an_l_pad(tmp_path):
    """Series 100 ohm from port 1, shunt 50 ohm at port 2: S11 = 3/7, S21 = 2/7, S22 = -1/7 and mu = 5."""
    found, network = run_sp("l_pad", tmp_path)
    print(f"  L-pad: S21 {found['s21_db']:.4f} dB, S11 {found['s11_db']:.4f} dB, S22 {found['s22_db']:.4f} dB, "
          f"mu_min {found['mu_min']:.6f}")
    assert found["s21_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-3)
    assert found["s11_db"] == pytest.approx(20 * math.log10(3 / 7), abs=1e-3)
    assert found["s22_db"] == pytest.approx(20 * math.log10(1 / 7), abs=1e-3)
    assert found["mu_min"] == pytest.approx(5.0, rel=1e-6)
    mu, _ = mu_of(network)
    assert found["mu_min"] == pytest.approx(mu, rel=1e-4)
    assert network.f[0] == pytest.approx(0.1e9, rel=1e-6) and network.f[-1] == pytest.approx(10e9, rel=1e-6)
    assert len(network.f) >= 2 * 200


def test_sp_on_an_unstable_two_port(tmp_path):
    """Series 50 ohm and a shunt -40 ohm at port 2: |S11| = 2 and |S22| = 7, so mu is below 1 everywhere."""
    found, network = run_sp("negative_shunt", tmp_path)
    mu, frequency = mu_of(network)
    print(f"  negative shunt: mu_min {found['mu_min']:.6f} at {found['mu_min_ghz']:.4f} GHz, scikit-rf {mu:.6f}")
    assert found["s11_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert found["s22_db"] == pytest.approx(20 * math.log10(7), abs=1e-3)
    assert found["mu_min"] < 1
    assert found["mu_min"] == pytest.approx(mu, rel=1e-4)


def test_mu_minimum_and_its_frequency_on_an_lc_section(tmp_path):
    """An L-pad whose shunt opens at 2.25 GHz: the deck's least mu and its frequency are scikit-rf's, and by hand
    (series 100 ohm, shunt 550 ohm) mu is 1.20 there."""
    found, network = run_sp("lc_section", tmp_path)
    mu, frequency = mu_of(network)
    print(f"  LC section: mu_min {found['mu_min']:.6f} at {found['mu_min_ghz']:.4f} GHz, scikit-rf {mu:.6f} at "
          f"{frequency / 1e9:.4f} GHz")
    assert found["mu_min"] == pytest.approx(mu, rel=1e-4)
    assert found["mu_min_ghz"] == pytest.approx(frequency / 1e9, rel=1e-4)
    assert found["mu_min_ghz"] == pytest.approx(2.25, rel=0.01)
    assert found["mu_min"] == pytest.approx(1.2, abs=0.01)


# noise figure

@pytest.mark.parametrize("corner, factor", [(ROOM, 10.0), (COLD, 1 + 9 * 233.15 / 290)])
def test_nf_of_a_matched_attenuator(tmp_path, corner, factor):
    """A matched 10 dB pad has F = 1 + (L - 1) T / 290 K: 10 dB at 290 K and 9.16 dB at -40 C."""
    found = bench.run(BENCHES / "lna_noise.sp", [CASES / "pad_10db.spice"], corner, tmp_path, ["nf_db"], INCLUDES)
    print(f"  pad at {corner.temp:g} C: NF {found['nf_db']:.4f} dB, by hand {10 * math.log10(factor):.4f} dB")
    assert found["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)


# power

def dc_with(tmp_path, corner, extra=""):
    """The dc bench on the LNA cell, printing the supply and VB currents too, with extra lines in the testbench."""
    text = (BENCHES / "lna_dc.sp").read_text().replace("print power_mw",
                                                       "set numdgt=12\nprint i(vsup) i(vbulk)\nprint power_mw", 1)
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "lna_dc.sp"
    deck.write_text(text.replace("XDUT rfin", f"{extra}XDUT rfin", 1))
    names = ["power_mw", "i(vsup)", "i(vbulk)"]
    return bench.run(deck, [ROOT / "cells" / "lna.spice"], corner, tmp_path / "run", names, INCLUDES)


def test_power_is_vdd_times_the_supply_current(tmp_path):
    """The dc bench's power against the supply and VB currents that the same operating point prints, once as
    it is and once with 1 kohm from VB to ground, whose 0.09 mW the VB term must carry with the right sign."""
    config = load("wsn-0v6-fbb")
    corner = config.corners[0]
    for extra, name in (("", "as it is"), ("RVBLOAD vb 0 1k\n", "with 1 kohm on VB")):
        found = dc_with(tmp_path / str(len(extra)), corner, extra)
        by_hand = (corner.vdd * -found["i(vsup)"] + config.vb * -found["i(vbulk)"]) * 1e3
        print(f"  {name}: power {found['power_mw']:.5f} mW, VDD x I + VB x I_VB {by_hand:.5f} mW")
        assert found["power_mw"] == pytest.approx(by_hand, rel=1e-6)
        if extra:
            assert -found["i(vbulk)"] == pytest.approx(config.vb / 1e3, rel=1e-3)
        else:
            plain = found["power_mw"]

    # the batch deck's power of the same sizing at the same corner
    sizing = netlist.read_sizing(netlist.sizing_path(config))
    deck = batch.evaluate(config, [sizing], tmp_path / "batch", workers=1, points=config.points[:1],
                          compression=False)[0]["tt"]
    print(f"  batch deck: power {deck.figures['power_mw']:.5f} mW against the bench's {plain:.5f} mW")
    assert deck.figures["power_mw"] == pytest.approx(plain, rel=1e-4)


def test_batch_deck_against_the_plain_benches(tmp_path):
    """The batch deck's noise figure, reference figures and S-parameters of the sizing at slow_cold against the
    plain noise, dc and sp benches of sign-off."""
    config = load("wsn-0v6-fbb")
    corner = config.corners[1]
    sizing = netlist.read_sizing(netlist.sizing_path(config))
    deck = batch.evaluate(config, [sizing], tmp_path / "batch", workers=1, points=config.points[1:2],
                          compression=False)[0][corner.name]
    assert not deck.failed, deck.failure
    cell = [ROOT / "cells" / "lna.spice"]
    plain = bench.run(BENCHES / "lna_noise.sp", cell, corner, tmp_path / "noise", ["nf_db"], INCLUDES)
    plain |= bench.run(BENCHES / "lna_dc.sp", cell, corner, tmp_path / "dc", ["iout_ua", "bias_margin_mv",
                                                                            "ibias_room_mv"], INCLUDES)
    plain |= bench.run(BENCHES / "lna_sp.sp", cell, corner, tmp_path / "sp", ["s21_db", "s11_db", "mu_min"], INCLUDES)
    for name, value in plain.items():
        print(f"  {name}: batch {deck.figures[name]:.6g}, bench {value:.6g}")
    for name in ("nf_db", "s21_db", "s11_db"):
        assert deck.figures[name] == pytest.approx(plain[name], abs=0.01)
    for name in ("iout_ua", "bias_margin_mv", "ibias_room_mv"):
        assert deck.figures[name] == pytest.approx(plain[name], rel=1e-3)

    # the batch deck reads mu at 95.5 MHz, below the bench's first point at 0.1 GHz, where mu is least
    assert plain["mu_min"] - 0.003 < deck.figures["mu_min"] <= plain["mu_min"]


def test_fom_of_a_matched_attenuator(tmp_path):
    """The 10 dB pad at 290 K with 1 kohm on VB: G = 0.1 and F - 1 = 9, and the power is its 2 kohm supply load
    behind the bond wire's 0.5 ohm, plus 0.3 V over 1 kohm."""
    deck = tmp_path / "lna_fom.sp"
    deck.write_text((BENCHES / "lna_fom.sp").read_text().replace("XDUT rfin", "RVBLOAD vb 0 1k\nXDUT rfin", 1))
    names = ["fom_per_mw", "gain_db", "nf_db", "power_mw"]
    found = bench.run(deck, [CASES / "pad_10db.spice"], ROOM, tmp_path / "run", names, INCLUDES)
    by_hand = (ROOM.vdd ** 2 / (2e3 + 0.5) + 0.3 * 0.3e-3) * 1e3
    print(f"  pad: gain {found['gain_db']:.4f} dB, NF {found['nf_db']:.4f} dB, power {found['power_mw']:.5f} mW "
          f"(by hand {by_hand:.5f}), FOM {found['fom_per_mw']:.4f} per mW")
    assert found["gain_db"] == pytest.approx(-10.0, abs=0.01)
    assert found["nf_db"] == pytest.approx(10.0, abs=0.01)
    assert found["power_mw"] == pytest.approx(by_hand, rel=1e-4)
    assert found["fom_per_mw"] == pytest.approx(0.1 / (9 * found["power_mw"]), rel=1e-4)


# the bench runner

def test_bench_that_prints_no_figure_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="printed 0 values of gain_db"):
        bench.run(BENCHES / "lna_noise.sp", [CASES / "pad_10db.spice"], ROOM, tmp_path, ["gain_db"], INCLUDES)


def test_bench_with_an_ngspice_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run(BENCHES / "lna_dc.sp", [CASES / "pad_10db.spice"], ROOM, tmp_path, ["power_mw"], INCLUDES)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no bench"):
        bench.run(BENCHES / "lna_nothing.sp", [CASES / "pad_10db.spice"], ROOM, tmp_path, ["nf_db"], INCLUDES)


def test_benches_name_the_figures_of_the_rows():
    limits = (ROOT / "signoff" / "lna.limits.toml").read_text()
    config = (ROOT / "signoff" / "lna.toml").read_text()
    for figure in re.findall(r'^figure = "(\w+)\.(\w+)"', limits, re.M):
        bench_name, name = figure
        if bench_name in ("p1db", "iip3"):
            continue
        deck = re.search(rf'name = "{bench_name}"\ndeck = "(\S+)"', config)[1]
        assert re.search(rf"^print .*\b{name}\b", (ROOT / deck).read_text(), re.M), f"{deck} prints no {name}"
