"""Start-up of the bias reference from a supply ramp"""

import argparse
import os
import sys
from pathlib import Path

from .large_signal import SignalError, read_wave

# the output is judged this long after the end of the ramp, and settles within this fraction of that value
AFTER_S = 30e-6
BAND = 0.05


def read_ramp_end(path):
    """The end of the supply ramp, s, as the bench wrote it."""
    path = Path(path)
    if not path.is_file():
        raise SignalError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        (end,) = (float(word) for word in words)
    except ValueError:
        raise SignalError(f"{path}: not one time: {' '.join(words)!r}") from None
    if not 0 < end < 1:
        raise SignalError(f"{path}: a ramp of {end:g} s")
    return end


def settling(wave, ramp_end):
    """The output AFTER_S after the ramp, and the time from the end of the ramp until the output stays within BAND
    of that value, interpolated between the last sample outside the band and the next."""
    end_time = ramp_end + AFTER_S
    if abs(wave.times[-1] - end_time) > wave.step / 2:
        raise SignalError(f"the run ends at {wave.times[-1] * 1e6:.4f} us, not {AFTER_S * 1e6:g} us after the ramp "
                          f"at {ramp_end * 1e6:g} us")
    final = wave.values[-1]
    band = BAND * abs(final)

    # walk back from the end to the last sample outside the band
    samples = list(zip(wave.times, wave.values))
    for index in range(len(samples) - 1, 0, -1):
        time, value = samples[index - 1]
        if time < ramp_end:
            return final, 0.0
        if abs(value - final) > band:
            later_time, later_value = samples[index]
            edge = final + band if value > final else final - band
            crossing = time + (edge - value) / (later_value - value) * (later_time - time)
            return final, crossing - ramp_end
    return final, 0.0


def startup(folder, out=print):
    """Read startup.txt and startup_ramp.txt of a start-up run and print the settling time and the final output."""
    folder = Path(folder)
    ramp_end = read_ramp_end(folder / "startup_ramp.txt")
    wave = read_wave(folder / "startup.txt")
    final, settle = settling(wave, ramp_end)
    out(f"settle_us = {settle * 1e6:.6g}")
    out(f"iout_end_ua = {final * 1e6:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.startup")
    parser.add_argument("folder", nargs="?", help="run folder ($SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: no run folder, and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        return startup(folder)
    except SignalError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
