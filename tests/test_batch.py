"""Batch ngspice tests"""

import math
import re
import shutil
from dataclasses import replace

import pytest

from kasol import batch, netlist, spice
from kasol.config import ROOT, load

CASES = ROOT / "tests" / "cases" / "batch"
FBB = "wsn-0v6-fbb"
VDD = 0.6

# garbled logs: the candidates that must fail and words of their reason
GARBLED = {
    "figure_not_a_number": ([1], "figure vn is no number"),
    "figure_twice": ([1], "2 values of vn"),
    "no_figure": ([1], "no figure vn"),
    "stopped_inside": ([1], "the run stopped inside the candidate"),
    "node_out_of_range": ([1], "node n at 1e+09 V lies outside -0.1 to 0.7 V"),
    "no_node": ([1], "no node voltage printed"),
    "markers_out_of_order": ([0, 1], "marker lines out of order"),
    "error_outside": ([0, 1], "ngspice error outside the candidates: Error: unknown subckt"),
    "gmin_failed": ([1], "gmin stepping failed"),
    "transient_op": ([1], "fell back to transient op"),
    "error_inside": ([1], "ngspice error: Error: no such vector vn"),
}


def read(name, indices=(0, 1)):
    return batch.read_run(CASES / name, list(indices), VDD, figures=("vn",))


# reading logs

def test_healthy_log_gives_both_values():
    found = read("healthy.out")
    assert [found[index].figures for index in (0, 1)] == [{"vn": 0.2}, {"vn": 0.3}]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_log_fails_its_candidates(name):
    failing, words = GARBLED[name]
    found = read(f"garbled_{name}.out")
    print(f"  {name}: " + "; ".join(f"{index}: {result.failure}" for index, result in found.items()))
    for index, result in found.items():
        if index in failing:
            assert result.failed and not result.figures and words in result.failure
        else:
            assert not result.failed and result.figures == {"vn": 0.2}


@pytest.mark.parametrize("node", ["n", "xdut.m1"])
@pytest.mark.parametrize("value, fails", [(VDD + 0.1 + 1e-6, True), (VDD + 0.1 - 1e-6, False),
                                          (-0.1 - 1e-6, True), (-0.1 + 1e-6, False)])
def test_node_just_past_either_rail_fails(node, value, fails):
    lines = ["kasol candidate nodes begin", "a = 0.3", f"{node} = {value:.9e}", "vsup#branch = -8e-4",
             "kasol candidate nodes end", "vn = 1.0"]
    assert batch.read_candidate(lines, VDD, ("vn",)).failed == fails


def test_missing_run_folder_log_or_exit_fails_every_candidate(tmp_path):
    found = batch.read_run(tmp_path / "gone" / "batch.log", [0, 1], VDD)
    assert all(result.failed and "no run folder" in result.failure for result in found.values())
    found = batch.read_run(tmp_path / "batch.log", [0, 1], VDD)
    assert all(result.failed and "no log batch.log" in result.failure for result in found.values())
    shutil.copy(CASES / "healthy.out", tmp_path / "batch.log")
    found = batch.read_run(tmp_path / "batch.log", [0, 1], VDD, returncode=1, figures=("vn",))
    assert all(result.failed and "ngspice exited with 1" in result.failure for result in found.values())
    found = batch.read_run(tmp_path / "batch.log", [0, 1, 2], VDD, figures=("vn",))
    assert found[2].failed and found[2].failure == "no output" and not found[1].failed


def test_run_folder_lost_before_reading_fails_its_candidates(hand_sizing, tmp_path, monkeypatch):
    config = load(FBB)

    def lose_slow_cold(paths, workers):
        codes = real_run(paths, workers)
        shutil.rmtree(next(path.parent for path in paths if path.parent.name.startswith("slow_cold")))
        return codes

    real_run = batch.run_decks
    monkeypatch.setattr(batch, "run_decks", lose_slow_cold)
    found = batch.evaluate(config, [hand_sizing], tmp_path / "runs", workers=2, points=corners(config),
                           compression=False)[0]
    assert found["slow_cold"].failed and "no run folder" in found["slow_cold"].failure
    assert not found["tt"].failed and not found["fast_hot"].failed


def corners(config):
    """The specification's corners alone, for tests that need no further point."""
    return [point for point in config.points if point.specified]


# failing decks run through spicelib

def run_case(name, tmp_path, indices):
    deck = tmp_path / name / "batch.sp"
    deck.parent.mkdir()
    shutil.copy(CASES / name, deck)
    code = batch.run_decks([deck], 1)[0]
    return batch.read_run(deck.with_suffix(".log"), indices, VDD, code, figures=("vn",))


