# talon-rail output error model

import math
import re
from dataclasses import dataclass
from pathlib import Path

TARGET_V = 1.2
BITS = 5
UNTRIMMED_CODE = 16
NOISE_BAND_HZ = (10.0, 100e3)

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelInputError(ValueError):
    """A run's output that is missing, garbled or short of a figure the model needs."""


# run output

def read_figures(path, names):
    """Figures printed as 'name = number' in a log, each of the given names exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ModelInputError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ModelInputError(f"{path}: {match[1]} is {match[2]}")
        if match[1] in found and found[match[1]] != value:
            raise ModelInputError(f"{path}: {match[1]} is printed twice with different values")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelInputError(f"{path}: no figure {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Rows of a wrdata file as tuples of its given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise ModelInputError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise ModelInputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelInputError(f"{path}:{number}: {line.strip()!r} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ModelInputError(f"{path}: {len(rows)} rows, too few for a curve")
    return rows


# ea's offset against its output level

@dataclass(frozen=True)
class Transfer:
    """Input offset of ea at one trim code against its output level, from operating points."""
    levels: tuple
    offsets: tuple

    @classmethod
    def from_points(cls, points):
        """Points (level, offset) in any order; the level must rise with the offset."""
        points = sorted(set(points))
        levels = tuple(level for level, _ in points)
        offsets = tuple(offset for _, offset in points)
        if len(levels) < 2:
            raise ModelInputError("a transfer needs at least two points")
        if any(high <= low for low, high in zip(levels, levels[1:])):
            raise ModelInputError("transfer levels repeat")
        if any(high <= low for low, high in zip(offsets, offsets[1:])):
            raise ModelInputError("ea's output does not rise with its input offset")
        return cls(levels, offsets)

    def offset_at(self, level):
        """Input offset that holds ea's output at level, interpolated between points."""
        if not self.levels[0] <= level <= self.levels[-1]:
            raise ModelInputError(f"level {level:.4f} V lies outside the sweep, "
                                  f"{self.levels[0]:.4f} to {self.levels[-1]:.4f} V")
        index = max(1, next(i for i, value in enumerate(self.levels) if value >= level))
        low, high = self.levels[index - 1], self.levels[index]
        share = (level - low) / (high - low)
        return self.offsets[index - 1] + share * (self.offsets[index] - self.offsets[index - 1])

    def gain_at(self, level):
        """ea's gain, output level over input offset, around level."""
        index = max(1, next((i for i, value in enumerate(self.levels) if value >= level), len(self.levels) - 1))
        return (self.levels[index] - self.levels[index - 1]) / (self.offsets[index] - self.offsets[index - 1])


# calibration search

def replay(strobe, trip_level, band, bits=BITS):
    """Codes the search can end on, the one that follows every decision first.

    strobe(trials) is ea's output at the strobe of the last trial code, with the trial codes
    applied in turn from the untrimmed state and ea's input shorted, as in the search. The
    search keeps a trial bit while that output is below the comparator's trip level, and a
    strobe within band of the trip level can go either way.
    """
    ends = []

    def walk(trials, code, bit):
        if bit < 0:
            ends.append(code)
            return
        trial = code | 1 << bit
        level = strobe(trials + [trial])
        kept, cleared = (code, trial) if level > trip_level else (trial, code)
        walk(trials + [trial], kept, bit - 1)
        if abs(level - trip_level) <= band:
            walk(trials + [trial], cleared, bit - 1)

    walk([], 0, bits - 1)
    return list(dict.fromkeys(ends))


# output

def output_voltage(vref, offset, beta):
    """Regulated output: ea holds its input at vref plus its offset at the gate's level."""
    return (vref + offset) / beta


def output_error(vref, transfer, gate, beta):
    """Signed output error at a code whose transfer is given, with the pass gate at gate."""
    return output_voltage(vref, transfer.offset_at(gate), beta) - TARGET_V


def agreement(model_errors, circuit_code, circuit_error):
    """Difference of the model's and the circuit's signed errors, against the circuit's code
    where the model gives it, else the worst of the model's codes."""
    if circuit_code in model_errors:
        return abs(model_errors[circuit_code] - circuit_error)
    return max(abs(error - circuit_error) for error in model_errors.values())


# noise

def integrated_noise(spectrum, band=NOISE_BAND_HZ):
    """RMS of a density (V/sqrt(Hz)) over the band, by the trapezoid rule on the power.
    spectrum is (frequency, density) rows; the band must lie within them."""
    rows = sorted(spectrum)
    low, high = band
    if rows[0][0] > low * (1 + 1e-9) or rows[-1][0] < high * (1 - 1e-9):
        raise ModelInputError(f"spectrum {rows[0][0]:g} to {rows[-1][0]:g} Hz does not cover {low:g} to {high:g} Hz")
    power = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        slope = (d2 * d2 - d1 * d1) / (f2 - f1)
        p1 = d1 * d1 + slope * (start - f1)
        p2 = d1 * d1 + slope * (stop - f1)
        power += (p1 + p2) / 2 * (stop - start)
    return math.sqrt(power)
