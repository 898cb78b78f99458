"""Hand equations against ngspice"""

import math
import shutil
import statistics
from pathlib import Path
from types import SimpleNamespace

import pytest

from kasol import device, hand
from kasol.config import ROOT, load

CONFIG = "wsn-0v6-fbb"
BENCHES = ROOT / "tests" / "cases" / "hand"
INDUCTOR = ROOT / "models" / "inductor2.lib"
INCLUDES = ("degenerated_stage.inc",)

# the stage-1 cell's own sizing (cells/stage1.spice): M1 80 um / 0.35 um in 16 fingers, MR1 10 um in 2, N = 8
CELL = SimpleNamespace(width_um=80.0, replica_um=10.0, length_um=0.35, ratio=8, current=400e-6)
# shares of F - 1 that stage_input.sp prints by noise source
SHARES = ["share_lg", "share_ls", "share_ld1", "share_rb", "share_m1_channel", "share_m1_gate", "share_m1", "share_m2"]

MC_SAMPLES = 100
MC_SEED = 7


# running and reading the decks

def figures(output, names, where, count=1):
    """Figures printed as 'name = value' lines: exactly count finite numbers of each (count may map a name to its
    own count, 1 for the others); one number where the count is 1."""
    found = {}
    for name in names:
        wanted = count.get(name, 1) if isinstance(count, dict) else count
        values = device.printed_figures(output, [name], where, wanted)[name]
        found[name] = values[0] if wanted == 1 else values
    return found


def run(bench, folder, sizes, names, corner=None, count=1):
    """Run tests/cases/hand/BENCH in FOLDER with sizes.inc (and corner.lib) and read its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(INDUCTOR, folder / INDUCTOR.name)
    for name in INCLUDES:
        shutil.copy(BENCHES / name, folder / name)
    (folder / "sizes.inc").write_text("".join(f".param {name} = {value:.9g}\n" for name, value in sizes.items()))
    if corner is not None:
        (folder / "corner.lib").write_text(device.header(corner))
    stem = Path(bench).stem
    # run_deck refuses a failed meas, after which the next alter lacks its value and ngspice prints figures at a
    # wrong bias
    output = device.run_deck((BENCHES / bench).read_text(), folder, stem)
    return figures(output, names, folder / bench, count)


def stage_sizes(result, corner, vdd=None):
    """The degenerated stage at the starting point and a corner: devices, spirals with their winding capacitance,
    CIN, CEX, RB, stage current; the supply is the corner's unless given."""
    config, start = result.config, result.start
    temp = result.kit.corners[corner].temp
    vdd = hand.supply(config, corner) if vdd is None else vdd
    sizes = {
        "w1": start["w1_um"] * 1e-6, "l1": start["l1_um"] * 1e-6, "ng1": device.finger_count(start["w1_um"]),
        "w2": start["w2_um"] * 1e-6, "l2": start["l2_um"] * 1e-6, "ng2": device.finger_count(start["w2_um"]),
        "cin": start["cin_pf"] * 1e-12, "cex": start["cex_pf"] * 1e-12, "rb": start["rb_kohm"] * 1e3,
        "istage": result.figures["stage_current_ua"] * 1e-6, "vdd": vdd, "vb": config.vb,
        "fdesign": config.frequency, "rs": hand.SOURCE_OHM, "rs_temp": hand.REFERENCE_TEMP,
        # RS alone sits at the reference temperature, by dtemp against the circuit's
        "rs_dtemp": hand.REFERENCE_TEMP - (temp + 273.15),
    }
    for prefix, name in (("lg", "lg"), ("ls", "ls"), ("ld", "ld1")):
        spiral = result.spirals[name].row.spiral
        sizes.update({f"{prefix}_w": spiral.w * 1e-6, f"{prefix}_s": spiral.s * 1e-6, f"{prefix}_d": spiral.d * 1e-6,
                      f"{prefix}_nr": spiral.nr_r, f"{prefix}_cw": result.spirals[name].capacitance})
    return sizes


def compare(what, hand_value, spice_value, unit="", relative=True):
    unit = f" {unit}" if unit else ""
    share = f" ({(hand_value / spice_value - 1) * 100:+.1f} %)" if relative else ""
    print(f"\n  {what}: hand {hand_value:.6g}{unit}, ngspice {spice_value:.6g}{unit}, "
          f"difference {hand_value - spice_value:+.4g}{unit}{share}")


