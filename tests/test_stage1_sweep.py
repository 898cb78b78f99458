"""Stage-1 sweep tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kasol.study import stage1_sweep as sweep

GOOD = {"mirror_error_pct": 1.0, "vds1_mv": 150.0, "ibias_room_mv": 200.0, "ft_ghz": 3.0, "gm_ms": 5.0,
        "margin1_mv": 10.0, "margin_r1_mv": 10.0}


def figures(**changes):
    """Every corner at GOOD, with CORNER_FIGURE=value changes."""
    result = {f"{corner[0]}.{key}": value for corner in sweep.CORNERS for key, value in GOOD.items()}
    for key, value in changes.items():
        corner, figure = key.split("__")
        result[f"{corner}.{figure}"] = value
    return result


@pytest.mark.parametrize("value, ok", [(5.0, True), (5.01, False), (-5.0, True), (-5.01, False)])
def test_mirror_error_at_its_limits(value, ok):
    assert sweep.meets(figures(fast_hot_0v63__mirror_error_pct=value)) == ok


@pytest.mark.parametrize("value, ok", [(100.0, True), (99.99, False)])
def test_vds1_at_its_limit(value, ok):
    assert sweep.meets(figures(slow_cold_0v57__vds1_mv=value)) == ok


@pytest.mark.parametrize("corner", ["tt", "fast_hot_0v63"])
def test_worst_corner_in_either_place(corner):
    # the first and the last corner each hold the only miss
    assert not sweep.meets(figures(**{f"{corner}__mirror_error_pct": 6.0}))
    assert not sweep.meets(figures(**{f"{corner}__vds1_mv": 50.0}))


@pytest.mark.parametrize("corner, key", [("tt", "margin1_mv"), ("fast_hot_0v63", "margin_r1_mv")])
def test_headroom_is_the_least_margin_in_either_place(corner, key):
    # the first corner and M1, then the last corner and MR1, each hold the least margin
    assert sweep.headroom(figures(**{f"{corner}__{key}": -3.0})) == -3.0


def test_present_sizing_from_the_schematic(tmp_path):
    schematic = tmp_path / "stage1.spice"
    schematic.write_text("* Stage-1 case\n.subckt stage1 G S D VDD VSS VB IBIAS\n"
                         "XM1 mid G S well sg13_lv_nmos w=80u l=0.35u ng=16\n"
                         "XM2 D VDD mid well sg13_lv_nmos w=120u l=0.18u ng=48\n"
                         "XMR1 rmid IBIAS VSS well sg13_lv_nmos w=10u l=0.35u ng=2\n"
                         "XMR2 IBIAS VDD rmid well sg13_lv_nmos w=15u l=0.18u ng=6\n"
                         "XRB1 IBIAS G VSS rppd w=0.5u l=20u\nXRW1 VB well VSS rppd w=0.5u l=20u\n.ends stage1\n")
    assert sweep.present(schematic) == (5.0, 16, 0.35, 2.5, 48, 0.18)


def test_parse_reads_every_figure():
    text = "\n".join(f"{key} = {value}" for key, value in GOOD.items())
    assert sweep.parse(text, 0, "case") == GOOD


@pytest.mark.parametrize("text, code, message", [
    ("mirror_error_pct = 1\nvds1_mv = 150\nibias_room_mv = 200\nft_ghz = 3\nmargin1_mv = 1\nmargin_r1_mv = 1", 0,
     "no number for gm_ms"),
    ("mirror_error_pct = abc\nvds1_mv = 150\nibias_room_mv = 200\nft_ghz = 3\ngm_ms = 5\nmargin1_mv = 1\nmargin_r1_mv = 1", 0,
     "no number for mirror_error_pct"),
    ("", 1, "exited with 1"),
])
def test_parse_refuses_a_bad_run(text, code, message):
    with pytest.raises(RuntimeError, match=message):
        sweep.parse(text, code, "case")


FT_DECK = """* fT of M1 by its current gain
.lib cornerMOSlv.lib mos_tt
.temp 27
VG g 0 dc {vgs} ac 1
VD d 0 {vds}
VB b 0 0.3
{devices}.control
set num_threads=1
op
let drain_a = -i(vd)
let fug_hz = @n.xm0.nsg13_lv_nmos[fug]
let gm_s = @n.xm0.nsg13_lv_nmos[gm] * 16
print drain_a fug_hz gm_s
{ac}
.endc
.end
"""
AC = """ac dec 50 100meg 100g
let h21 = abs(i(vd) / i(vg))
meas ac ft_hz when h21=1"""


def run_ft(folder, vgs, vds, ac):
    """One run of the sixteen devices; returns their printed figures."""
    # the same sixteen single-finger devices as the sweep's M1
    devices = "".join(f"XM{index} d g 0 b sg13_lv_nmos w=5u l=0.35u ng=1\n" for index in range(16))
    deck = FT_DECK.replace("{vgs}", f"{vgs:.5f}").replace("{vds}", f"{vds:.5f}").replace("{ac}", AC if ac else "")
    deck = deck.replace("{devices}", devices)
    path = folder / "ft" / "ft.sp"
    path.parent.mkdir(exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), path.parent / ".spiceinit")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout[-2000:]
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.e]+)", done.stdout, re.M)}
    assert {"drain_a", "fug_hz", "gm_s"} <= set(values), done.stdout[-2000:]
    return values


def test_ft_and_gm_against_a_second_simulation(tmp_path):
    # The sweep reports PSP's fug and gm of M1 at tt; the AC current gain of the same device at that bias must agree.
    point = (5.0, 16, 0.35, 2.5, 48, 0.18)
    _, _, found = sweep.run((0, point, str(tmp_path)))
    vds = found["tt.vds1_mv"] / 1000
    current = 8 * 50e-6 * (1 + found["tt.mirror_error_pct"] / 100)

    # find the VGS of the stage current by bisection
    low, high = 0.2, 0.7
    for _ in range(25):
        vgs = (low + high) / 2
        if run_ft(tmp_path, vgs, vds, ac=False)["drain_a"] < current:
            low = vgs
        else:
            high = vgs

    # measure fT where the current gain falls to one
    values = run_ft(tmp_path, vgs, vds, ac=True)
    assert "ft_hz" in values, "the current gain never fell to one"
    gm_sweep, ft_sweep = found["tt.gm_ms"] / 1000, found["tt.ft_ghz"] * 1e9
    print(f"  sweep: gm {gm_sweep * 1e3:.3f} mS, fT {ft_sweep / 1e9:.3f} GHz; the devices at VGS = {vgs:.4f} V: "
          f"gm {values['gm_s'] * 1e3:.3f} mS, fug {values['fug_hz'] / 1e9:.3f} GHz, AC fT {values['ft_hz'] / 1e9:.3f} GHz")
    assert abs(values["gm_s"] / gm_sweep - 1) < 0.1
    assert abs(values["ft_hz"] / ft_sweep - 1) < 0.2
