"""Compression and intercept from transient runs"""

import argparse
import cmath
import math
import os
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

LOAD_OHM = 50.0

# fixed steps of the transient benches, s
P1DB_STEP_S = 6.25e-12
IIP3_STEP_S = 12.5e-12

# the iip3 bench's tones lie this far either side of the design frequency, Hz
TONE_OFFSET_HZ = 20e6

# a window must hold each tone's cycles to this fraction of a cycle
BIN_TOLERANCE = 1e-6

# the step of a resampled run must be uniform to this fraction
STEP_TOLERANCE = 1e-6

# p1db: the window in periods, and the most that the fundamental may move between the first and the last window
# of a run before the level counts as unsettled
WINDOW_PERIODS = 12
SETTLE_DB = 0.05

COMPRESSION_DB = 1.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5


class SignalError(ValueError):
    pass


@dataclass(frozen=True)
class Wave:
    times: list
    values: list

    @property
    def step(self):
        return self.times[1] - self.times[0]


def read_wave(path):
    """A run written by wrdata: time and one voltage per line, on a uniform step."""
    path = Path(path)
    if not path.is_file():
        raise SignalError(f"{path}: no such file")
    times, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise SignalError(f"{path}: line {number} is not a time and a value: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise SignalError(f"{path}: line {number} is not finite")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise SignalError(f"{path}: {len(times)} samples, too few for a window")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(later - earlier - step) > STEP_TOLERANCE * step
                        for earlier, later in zip(times, times[1:])):
        raise SignalError(f"{path}: the samples are not on a uniform step")
    return Wave(times, values)


def check_grid(wave, path):
    """The transient took exactly the points of the step grid, which linearize then only copied."""
    path = Path(path)
    if not path.is_file():
        raise SignalError(f"{path}: no such file")
    try:
        points = int(path.read_text().strip())
    except ValueError:
        raise SignalError(f"{path}: not a count of points") from None
    if points != len(wave.times):
        raise SignalError(f"{path}: the transient took {points} points where the step grid has {len(wave.times)}, "
                          "so the resampled run is interpolated")


def window_steps(frequencies, step, least=0.0):
    """The shortest window, in whole steps, that holds whole cycles of every frequency (whole Hz) and lasts at
    least least seconds. The step is taken to six digits, as linearize keeps it."""
    step = Fraction(f"{step:.6g}")
    count = 1
    for frequency in frequencies:
        count = math.lcm(count, (Fraction(round(frequency)) * step).denominator)
    return count * max(1, math.ceil(Fraction(f"{least:.6g}") / (count * step)))


def iip3_tones(frequency):
    """The two tones of the iip3 bench about the design frequency, Hz."""
    return frequency - TONE_OFFSET_HZ, frequency + TONE_OFFSET_HZ


def windows(frequency):
    """The windows of whole cycles of the p1db and the iip3 bench, s."""
    tones = iip3_tones(frequency)
    return {"p1db": window_steps([frequency], P1DB_STEP_S, WINDOW_PERIODS / frequency) * P1DB_STEP_S,
            "iip3": window_steps(tones + third_order(tones), IIP3_STEP_S) * IIP3_STEP_S}


def read_numbers(path, what):
    """The numbers of a list file that a bench wrote before its sweep, and its words for a message."""
    path = Path(path)
    if not path.is_file():
        raise SignalError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        return [float(word) for word in words], " ".join(words)
    except ValueError:
        raise SignalError(f"{path}: not a list of {what}: {' '.join(words)!r}") from None


def read_tones(path, count):
    """The tone frequencies, Hz, that a bench wrote before its sweep."""
    tones, text = read_numbers(path, "frequencies")
    if len(tones) != count or not all(math.isfinite(tone) and tone > 0 for tone in tones):
        raise SignalError(f"{path}: {text!r} is not {count} positive frequencies")
    return tones


def window(wave, first, count):
    """The samples of a window of count steps from sample first."""
    if first < 0 or first + count >= len(wave.times):
        raise SignalError(f"a window of {count} steps from sample {first} does not fit {len(wave.times)} samples")
    return Wave(wave.times[first:first + count + 1], wave.values[first:first + count + 1])


def amplitude(wave, frequency):
    """Amplitude of one component over the window from the first sample up to the last, which must hold a whole
    number of its cycles."""
    count = len(wave.times) - 1
    cycles = frequency * count * wave.step
    if abs(cycles - round(cycles)) > BIN_TOLERANCE * max(1.0, cycles) or round(cycles) < 1:
        raise SignalError(f"{frequency / 1e9:g} GHz makes {cycles:.6f} cycles in the window, not a whole number")
    start = wave.times[0]
    total = sum(value * cmath.exp(-2j * math.pi * frequency * (time - start))
                for time, value in zip(wave.times[:-1], wave.values[:-1]))
    return 2 * abs(total) / count


def dbm(amplitude_v, load=LOAD_OHM):
    """Power of a sine of that amplitude in the load, dBm."""
    if amplitude_v <= 0:
        return -math.inf
    return 10 * math.log10(amplitude_v ** 2 / (2 * load) / 1e-3)