# runs shared by the comparisons

@pytest.fixture(scope="session")
def start(tmp_path_factory):
    """The kit characterisation and the starting point of wsn-0v6-fbb, as kasol hand makes them."""
    config = load(CONFIG)
    kit = hand.characterise(config, tmp_path_factory.mktemp("characterise"), progress=lambda message: None)
    result = hand.design(config, kit, progress=lambda message: None)
    return result


@pytest.fixture(scope="session")
def stage_tt(start, tmp_path_factory):
    typical = start.kit.corners["tt"]
    return run("stage_input.sp", tmp_path_factory.mktemp("stage_input_tt"), stage_sizes(start, "tt"),
               ["vgate_v", "id_ua", "gm1_ms", "rin_ohm", "xin_ohm", "fres_hz", "factor"] + SHARES, typical)


@pytest.fixture(scope="session")
def stage_cold(start, tmp_path_factory):
    # the bias bounds hold at the budget's lowest supply
    cold = start.kit.corners["slow_cold"]
    sizes = stage_sizes(start, "slow_cold", start.corners["slow_cold"]["bias_vdd_v"])
    return run("stage_op.sp", tmp_path_factory.mktemp("stage_op_slow_cold"), sizes,
               ["vgate_v", "id_ua", "vds1_mv", "vdsat1_mv", "margin1_mv"], cold)


@pytest.fixture(scope="session")
def replica_mc(start, tmp_path_factory):
    sizes = {"w1": CELL.width_um * 1e-6, "wr": CELL.replica_um * 1e-6, "l1": CELL.length_um * 1e-6,
             "ng1": device.finger_count(CELL.width_um), "ngr": device.finger_count(CELL.replica_um), "vds": device.VDS_SATURATION,
             "vb": start.config.vb, "istage": CELL.current, "nratio": CELL.ratio, "samples": MC_SAMPLES,
             "seed": MC_SEED}
    found = run("replica_mc.sp", tmp_path_factory.mktemp("replica_mc"), sizes, ["ratio"], count=MC_SAMPLES)
    ratios = found["ratio"]
    return statistics.stdev(ratios) / statistics.mean(ratios)


def test_stage_draws_the_hand_current(stage_tt, stage_cold, start):
    # the bias search of the decks: a sweep of the bias source, meas ... when, alter, op
    current = start.figures["stage_current_ua"]
    print(f"\n  stage current: hand {current:.2f} uA, ngspice {stage_tt['id_ua']:.2f} uA at tt "
          f"(VG {stage_tt['vgate_v']:.4f} V), {stage_cold['id_ua']:.2f} uA at slow_cold "
          f"(VG {stage_cold['vgate_v']:.4f} V)")
    assert stage_tt["id_ua"] == pytest.approx(current, rel=0.005)
    assert stage_cold["id_ua"] == pytest.approx(current, rel=0.005)


# 1. eq. (1) at a body bias that is no fit point

CHECK_VBS = device.CHECK_VBS


def test_threshold_between_the_fit_points(start):
    # eq. (1) interpolates a smooth curve between fit points 100 mV apart, and the ELR threshold moves by a
    # fraction of the 5 mV VGS step; 3 mV is 15 % of the 20 mV body-bias shift, so a doubled or halved gamma
    # (10 to 20 mV) or a swapped sign (40 mV) misses it
    assert CHECK_VBS not in device.FIT_VBS
    # kasol hand sweeps tt at the check's body bias beside the fit points, and keeps its threshold apart
    fitted = start.kit.bodies["tt", hand.LENGTH_INPUT_UM].vth(CHECK_VBS)
    swept = start.kit.check_vth
    compare(f"Vth at VBS = {CHECK_VBS} V, tt, L = 0.35 um", fitted * 1000, swept * 1000, "mV")
    assert abs(fitted - swept) <= 3e-3


