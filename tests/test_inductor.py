"""Spiral model tests"""

import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kasol import inductor, spiral_table
from kasol.inductor import Spiral, SpiralError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models/inductor2.lib"
TABLE = ROOT / "models/inductor2_legal.csv"
DEFAULT = Spiral(5, 2.1, 84.8, 3)
LOW, HIGH = 1e6, 2.4e9


def hand(temp=27.0):
    """The default spiral worked by hand from the sources' numbers: (Rdc, Lwheeler, F, x, tc1) in ohm, H, -, -, 1/K."""
    # Wheeler: dout = 84.8 + 30 + 8.4 = 123.2 um, davg = 104.0 um, rho = 38.4 / 208.0 = 0.184615
    mu0 = 4e-7 * math.pi
    wheeler = 2.25 * mu0 * 9 * 104.0e-6 / (1 + 3.55 * 38.4 / 208.0)  # 1.59871 nH

    # TopMetal2 turns of 89.8, 104.0 and 118.2 um across flats, 1033.88 um long in all
    length = 8 * (math.sqrt(2) - 1) * (89.8 + 104.0 + 118.2)
    topmetal2 = 0.011 * length / 5  # 2.27453 ohm

    # TopMetal1 leads of 30 + 2 x 7.1 + 2.5 = 46.7 um and two underpasses of 15.911 um, then 6 arrays of 2 x 2 vias
    underpass = (1 + math.sqrt(2)) * 5 + (2 * math.sqrt(2) - 1) * 2.1
    topmetal1 = 0.018 * (2 * 46.7 + 2 * underpass) / 5  # 0.45080 ohm
    topvia2 = 1.1 * 6 / 4  # 1.65 ohm
    rdc = topmetal2 + topmetal1 + topvia2  # 4.37533 ohm
    tc1 = (topmetal2 * 3800e-6 + (topmetal1 + topvia2) * 3700e-6) / rdc  # 3751.99 ppm/K

    # skin factor: delta = 1.86626 um at 2.4 GHz and 1.31964 um at 4.8 GHz
    factors = []
    for frequency in (2.4e9, 4.8e9):
        ratio = 3e-6 / math.sqrt(0.011 * 3e-6 / (math.pi * frequency * mu0))
        factors.append(ratio / (1 - math.exp(-ratio)))  # 2.01035, 2.53429
    growth = (factors[1] - 1) / (factors[0] - 1)
    x = math.sqrt((4 - growth) / (4 * (growth - 1)))  # 1.09374
    return rdc * (1 + tc1 * (temp - 27)), wheeler, factors[0], x, tc1


def expected(temp=27.0):
    """(R, L) at 1 MHz and at 2.4 GHz by hand; the low-frequency inductance adds x (F - 1) Rdc / omega."""
    rdc, wheeler, factor, x, _tc1 = hand(temp)
    omega = 2 * math.pi * 2.4e9
    if temp == 27.0:
        return {"low": (rdc, wheeler + x * (factor - 1) * rdc / omega), "high": (factor * rdc, wheeler)}
    return {"low": (rdc, None), "high": (None, None)}