def test_singular_deck_fails(tmp_path):
    found = run_case("singular.sp", tmp_path, [0])
    print(f"  singular: {found[0].failure}")
    assert found[0].failed and "singular matrix" in found[0].failure

    # without its warnings, the printed node voltage still fails it
    log = tmp_path / "singular.sp" / "batch.log"
    kept = [line for line in log.read_text().splitlines() if not batch.ANY_TROUBLE.search(line)]
    log.write_text("\n".join(kept) + "\n")
    found = batch.read_run(log, [0], VDD, figures=("vn",))
    print(f"  singular without warnings: {found[0].failure}")
    assert found[0].failed and "lies outside" in found[0].failure


def test_nearly_floating_node_fails_only_its_candidate(tmp_path):
    found = run_case("floating.sp", tmp_path, [0, 1])
    print(f"  floating: {found[1].failure}")
    assert found[0].figures == {"vn": pytest.approx(0.2)}
    assert found[1].failed and "node n at 2e+11 V lies outside" in found[1].failure


def test_missing_ngspice_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(batch.Ngspice, "is_available", classmethod(lambda cls: False))
    deck = tmp_path / "batch.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(batch.BatchError, match="ngspice is not on PATH"):
        batch.run_decks([deck], 1)


# the LNA in batch decks

@pytest.fixture(scope="module")
def hand_sizing():
    return netlist.read_sizing(ROOT / "designs" / FBB / "hand.toml")


def quarter(sizing):
    return replace(sizing, sizes=dict(sizing.sizes, w1_um=sizing.sizes["w1_um"] / 4))


def test_deck_reads_the_design_point_and_the_band_of_the_sp_bench(hand_sizing):
    """S-parameters at the design frequency, and mu over the sp bench's band of 0.1 to 10 GHz, both edges on it."""
    config = load(FBB)
    text = batch.deck_text(config, config.points[0], [(0, *batch.parameters(hand_sizing))], "test deck")
    design = re.search(r"^sp lin 1 (\S+) (\S+)$", text, re.M)
    band = re.search(r"^sp dec (\d+) (\S+) (\S+)$", text, re.M)
    bench = re.search(r"^sp dec \d+ (\S+) (\S+)$", (ROOT / "benches" / "lna_sp.sp").read_text(), re.M)
    print(f"  design point {design.groups()}, band {band.groups()}, the sp bench's band {bench.groups()}")
    assert [float(value) for value in design.groups()] == [config.frequency] * 2
    assert [float(value) for value in band.groups()[1:]] == [spice.number(value) for value in bench.groups()]
    assert [float(value) for value in band.groups()[1:]] == list(batch.BAND_HZ)


def test_deck_sets_later_candidates_by_alterparam(hand_sizing):
    config = load(FBB)
    indexed = [(index, *batch.parameters(sizing)) for index, sizing in enumerate([hand_sizing, quarter(hand_sizing)])]
    text = batch.deck_text(config, config.points[1], indexed, "test deck")
    control = text.split(".control\n", 1)[1]
    first, second = control.split("kasol candidate 1 begin")
    assert "reset" not in first and "alterparam" not in first
    changed = {line for line in second.splitlines() if line.startswith("alterparam")}
    assert changed == {f"alterparam {name} = {indexed[1][1][name]}" for name in ("m1_w", "m1_ng", "mr1_w", "mr1_ng")}
    assert ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs\n.temp -40" in text
    assert "m=" not in text


def resized(sizing, **sizes):
    return replace(sizing, sizes=dict(sizing.sizes, **sizes))