def test_threshold_shift_from_zero_body_bias(start):
    # the forward body bias lowers Vth by some 20 mV at 0.15 V; 20 % of the swept shift catches a factor of 2
    # in gamma and a swapped sign of gamma or VBS, and is well above the interpolation error of the fit
    body = start.kit.bodies["tt", hand.LENGTH_INPUT_UM]
    fitted = body.vth(CHECK_VBS) - body.vth(0.0)
    swept = start.kit.check_vth - body.points[0.0]
    compare(f"Vth(VBS = {CHECK_VBS} V) - Vth(0)", fitted * 1000, swept * 1000, "mV")
    assert swept < 0
    assert abs(fitted - swept) <= 0.2 * abs(swept)


# 2. input impedance of the degenerated stage

def test_input_resistance(start, stage_tt):
    # the hand's nodal model takes gm from the EKV fit and the capacitances from the sweep at an estimate of
    # VDS, some 10 % each; 25 % holds them and still catches a factor of 2
    hand_value, spice = start.figures["rin_ohm"], stage_tt["rin_ohm"]
    compare("Re(Zin) at 2.4 GHz", hand_value, spice, "ohm")
    print(f"  Im(Zin) at 2.4 GHz: hand {start.figures['xin_ohm']:.3g} ohm, ngspice {stage_tt['xin_ohm']:.4g} ohm")
    assert abs(hand_value / spice - 1) <= 0.25


def test_input_resonance(start, stage_tt):
    # the hand solves CEX so that Im(Zin) = 0 at the design frequency; LG and LS are the same model in both, so
    # the zero moves by half the error of the gate's capacitance (some 10 %): 5 %, against 29 % and 41 % for a
    # factor of 2 in it
    design = start.config.frequency
    compare("frequency of Im(Zin) = 0", design / 1e9, stage_tt["fres_hz"] / 1e9, "GHz")
    print(f"  ngspice's zero lies {(stage_tt['fres_hz'] / design - 1) * 100:+.2f} % from the design frequency")
    assert abs(stage_tt["fres_hz"] / design - 1) <= 0.05


# 3. cascode stage gain gm Rp

def test_stage_gain(start, tmp_path):
    # gm Rp leaves out the cascode's output resistance beside Rp and the signal current lost into the cascode
    # node, each some 5 to 15 %, and gm of the EKV fit carries some 5 %; 25 % holds them and catches a factor 2
    typical = start.kit.corners["tt"]
    ld1 = start.spirals["ld1"]
    gm = start.corners["tt"]["gm1_ms"] * 1e-3
    expected = hand.stage_gain_at(gm, ld1.parallel_resistance)
    omega = 2 * math.pi * start.config.frequency
    sizes = stage_sizes(start, "tt")
    sizes["ct_start"] = 1 / (omega ** 2 * ld1.inductance)
    found = run("stage_gain.sp", tmp_path / "stage_gain", sizes,
                ["id_ua", "gm1_ms", "ct_ff", "residual_us", "rdrain_ohm", "gain", "phase_deg"], typical)
    compare("|v(drain) / v(gate)| at 2.4 GHz", expected, found["gain"])
    print(f"  gm {gm * 1e3:.4g} mS (ngspice {found['gm1_ms']:.4g} mS), Rp {ld1.parallel_resistance:.1f} ohm "
          f"(ngspice drain {found['rdrain_ohm']:.1f} ohm); CT {found['ct_ff']:.2f} fF leaves "
          f"{found['residual_us']:.2g} uS at the drain, phase {found['phase_deg']:.1f} deg")
    assert abs(found["residual_us"]) < 1.0
    assert abs(expected / found["gain"] - 1) <= 0.25


# 4. noise figure of the degenerated stage

def test_noise_factor(start, stage_tt):
    # the losses of LG and LS, about a third of F - 1, are the same resistors in both; the terms of M1 and M2
    # carry gamma, gm and the capacitances, and the hand has no induced gate noise; 25 % catches a factor of 2
    factor = 10 ** (start.figures["nf_db"] / 10)
    compare("F - 1 at 2.4 GHz", factor - 1, stage_tt["factor"] - 1)
    print(f"  NF: hand {start.figures['nf_db']:.3f} dB, ngspice {10 * math.log10(stage_tt['factor']):.3f} dB")
    print("  ngspice's F - 1 by source: " + ", ".join(f"{name[6:]} {stage_tt[name]:.3f}" for name in SHARES))
    assert abs((factor - 1) / (stage_tt["factor"] - 1) - 1) <= 0.25