def ngspice(folder, spiral, temp, sub="0", params=""):
    """Z of the model with 1 A into LA, LB grounded and SUB on the given node: {"low": (R, L), "high": (R, L)}."""
    deck = folder / f"z_{temp:g}.sp"
    deck.write_text("\n".join([
        "* inductor2 impedance", f".include {MODEL}", f".param {params}" if params else "", f".temp {temp:g}",
        "IIN 0 la dc 0 ac 1",
        f"XL la 0 {sub} inductor2 w={spiral.w:g}u s={spiral.s:g}u d={spiral.d:g}u nr_r={spiral.nr_r}",
        ".control", "set num_threads=1",
        f"ac lin 1 {LOW:g} {LOW:g}", "let re_low = real(v(la))", "let im_low = imag(v(la))", "print re_low im_low",
        f"ac lin 1 {HIGH:g} {HIGH:g}", "let re_high = real(v(la))", "let im_high = imag(v(la))",
        "print re_high im_high", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(done.stdout[-2000:], done.stderr[-2000:])
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    found = {}
    for name, frequency in (("low", LOW), ("high", HIGH)):
        assert f"re_{name}" in values and f"im_{name}" in values, f"ngspice printed no impedance at {frequency:g} Hz"
        found[name] = (float(values[f"re_{name}"]), float(values[f"im_{name}"]) / (2 * math.pi * frequency))
    return found


def twin(spiral, temp):
    found = {}
    for name, frequency in (("low", LOW), ("high", HIGH)):
        z = inductor.impedance(spiral, frequency, temp)
        found[name] = (z.real, z.imag / (2 * math.pi * frequency))
    return found


def close(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# model against the twin and the hand calculation

@pytest.mark.parametrize("temp", [27.0, 85.0])
def test_model_twin_and_hand_agree(tmp_path, temp):
    spice, python, by_hand = ngspice(tmp_path, DEFAULT, temp), twin(DEFAULT, temp), expected(temp)
    for name, tolerance in (("low", 0.02), ("high", 0.03)):
        for index, quantity in enumerate(("R", "L")):
            reference = by_hand[name][index]
            print(f"  {name} {quantity} at {temp:g} C: ngspice {spice[name][index]:.5g}, twin {python[name][index]:.5g}, "
                  f"hand {reference}")
            assert close(spice[name][index], python[name][index], tolerance), \
                f"{name} {quantity}: ngspice {spice[name][index]:.5g} against twin {python[name][index]:.5g}"
            if reference is not None:
                assert close(spice[name][index], reference, tolerance), \
                    f"{name} {quantity}: ngspice {spice[name][index]:.5g} against hand {reference:.5g}"


@pytest.mark.parametrize("spiral", [Spiral(4, 2.1, 60, 1), Spiral(5, 2.1, 90.02, 2), Spiral(10, 2.1, 160.06, 4),
                                    Spiral(3, 3, 70.14, 8)])
def test_model_and_twin_agree_over_the_range(tmp_path, spiral):
    spice, python = ngspice(tmp_path, spiral, 85.0), twin(spiral, 85.0)
    for name in ("low", "high"):
        print(f"  {spiral} {name}: ngspice {spice[name]}, twin {python[name]}")
        assert close(spice[name][0], python[name][0], 1e-4) and close(spice[name][1], python[name][1], 1e-4)


def test_model_runs_with_sub_open(tmp_path):
    spice, grounded = ngspice(tmp_path, DEFAULT, 27.0, sub="open"), twin(DEFAULT, 27.0)
    assert close(spice["high"][0], grounded["high"][0], 1e-4) and close(spice["high"][1], grounded["high"][1], 1e-4)


def test_model_takes_the_metal_from_the_testbench(tmp_path):
    # at the process maxima: 2.27453 x 14.5 / 11 + 0.45080 x 21 / 18 + 1.65 x 2.2 / 1.1 = 6.82418 ohm
    spice = ngspice(tmp_path, DEFAULT, 27.0, params="rsh_tm2=14.5e-3 rsh_tm1=21e-3 r_tv2=2.2")
    by_hand = 2.27453 * 14.5 / 11 + 0.45080 * 21 / 18 + 1.65 * 2.2 / 1.1
    print(f"  DC resistance {spice['low'][0]:.5f} ohm, hand {by_hand:.5f} ohm")
    assert close(spice["low"][0], by_hand, 1e-4)
    assert spice["low"][0] > 1.5 * hand()[0]


def test_hand_numbers():
    rdc, wheeler, factor, x, tc1 = hand()
    assert (round(rdc, 4), round(wheeler * 1e9, 4), round(factor, 4), round(x, 4)) == (4.3753, 1.5987, 2.0103, 1.0937)
    assert round(tc1 * 1e6, 1) == 3752.0


def test_twin_quality_at_design_frequency():
    rdc, wheeler, factor, _x, _tc1 = hand()
    omega = 2 * math.pi * 2.4e9
    assert close(inductor.series_inductance(DEFAULT), wheeler, 1e-9)
    assert close(inductor.quality(DEFAULT), omega * wheeler / (factor * rdc), 1e-9)


# temperature

def test_temperature_raises_every_part_by_its_coefficient():
    cold, hot = inductor.resistance_parts(DEFAULT), inductor.resistance_parts(DEFAULT, 85)
    for name, coefficient in (("topmetal2", 3800e-6), ("topmetal1", 3700e-6), ("topvia2", 3700e-6)):
        print(f"  {name}: {cold[name]:.4f} ohm at 27 C, {hot[name]:.4f} ohm at 85 C")
        assert close(hot[name], cold[name] * (1 + coefficient * 58), 1e-12)
    assert close(inductor.resistance(DEFAULT, 85), hand(85)[0], 1e-9)
    assert inductor.resistance(DEFAULT, -40) < inductor.resistance(DEFAULT) < inductor.resistance(DEFAULT, 85)


# geometry against the drawing

@pytest.mark.parametrize("w, s, nr_r, d_asked, d", [(5, 2.1, 3, 60, 84.8), (8, 3, 4, 15.48, 132.33), (4, 2.1, 1, 60, 60.0)])
def test_winding_length_and_vias_against_the_drawing(layout, w, s, nr_r, d_asked, d):
    cell = spiral_table.draw(layout, w, s, nr_r, d_asked)
    spiral = inductor.measure(layout, cell)
    assert spiral == Spiral(w, s, d, nr_r)
    _area, length = spiral_table.winding(layout, cell, spiral)
    formula = inductor.winding_length(spiral)
    vias = db.Region(cell.begin_shapes_rec(layout.layer(133, 0))).count()
    print(f"  {spiral}: drawn {length:.1f} um, formula {formula:.1f} um ({(formula / length - 1) * 100:+.1f} %), "
          f"{vias} TopVia2")
    assert close(formula, length, 0.05)
    assert vias == inductor.via_arrays(spiral) * inductor.vias_per_array(spiral)


def test_measure_reads_the_clamped_diameter(layout):
    cell = spiral_table.draw(layout, 5, 2.1, 3, 60)
    spiral = inductor.measure(layout, cell)
    assert (spiral.d, round(spiral.dout, 3)) == (84.8, 123.2)


# capacitance

def test_capacitance_against_hand():
    # 5 um x 1033.88 um = 5169.39 um2 at 3.233 aF/um2, and an outline of 8 tan(22.5 deg) (123.2 + 84.8) um
    # = 689.25 um at 5.0 aF/um
    by_hand = (5169.385 * 3.233 + 689.25 * 5.0) * 1e-18
    estimate = inductor.winding_capacitance(DEFAULT)
    print(f"  estimate {estimate * 1e15:.2f} fF, hand {by_hand * 1e15:.2f} fF")
    assert close(estimate, by_hand, 1e-5)
    assert round(by_hand * 1e15, 2) == 20.16


# refused input

@pytest.mark.parametrize("w, s, d, nr_r, message", [
    (5, 2.1, 84.8, 0, "not a positive number of turns"),
    (5, 2.1, 84.8, -2, "not a positive number of turns"),
    (5, 2.1, 84.8, 2.5, "not a whole number of turns"),
    (5, 2.1, 84.8, "3", "not a whole number of turns"),
    (5, 2.1, 84.8, True, "not a whole number of turns"),
    (5, 2.1, 84.8, math.nan, "not a whole number of turns"),
    (0, 2.1, 84.8, 3, "w=0 is not positive"),
    (5, -2.1, 84.8, 3, "s=-2.1 is not positive"),
    ("5u", 2.1, 84.8, 3, "w='5u' is not a number"),
    (5, 2.1, math.inf, 3, "d=inf is not a number"),
    (5, None, 84.8, 3, "s=None is not a number"),
])
def test_garbled_spiral_is_refused(w, s, d, nr_r, message):
    with pytest.raises(SpiralError, match=re.escape(message)):
        Spiral(w, s, d, nr_r)


def test_whole_float_turns_are_accepted():
    assert Spiral(5, 2.1, 84.8, 3.0).nr_r == 3


def test_ladder_refuses_a_spiral_with_no_main_inductance():
    with pytest.raises(SpiralError, match="no main inductance"):
        inductor.ladder(Spiral(3, 2.1, 20, 2))


# table lookup

def test_lookup_finds_a_committed_row():
    row = inductor.lookup(TABLE, DEFAULT)
    assert (row.d_asked, row.spiral) == (15.48, DEFAULT)


def test_lookup_of_an_unknown_row_names_the_file():
    with pytest.raises(SpiralError, match=re.escape(f"{TABLE}: no legal inductor2 with w=5 s=2.1 d=84.7 nr_r=3")):
        inductor.lookup(TABLE, Spiral(5, 2.1, 84.7, 3))


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(SpiralError, match=re.escape(f"{tmp_path / 'none.csv'}: no such file")):
        inductor.load_table(tmp_path / "none.csv")


def garble(tmp_path, change):
    """A copy of the committed table's first three rows, changed by a function of its lines."""
    lines = TABLE.read_text().splitlines()[:5]
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "the first line does not say the table is generated"),
    (lambda lines: lines[:1] + [lines[1].replace("l_nh", "l_ph")] + lines[2:], "columns are"),
    (lambda lines: lines[:2], "no rows"),
    (lambda lines: lines + [lines[-1]], "line 6 repeats"),
    (lambda lines: lines + [lines[-1].rsplit(",", 1)[0]], "line 6 has 11 fields"),
    (lambda lines: lines + ["5,2.1x,3,15.48,84.800,123.200,1,1,1,1,1,1"], "line 6 is garbled"),
    (lambda lines: lines + ["5,nan,3,15.48,84.800,123.200,1,1,1,1,1,1"], "line 6 is garbled"),
    (lambda lines: lines + ["5,2.1,3,15.48,84.800,123.200,1,1,inf,1,1,1"], "line 6 is garbled"),
    (lambda lines: lines + ["5,2.1,2.5,15.48,84.800,118.000,1,1,1,1,1,1"], "line 6 is garbled (nr_r=2.5"),
    (lambda lines: lines + ["5,2.1,3,15.48,84.800,124.000,1,1,1,1,1,1"], "line 6 has dout=124"),
])
def test_garbled_table_is_an_error(tmp_path, change, message):
    path = garble(tmp_path, change)
    with pytest.raises(SpiralError, match=re.escape(f"{path}: {message}")):
        inductor.load_table(path)