def test_batch_agrees_with_one_run_per_candidate(hand_sizing, tmp_path):
    """Candidates with and without CEX and CSH, with four CD, and a return to the first, at every corner: the batch
    decks against fresh runs, and the hand point against its budget."""
    config = load(FBB)
    candidates = [hand_sizing, quarter(hand_sizing), resized(hand_sizing, cex_pf=0.3), resized(hand_sizing, csh_pf=0.0),
                  resized(hand_sizing, cd_pf=30.0, w2_um=250.0), resized(hand_sizing, cex_pf=0.3, csh_pf=0.0),
                  hand_sizing]
    grouped = batch.evaluate(config, candidates, tmp_path / "batch", workers=2, points=corners(config),
                             compression=False)
    alone = batch.evaluate(config, candidates, tmp_path / "single", workers=2, per_deck=1, points=corners(config),
                           compression=False)
    assert len(list((tmp_path / "batch").glob("tt_*"))) == 5
    for index in range(len(candidates)):
        for corner in config.corners:
            together, single = grouped[index][corner.name], alone[index][corner.name]
            assert not together.failed and not single.failed, (together.failure, single.failure)
            for name, value in together.figures.items():
                assert value == pytest.approx(single.figures[name], rel=1e-6, abs=1e-9), (index, corner.name, name)

    # the quarter-width M1 loses the match, and the hand point's stages follow their replicas at tt
    tt = {index: grouped[index]["tt"].figures for index in (0, 1)}
    print(f"  tt: S11 {tt[0]['s11_db']:.2f} dB at the hand point and {tt[1]['s11_db']:.2f} dB with M1 / 4, "
          f"power {tt[0]['power_mw']:.4f} mW, replica error {tt[0]['mirror_error_m1_pct']:.2f} %")
    assert tt[0]["s11_db"] < -10 < tt[1]["s11_db"]
    assert abs(tt[0]["mirror_error_m1_pct"]) < config.budget.replica_error_pct
    assert tt[0]["design_ghz"] == pytest.approx(config.frequency / 1e9, rel=1e-9)
    assert grouped[6] == grouped[0] and grouped[2]["tt"].figures["s11_db"] > -10


def test_candidate_that_cannot_be_drawn_fails_before_the_deck(hand_sizing, tmp_path):
    config = load(FBB)
    spirals = dict(hand_sizing.spirals, ld2=batch.inductor.Spiral(1.5, 2.1, 130.08, 5))
    candidates = [hand_sizing, replace(hand_sizing, spirals=spirals), hand_sizing]
    found = batch.evaluate(config, candidates, tmp_path, workers=2, points=corners(config), compression=False)
    assert all(result.failed and "not drawn" in result.failure for result in found[1].values())
    assert found[0] == found[2] and not any(result.failed for result in found[0].values())


def test_candidates_after_a_failed_reset_run_again(hand_sizing, tmp_path, monkeypatch):
    """A spiral that the model cannot hold makes reset fail, which would leave every later candidate without a
    circuit; they run again in a deck of their own."""
    config = load(FBB)
    monkeypatch.setattr(batch.netlist, "check_spirals", lambda sizing, table: None)
    spirals = dict(hand_sizing.spirals, ld2=batch.inductor.Spiral(1.5, 2.1, 130.08, 5))
    candidates = [hand_sizing, replace(hand_sizing, spirals=spirals), hand_sizing, quarter(hand_sizing)]
    found = batch.evaluate(config, candidates, tmp_path, workers=2, points=corners(config), compression=False)
    print("  " + "; ".join(f"{index}: {corners['tt'].failure}" for index, corners in enumerate(found)))
    assert all(result.failed for result in found[1].values())
    assert found[2] == found[0] and not any(result.failed for result in found[3].values())
    assert found[3]["tt"].figures["s11_db"] > -10