# 5. headroom of M1 at slow_cold

def test_vds_of_m1_at_slow_cold(start, stage_cold):
    # VDS = VDD - VGS of the cascode at its body bias, from the EKV fit at VDS = 0.45 V; the fit and the DIBL
    # between 0.45 and 0.5 V carry some 10 mV; 25 mV is half of a factor of 2 in the 100 mV figure
    hand_value = start.corners["slow_cold"]["vds1_mv"]
    compare("VDS of M1 at slow_cold", hand_value, stage_cold["vds1_mv"], "mV")
    assert abs(hand_value - stage_cold["vds1_mv"]) <= 25


def test_vds_margin_of_m1_at_slow_cold(start, stage_cold):
    # the margin's scale is VDSsat, some 100 mV, so a factor of 2 in the hand's VDSsat moves it by 50 mV;
    # 25 mV is half of that, and above the error of VDS alone
    hand_value = start.corners["slow_cold"]["vds_margin_mv"]
    compare("VDS - VDSsat of M1 at slow_cold", hand_value, stage_cold["margin1_mv"], "mV", relative=False)
    print(f"  VDSsat: hand {start.corners['slow_cold']['vds1_mv'] - hand_value:.2f} mV, "
          f"model {stage_cold['vdsat1_mv']:.2f} mV")
    assert abs(hand_value - stage_cold["margin1_mv"]) <= 25


def test_ibias_room_at_slow_cold(start, stage_cold):
    # MR1 runs at the current density of M1, so V(IBIAS) is the gate voltage that sets the stage current; the
    # room is about 180 mV, and 25 mV holds the EKV fit's error while a factor of 2 moves it by 90 mV
    hand_value = start.corners["slow_cold"]["ibias_room_mv"]
    spice = (start.corners["slow_cold"]["bias_vdd_v"] - stage_cold["vgate_v"]) * 1000
    compare("VDD - V(IBIAS) at slow_cold", hand_value, spice, "mV")
    assert abs(hand_value - spice) <= 25


# 6. replica spread

def test_replica_spread(start, replica_mc):
    # 100 samples give the spread to 1 / sqrt(2 x 99) = 7 %, so 25 % is 3.5 standard errors and a factor of 2
    # lies outside; hand.sigma takes gm/Id at tt, the corner of the samples
    kit = start.kit
    value = hand.sigma(kit, CELL.current, CELL.width_um, CELL.ratio)
    compare(f"spread of I(M1) / (N I(MR1)), {MC_SAMPLES} samples at tt", value * 100, replica_mc * 100, "%")
    assert abs(value / replica_mc - 1) <= 0.25


# a garbled or missing output is an error, not a value

@pytest.mark.parametrize("text, message", [
    ("gain = 11.3\n", "printed 0 values of phase_deg"),
    ("gain = 11.3\nphase_deg = 1.2.3\n", "no number"),
    ("gain = 11.3\nphase_deg = nan\n", "not finite"),
    ("gain = 11.3\ngain = 11.4\nphase_deg = 143\n", "printed 2 values of gain"),
    ("gain = 1.131978e+01,0.0\nphase_deg = 143\n", "no number"),
])
def test_garbled_output_is_refused(text, message):
    with pytest.raises(device.DeviceError, match=message):
        figures(text, ["gain", "phase_deg"], "case")


def test_missing_samples_are_refused():
    text = "".join(f"ratio = {1 + index * 1e-3}\n" for index in range(MC_SAMPLES - 1))
    with pytest.raises(device.DeviceError, match=f"printed {MC_SAMPLES - 1} values of ratio, expected {MC_SAMPLES}"):
        figures(text, ["ratio"], "case", count=MC_SAMPLES)


# stage_gain.sp without ct_start: ngspice cannot build CT; with a stage current of 1 A: the bias search fails,
# after which ngspice would still print a gain (3.3e-3) at a gate voltage of 0 V
@pytest.mark.parametrize("change", [{"ct_start": None}, {"istage": 1.0}])
def test_broken_run_gives_no_value(tmp_path, change):
    sizes = {"w1": 125e-6, "l1": 0.35e-6, "ng1": 25, "w2": 80e-6, "l2": 0.18e-6, "ng2": 16, "ld_w": 10e-6,
             "ld_s": 2.1e-6, "ld_d": 160.1e-6, "ld_nr": 6, "istage": 347.7e-6, "vdd": 0.6, "vb": 0.3, "fdesign": 2.4e9,
             "ct_start": 390e-15}
    sizes.update(change)
    sizes = {name: value for name, value in sizes.items() if value is not None}
    with pytest.raises(device.DeviceError, match="ngspice"):
        run("stage_gain.sp", tmp_path, sizes, ["gain"], device.Corner("tt", "tt", 27.0))


