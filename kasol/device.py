"""Kit NMOS characterisation"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# drain voltage of the threshold sweeps, V
VDS_LINEAR = 0.05

# drain voltage of the saturation sweep; M1 and M3 sit at 0.1 to 0.2 V in the stack
VDS_SATURATION = 0.15

# body biases of the eq. (1) fit and the one held out for its check
FIT_VBS = (0.0, 0.1, 0.2, 0.3)
CHECK_VBS = 0.15

# sweep of the characterisation decks
VGS_STEP = 0.005
VGS_STOP = 0.9

# finger width of every characterised device, um
FINGER_UM = 5.0

# current density window of the slope-factor fit, A per um of width
FIT_DENSITY = (0.05e-6, 30e-6)


class DeviceError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise DeviceError(f"the {KIT} kit is not under PDK_ROOT ({root or 'unset'})")
    return Path(root, KIT)


def run_deck(text, folder, name):
    """Run one deck in its own folder with the kit's .spiceinit; an error exit or an error line is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise DeviceError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": KIT})
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode:
        raise DeviceError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    for line in output.splitlines():
        if re.match(r"\s*error\b", line, re.I) or "singular matrix" in line.lower() or "failed" in line.lower():
            raise DeviceError(f"{folder / name}.sp: ngspice reported '{line.strip()}'")
    return output


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: ngspice wrote no table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if any(re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", name, re.I) for name in names):
        raise DeviceError(f"{path}: the first line holds numbers, not the vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise DeviceError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DeviceError(f"{path}: line {number} is garbled") from None
        if not all(math.isfinite(value) for value in values):
            raise DeviceError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if not names or not columns[names[0]]:
        raise DeviceError(f"{path}: no rows")
    return columns


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def header(corner):
    return f".lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp}\n"


def finger_count(width_um):
    """Fingers of a device of the width, each FINGER_UM wide."""
    return max(1, round(width_um / FINGER_UM))


def device_line(width_um, length_um, drain="d", gate="g", source="0", bulk="b", name="XM1"):
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={width_um:g}u l={length_um:g}u "
            f"ng={finger_count(width_um)}\n")


def printed_figures(output, names, where, count):
    """Figures that ngspice printed as 'name = value' lines: exactly count finite numbers of each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.M)
        if len(values) != count:
            raise DeviceError(f"{where}: ngspice printed {len(values)} values of {name}, expected {count}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise DeviceError(f"{where}: a value of {name} is no number") from None
        if not all(math.isfinite(value) for value in found[name]):
            raise DeviceError(f"{where}: a value of {name} is not finite")
    return found


# threshold by extrapolation in the linear region

def threshold_elr(vgs, current, vds=VDS_LINEAR):
    """Vth = VGS at the gm maximum less Id/gm there and VDS/2 (extrapolation in the linear region)."""
    if len(vgs) != len(current) or len(vgs) < 5:
        raise DeviceError("a threshold sweep needs five or more points of VGS and Id")
    if not all(math.isfinite(value) for value in list(vgs) + list(current)):
        raise DeviceError("a point of the threshold sweep is not finite")
    slopes = [(current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
              for index in range(1, len(vgs) - 1)]
    best = max(range(len(slopes)), key=slopes.__getitem__)
    if best in (0, len(slopes) - 1):
        raise DeviceError(f"the gm maximum lies at the end of the sweep (VGS = {vgs[best + 1]:.3f} V)")
    index = best + 1
    return vgs[index] - current[index] / slopes[best] - vds / 2


def threshold_deck(corner, length_um, vbs_values, width_um=10.0):
    lines = [f"* threshold sweeps at {corner.name}", header(corner).rstrip(),
             f"VD d 0 {VDS_LINEAR}", "VG g 0 0", "VB b 0 0", device_line(width_um, length_um).rstrip(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, vbs in enumerate(vbs_values):
        lines += [f"alter VB dc = {vbs}", f"dc VG 0 {VGS_STOP} {VGS_STEP}", f"wrdata linear{index}.txt -i(vd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(corner, length_um, vbs_values, folder):
    """ELR threshold of sg13_lv_nmos at each body bias, V."""
    run_deck(threshold_deck(corner, length_um, vbs_values), folder, "threshold")
    found = {}
    for index, vbs in enumerate(vbs_values):
        table = read_table(Path(folder) / f"linear{index}.txt")
        vgs, current = list(table.values())[:2]
        found[vbs] = threshold_elr(vgs, current)
    return found


# saturation sweep

def saturation_deck(corner, length_um, vbs, vds=VDS_SATURATION, width_um=10.0):
    lines = [f"* saturation sweep at {corner.name}", header(corner).rstrip(),
             f"VD d 0 {vds}", "VG g 0 0", f"VB b 0 {vbs}", device_line(width_um, length_um).rstrip(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc VG 0 {VGS_STOP} {VGS_STEP}", "wrdata saturation.txt -i(vd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saturation(corner, length_um, vbs, folder, vds=VDS_SATURATION, width_um=10.0):
    """VGS and Id per um of width at a drain voltage in saturation."""
    run_deck(saturation_deck(corner, length_um, vbs, vds, width_um), folder, "saturation")
    table = read_table(Path(folder) / "saturation.txt")
    vgs, current = list(table.values())[:2]
    return vgs, [value / width_um for value in current]


# small-signal figures over a sweep of the gate voltage

SMALL_SIGNAL = ["vgs", "id", "gm", "gmb", "gds", "sid", "vdsat", "cgg", "g11", "cgd", "cdd", "cgb", "css"]


def small_signal_deck(corner, length_um, vbs, vds, frequency, vgs_values, width_um=10.0):
    """Operating point, and the capacitances seen by each terminal at the frequency, at each gate voltage.

    Each terminal is driven in turn with the others at AC ground: the gate gives Cgg and the gate's input
    conductance, the drain Cgd (from the gate current) and Cdd, the bulk Cgb and the source Css.
    """
    lines = [f"* small-signal sweep at {corner.name}", header(corner).rstrip(),
             f"VD d 0 dc {vds} ac 0", "VG g 0 dc 0 ac 1", f"VB b 0 dc {vbs} ac 0", "VS s 0 dc 0 ac 0",
             device_line(width_um, length_um, source="s").rstrip(),
             ".control", "set num_threads=1",
             f"foreach vgs {' '.join(f'{value:.4f}' for value in vgs_values)}",
             "alter VG dc = $vgs", "op",
             "let vgs = v(g)", "let id = -i(vd)",
             "let gm = @n.xm1.nsg13_lv_nmos[gm]", "let gmb = @n.xm1.nsg13_lv_nmos[gmb]",
             "let gds = @n.xm1.nsg13_lv_nmos[gds]",
             "let sid = @n.xm1.nsg13_lv_nmos[sid]", "let vdsat = @n.xm1.nsg13_lv_nmos[vdss]",
             "print vgs id gm gmb gds sid vdsat",
             f"ac lin 1 {frequency} {frequency}",
             f"let cgg = imag(-i(vg)) / (2 * pi * {frequency})", "let g11 = real(-i(vg))", "print cgg g11",
             "alter VG ac = 0", "alter VD ac = 1",
             f"ac lin 1 {frequency} {frequency}",
             f"let cgd = imag(i(vg)) / (2 * pi * {frequency})", f"let cdd = imag(-i(vd)) / (2 * pi * {frequency})", "print cgd cdd",
             "alter VD ac = 0", "alter VB ac = 1",
             f"ac lin 1 {frequency} {frequency}",
             f"let cgb = imag(i(vg)) / (2 * pi * {frequency})", "print cgb",
             "alter VB ac = 0", "alter VS ac = 1",
             f"ac lin 1 {frequency} {frequency}",
             f"let css = imag(-i(vs)) / (2 * pi * {frequency})", "print css",
             "alter VS ac = 0", "alter VG ac = 1",
             "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal(corner, length_um, vbs, vds, frequency, vgs_values, folder, width_um=10.0):
    """Figures per um of width at each gate voltage, in SI units (vgs and vdsat in V, gm in S/um, cgg in F/um)."""
    deck = small_signal_deck(corner, length_um, vbs, vds, frequency, vgs_values, width_um)
    output = run_deck(deck, folder, "small_signal")
    columns = printed_figures(output, SMALL_SIGNAL, Path(folder) / "small_signal.sp", len(vgs_values))
    points = []
    for index in range(len(vgs_values)):
        point = {name: columns[name][index] for name in SMALL_SIGNAL}
        for name in ("id", "gm", "gmb", "gds", "sid", "cgg", "g11", "cgd", "cdd", "cgb", "css"):
            point[name] /= width_um
        points.append(point)
    return points