# compression

def compression_point(levels, gains):
    """Input level (dBm) where the gain falls COMPRESSION_DB below the gain at the lowest level, interpolated between
    the two levels that bracket it; None when no level compresses that far."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise SignalError(f"{len(levels)} levels and {len(gains)} gains, at least two of each needed")
    pairs = sorted(zip(levels, gains))
    if len({level for level, _ in pairs}) != len(pairs):
        raise SignalError("a level is repeated")
    reference = pairs[0][1]
    for (low, low_gain), (high, high_gain) in zip(pairs, pairs[1:]):
        low_drop, high_drop = reference - low_gain, reference - high_gain
        if high_drop >= COMPRESSION_DB:
            return low + (COMPRESSION_DB - low_drop) * (high - low) / (high_drop - low_drop)
    return None


def p1db(folder, out=print):
    """Read p1db_levels.txt and p1db_LEVEL.txt of a p1db run and print the small-signal gain and IP1dB."""
    folder = Path(folder)
    levels = read_levels(folder / "p1db_levels.txt")
    [tone] = read_tones(folder / "p1db_tone.txt", 1)
    gains = []
    for level in levels:
        wave = read_wave(folder / f"p1db_{level:g}.txt")
        check_grid(wave, folder / f"p1db_{level:g}.points")

        # compare the first and the last window of whole periods
        count = window_steps([tone], wave.step, WINDOW_PERIODS / tone)
        early = dbm(amplitude(window(wave, 0, count), tone))
        late = dbm(amplitude(window(wave, len(wave.times) - 1 - count, count), tone))
        if abs(late - early) > SETTLE_DB:
            raise SignalError(f"at {level:g} dBm the fundamental moved {late - early:+.3f} dB between the first and the "
                              f"last window, more than {SETTLE_DB:g} dB, so the run has not settled")
        gain = late - level
        out(f"level {level:g} dBm: gain {gain:.4f} dB, {late - early:+.4f} dB since the first window")
        gains.append(gain)
    point = compression_point(levels, gains)
    out(f"gain_db = {sorted(zip(levels, gains))[0][1]:.6g}")
    if point is None:
        out(f"p1db: the gain never falls {COMPRESSION_DB:g} dB by {max(levels):g} dBm, so there is no ip1db_dbm")
        return 1
    out(f"ip1db_dbm = {point:.6g}")
    return 0


# intercept

def third_order(frequencies):
    low, high = frequencies
    return 2 * low - high, 2 * high - low


def intercept(levels, tone_dbm, product_dbm):
    """Input intercept (dBm) at the lowest level whose third-order product rises 3 +- 0.5 dB per dB to the next
    level; None when no such pair of levels exists."""
    if not len(levels) == len(tone_dbm) == len(product_dbm) or len(levels) < 2:
        raise SignalError("at least two levels, each with a tone and a product power, are needed")
    rows = sorted(zip(levels, tone_dbm, product_dbm))
    if len({row[0] for row in rows}) != len(rows):
        raise SignalError("a level is repeated")
    for (low, low_tone, low_product), (high, _, high_product) in zip(rows, rows[1:]):
        slope = (high_product - low_product) / (high - low)
        if abs(slope - SLOPE) <= SLOPE_TOLERANCE:
            return low + (low_tone - low_product) / 2, slope
    return None, None


def iip3(folder, out=print):
    """Read iip3_levels.txt and iip3_LEVEL.txt of an iip3 run and print IIP3 (levels are per tone)."""
    folder = Path(folder)
    levels = read_levels(folder / "iip3_levels.txt")
    frequencies = read_tones(folder / "iip3_tones.txt", 2)
    tones, products = [], []
    for level in levels:
        wave = read_wave(folder / f"iip3_{level:g}.txt")
        check_grid(wave, folder / f"iip3_{level:g}.points")
        tone = sum(dbm(amplitude(wave, frequency)) for frequency in frequencies) / 2
        product = sum(dbm(amplitude(wave, frequency)) for frequency in third_order(frequencies)) / 2
        out(f"level {level:g} dBm: tone {tone:.4f} dBm, third order {product:.4f} dBm")
        tones.append(tone)
        products.append(product)
    point, slope = intercept(levels, tones, products)
    if point is None:
        out(f"iip3: no two levels give a third-order slope within {SLOPE:g} +- {SLOPE_TOLERANCE:g}, so there is no "
            "iip3_dbm")
        return 1
    out(f"im3_slope = {slope:.6g}")
    out(f"iip3_dbm = {point:.6g}")
    return 0


def read_levels(path):
    """The input levels, dBm, that a bench wrote before its sweep."""
    levels, _ = read_numbers(path, "levels")
    if len(levels) < 2:
        raise SignalError(f"{path}: {len(levels)} levels, at least two needed")
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kasol.large_signal")
    parser.add_argument("bench", choices=("p1db", "iip3"))
    parser.add_argument("folder", nargs="?", help="run folder ($SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("large_signal: no run folder, and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        return {"p1db": p1db, "iip3": iip3}[args.bench](folder)
    except SignalError as error:
        print(f"large_signal: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
