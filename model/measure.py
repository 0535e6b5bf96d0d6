"""Waveform and log reading for the model's block simulations and the agreement bench.

Every function raises MeasureError when its input is missing, garbled or
does not hold the events it should; none of them returns a default.
"""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---- ngspice output -------------------------------------------------------

def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, {name: values}) for the names asked, which must be the
    file's columns after the scale (time, or frequency for .noise), in that
    order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two points")
    header = [word.lower() for word in rows[0]]
    wanted = [scale] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable number ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The values that a deck printed as 'name = number', for the names asked.

    A name printed twice with different values, a name missing, or a value
    that is not a finite number is an error.
    """
    found = {}
    for line in text.split("\n"):
        match = _FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{match[1]}: not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match[1]}: not finite")
        if match[1] in found and found[match[1]] != value:
            raise MeasureError(f"{match[1]}: printed twice, {found[match[1]]} and {value}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


# ---- edges and levels -----------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def pulse_widths(time, value, level):
    """(rise, width) of each whole high pulse."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"the pulse rising at {rise:.4g} s never falls")
        pulses.append((rise, later[0] - rise))
    return pulses


def intervals(time, start, stop, level, longest=30e-9):
    """Start-to-stop intervals: each start edge (hit) with the stop edge (CLK) after it.

    The edges must alternate, start first and stop last, with every interval
    positive and under `longest`: a start and stop given the wrong way round
    therefore fails here rather than giving plausible numbers.
    """
    starts = crossings(time, start, level, True)
    stops = crossings(time, stop, level, True)
    if len(starts) == 0:
        raise MeasureError("no start edge")
    if len(starts) != len(stops):
        raise MeasureError(f"{len(starts)} start edges against {len(stops)} stop edges")
    edges = sorted([(t, "start") for t in starts] + [(t, "stop") for t in stops])
    kinds = [kind for _, kind in edges]
    if kinds != ["start", "stop"] * len(starts):
        raise MeasureError("start and stop edges do not alternate, start first")
    result = stops - starts
    if np.any(result <= 0) or np.any(result > longest):
        raise MeasureError(f"an interval is outside 0 to {longest:.3g} s")
    return starts, result


def code_at(time, bits, at, vdd):
    """The number that the bit waveforms (most significant first) hold at a time.

    Each bit must sit below 20% or above 80% of vdd there.
    """
    code = 0
    for bit in bits:
        level = value_at(time, bit, at)
        if level > 0.8 * vdd:
            code = 2 * code + 1
        elif level < 0.2 * vdd:
            code = 2 * code
        else:
            raise MeasureError(f"a code bit is at {level:.3f} V at {at:.4g} s, neither 0 nor 1")
    return code


def codes_after(time, strobe, bits, vdd, delay=1e-9):
    """The code held `delay` after each rising edge of the strobe (VALID)."""
    return [code_at(time, bits, edge + delay, vdd) for edge in crossings(time, strobe, vdd / 2)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)