# 7. S21 and the 1 dB compression point of the whole LNA

LEVEL_STEP_DB = 3.0
SMALL_LEVEL_DBM = -50.0


@pytest.fixture(scope="session")
def lna_tt(start, tmp_path_factory):
    """The idealised LNA at tt: S21, and the gain at a small level and 3 dB either side of the hand's IP1dB."""
    sizes = stage_sizes(start, "tt")
    begin = start.start
    sizes.update({"cc": begin["cc_pf"] * 1e-12, "cout": begin["cout_pf"] * 1e-12, "csh": begin["csh_pf"] * 1e-12,
                  "w3": begin["w3_um"] * 1e-6, "l3": begin["l3_um"] * 1e-6, "ng3": device.finger_count(begin["w3_um"]),
                  "w4": begin["w4_um"] * 1e-6, "l4": begin["l4_um"] * 1e-6, "ng4": device.finger_count(begin["w4_um"]),
                  "settle": 15e-9, "tstep": 2e-12, "level1": SMALL_LEVEL_DBM,
                  "level2": start.figures["ip1db_dbm"] - LEVEL_STEP_DB,
                  "level3": start.figures["ip1db_dbm"] + LEVEL_STEP_DB})
    spiral = start.spirals["ld2"]
    sizes.update({"ld2_w": spiral.row.spiral.w * 1e-6, "ld2_s": spiral.row.spiral.s * 1e-6,
                  "ld2_d": spiral.row.spiral.d * 1e-6, "ld2_nr": spiral.row.spiral.nr_r, "ld2_cw": spiral.capacitance})
    return run("lna.sp", tmp_path_factory.mktemp("lna_tt"), sizes, ["id1_ua", "id2_ua", "s21_db", "gain_db"],
               start.kit.corners["tt"], count={"gain_db": 3})


def test_lna_draws_the_hand_currents(start, lna_tt):
    current = start.figures["stage_current_ua"]
    print(f"\n  stage currents: hand {current:.2f} uA, ngspice {lna_tt['id1_ua']:.2f} and {lna_tt['id2_ua']:.2f} uA")
    assert lna_tt["id1_ua"] == pytest.approx(current, rel=0.005)
    assert lna_tt["id2_ua"] == pytest.approx(current, rel=0.005)


def test_lna_s21(start, lna_tt):
    # the hand's S21 is the nodal model of both stages with the same spirals; its gm and capacitances carry some
    # 10 % each, about 1 dB, and the cascode's output conductance is left out of Rp; 3 dB is under the 6 dB of a
    # factor of 2 in the gain
    compare("S21 at 2.4 GHz, idealised LNA at tt", start.figures["s21_db"], lna_tt["s21_db"], "dB", relative=False)
    assert abs(start.figures["s21_db"] - lna_tt["s21_db"]) <= LEVEL_STEP_DB


def test_lna_compression_point(start, lna_tt):
    # the hand's IP1dB lies within 3 dB of ngspice's when the gain has lost less than 1 dB 3 dB below it and at
    # least 1 dB 3 dB above it; a factor of 2 in the swing moves the point by 6 dB
    small, below, above = lna_tt["gain_db"]
    ip1db = start.figures["ip1db_dbm"]
    print(f"\n  gain at {SMALL_LEVEL_DBM:.0f} dBm {small:.2f} dB (S21 {lna_tt['s21_db']:.2f} dB); "
          f"{below:.2f} dB at {ip1db - LEVEL_STEP_DB:.1f} dBm, {above:.2f} dB at {ip1db + LEVEL_STEP_DB:.1f} dBm "
          f"(hand IP1dB {ip1db:.1f} dBm)")
    assert abs(small - lna_tt["s21_db"]) <= 0.2
    assert small - below < 1.0
    assert small - above >= 1.0