def test_run_folder_keeps_what_is_not_a_deck(hand_sizing, tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    batch.evaluate(load(FBB), [hand_sizing], tmp_path, workers=2, points=corners(load(FBB)), compression=False)
    assert (tmp_path / "notes.txt").read_text() == "kept\n"


def test_stability_factor_against_the_sweep(hand_sizing, tmp_path):
    """mu_min and S21 of the deck against the same sweep written out and worked in Python."""
    config = load(FBB)
    corner = config.corners[0]
    indexed = [(0, *batch.parameters(hand_sizing))]
    text = batch.deck_text(config, config.points[0], indexed, "stability check", compression=False)
    sweep_line = next(line for line in text.splitlines() if line.startswith("sp dec"))
    text = text.replace(sweep_line, sweep_line + "\nwrdata sweep.txt S_1_1 S_1_2 S_2_1 S_2_2", 1)
    design_line = next(line for line in text.splitlines() if line.startswith("sp lin"))
    text = text.replace(design_line, design_line + "\nwrdata design.txt S_2_1", 1)
    deck = tmp_path / "run" / "batch.sp"
    deck.parent.mkdir()
    deck.write_text(text)
    code = batch.run_decks([deck], 1)[0]
    result = batch.read_run(deck.with_suffix(".log"), [0], corner.vdd, code)[0]
    assert not result.failed, result.failure

    # work mu from the written S-parameters
    rows = [[float(word) for word in line.split()] for line in (deck.parent / "sweep.txt").read_text().splitlines()]
    points = []
    for row in rows:
        # wrdata writes frequency, real and imaginary part for each vector
        frequency = row[0]
        s11, s12, s21, s22 = (complex(row[3 * k + 1], row[3 * k + 2]) for k in range(4))
        delta = s11 * s22 - s12 * s21
        mu = (1 - abs(s11) ** 2) / (abs(s22 - s11.conjugate() * delta) + abs(s12 * s21))
        points.append((frequency, mu, s21))
    # the sweep is the band, from 0.1 to 10 GHz
    assert points[0][0] == pytest.approx(batch.BAND_HZ[0], rel=1e-9)
    assert points[-1][0] == pytest.approx(batch.BAND_HZ[1], rel=1e-9)
    frequency, mu, _ = min(points, key=lambda point: point[1])
    row = [float(word) for word in (deck.parent / "design.txt").read_text().split()]
    design = (row[0], complex(row[1], row[2]))
    print(f"  mu_min {result.figures['mu_min']:.6f} at {result.figures['mu_min_ghz']:.4f} GHz, Python {mu:.6f} at "
          f"{frequency / 1e9:.4f} GHz; S21 {result.figures['s21_db']:.3f} dB, Python "
          f"{20 * math.log10(abs(design[1])):.3f} dB at {design[0] / 1e9:g} GHz")
    assert result.figures["mu_min"] == pytest.approx(mu, rel=1e-5)
    assert result.figures["mu_min_ghz"] == pytest.approx(frequency / 1e9, rel=1e-6)
    assert design[0] == config.frequency
    assert result.figures["s21_db"] == pytest.approx(20 * math.log10(abs(design[1])), abs=1e-4)


# the command line

def test_batch_command_prints_every_row_it_measures(capsys):
    from kasol import cli
    status = cli.main(["batch", FBB, "--workers", "2"])
    out = capsys.readouterr().out
    missed = re.findall(r"^(\w+) .* (?:missed|failed)$", out, re.M)
    print(f"  exit {status}, binding rows missed: {missed}")
    assert status == (1 if missed else 0)
    for row in ("s21", "s11", "power", "mu", "ibulk"):
        assert re.search(rf"^{row} +[<>]= ", out, re.M), row
    assert re.search(r"^nf +<= 6 ", out, re.M)
    assert not re.search(r"^(s21_mc|ip1db) ", out, re.M)
    assert re.search(r"^not judged by the batch decks, but by signoff run: .*\bip1db\b.*\bs21_mc\b", out, re.M)


def test_batch_command_fails_on_a_failed_corner(monkeypatch, capsys):
    from kasol import cli

    def singular(config, candidates, folder, workers=2, per_deck=None, progress=print):
        return [{point.name: batch.failed("singular matrix") if point.name == "slow_cold"
                 else batch.Result({name: 1.0 for name in batch.FIGURES}) for point in config.points}]

    monkeypatch.setattr(batch, "evaluate", singular)
    assert cli.main(["batch", FBB]) == 1
    out = capsys.readouterr().out
    assert "slow_cold: failed, singular matrix" in out
    assert re.search(r"^s21 +>= 12 +failed  slow_cold +failed$", out, re.M)


def test_batch_command_names_every_point_in_full(monkeypatch, capsys):
    from kasol import cli

    def fixed(config, candidates, folder, workers=2, per_deck=None, progress=print):
        return [{point.name: batch.Result({name: 1.0 for name in batch.FIGURES}) for point in config.points}]

    monkeypatch.setattr(batch, "evaluate", fixed)
    cli.main(["batch", FBB])
    out = capsys.readouterr().out
    header = next(line for line in out.splitlines() if line.startswith("figure "))
    names = [point.name for point in load(FBB).points]
    print(f"  {header}")
    assert header.split()[1:] == names
    assert max(len(name) for name in names) > 12


@pytest.mark.parametrize("s21, status", [(12.0, 0), (11.999, 1)])
def test_batch_command_marks_a_missed_row(monkeypatch, capsys, s21, status):
    from kasol import cli
    figures = {name: 1.0 for name in batch.FIGURES}
    figures.update(s21_db=14.0, s11_db=-15.0, s22_db=-15.0, power_mw=0.5, mu_min=1.001, ibulk_ua=0.1)

    def fixed(config, candidates, folder, workers=2, per_deck=None, progress=print):
        return [{point.name: batch.Result(dict(figures, s21_db=s21) if point.name == "fast_hot" else figures)
                 for point in config.points}]

    monkeypatch.setattr(batch, "evaluate", fixed)
    assert cli.main(["batch", FBB]) == status
    out = capsys.readouterr().out
    assert re.search(rf"^s21 +>= 12 +{s21:g}  fast_hot +{'met' if status == 0 else 'missed'}$", out, re.M)
