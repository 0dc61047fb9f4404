"""Waveform measurements shared by the BIOLAT bench post scripts."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def read_columns(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with # are skipped, so generated test cases can say where
    they come from.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t, y, level, edge="rise"):
    """Interpolated times where y crosses level, on rising or falling edges."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if edge == "rise":
        hits = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    return [t[i] + (t[i + 1] - t[i]) * y[i] / (y[i] - y[i + 1]) for i in hits]


def value_at(t, y, when):
    """y at time when, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    return float(np.interp(when, t, y))


def largest_fall(t, y, start, stop):
    """How far y falls below its value at start by its lowest point up to stop, or 0."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    lowest = min([value_at(t, y, stop)] + list(y[inside]))
    return max(0.0, value_at(t, y, start) - lowest)


def trip_point(vin, vout):
    """Input voltage of a transfer curve where the output equals the input."""
    vin = np.asarray(vin, dtype=float)
    difference = np.asarray(vout, dtype=float) - vin
    found = crossings(vin, difference, 0.0, "fall") + crossings(vin, difference, 0.0, "rise")
    if len(found) != 1:
        raise MeasureError(f"transfer curve meets the unity line {len(found)} times, not once")
    return found[0]


def rotated(x, y):
    """A decreasing curve in the (u, v) frame turned by 45 degrees, u increasing."""
    u = (np.asarray(x, dtype=float) - np.asarray(y, dtype=float)) / math.sqrt(2)
    v = (np.asarray(x, dtype=float) + np.asarray(y, dtype=float)) / math.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        keep = np.concatenate(([True], np.diff(u) > 0))
        u, v = u[keep], v[keep]
    return u, v


def square_lobes(sweep, out_left, out_right, points=4001):
    """Sides of the largest squares in the two lobes of a butterfly curve.

    out_left is QB against Q = sweep, out_right is Q against QB = sweep. For
    decreasing curves the largest square in a lobe has its diagonal on a
    45 degree line, so its side is the largest gap between the curves along
    that line divided by the square root of two.
    """
    sweep = np.asarray(sweep, dtype=float)
    if len(sweep) < 3 or len(out_left) != len(sweep) or len(out_right) != len(sweep):
        raise MeasureError("butterfly curves are empty or of unequal length")

    u_left, v_left = rotated(sweep, out_left)
    u_right, v_right = rotated(out_right, sweep)
    low, high = max(u_left[0], u_right[0]), min(u_left[-1], u_right[-1])
    if high <= low:
        raise MeasureError("butterfly curves do not overlap")

    u = np.linspace(low, high, points)
    gap = np.interp(u, u_left, v_left) - np.interp(u, u_right, v_right)

    # A lobe lies between two points where the curves meet: a crossing, or an
    # end of the overlap where the curves touch. Slivers beyond a stable point
    # are not lobes.
    touch = 1e-3 * (high - low)
    sign = np.sign(gap)
    bounds = list(np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1)
    if abs(gap[0]) <= touch:
        bounds.insert(0, 0)
    if abs(gap[-1]) <= touch:
        bounds.append(len(gap))
    upper = lower = 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        segment = gap[start:stop]
        upper = max(upper, float(segment.max()))
        lower = max(lower, float(-segment.min()))
    return upper / math.sqrt(2), lower / math.sqrt(2)


def max_square(sweep, out_left, out_right):
    """Read static noise margin: the smaller of the two lobes' largest squares."""
    return min(square_lobes(sweep, out_left, out_right))


def split_at_enable(t, line, line_bar, enable, level):
    """Signed split line - line_bar at each rising crossing of enable through level."""
    times = crossings(t, enable, level, "rise")
    if not times:
        raise MeasureError("the enable never rises through its threshold")
    return [(when, value_at(t, line, when) - value_at(t, line_bar, when)) for when in times]
