"""Measurements on ngspice waveforms, for the characteriser and the benches (huvox
architecture, sections 7 and 9). Small pure functions on numpy arrays; each raises
MeasureError where there is nothing to measure, never returns a zero in its place.

- read_wrdata(path, names): the columns that ngspice's `wrdata` wrote (with
  `set wr_singlescale`), as {name: array}, time first; a header row (`set wr_vecnames`), if
  there is one, must name time and those vectors.
- crossing(t, v, level, edge, start, stop): the first time in [start, stop] at which v
  crosses level going up (edge "rise") or down ("fall"), linearly interpolated.
- crossing_after(t, v, level, edge, start, t_in, stop, cause): the first crossing after the
  input's crossing t_in; any crossing of level, either way, between start and t_in fails.
- slew(t, v, low, high, edge, start, stop): the time from crossing the first threshold of
  the edge to crossing the second (low then high rising, high then low falling).
- charge(t, i, start, stop): the charge a source delivered over [start, stop], less its
  standing current, taken as the current at stop (as signoff's own rig does).
- worst(values, pick): the greatest or least figure and its key, whatever the order.
"""

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    """A measurement that cannot be made: no crossing, a short or garbled file."""


def read_wrdata(path, names):
    """{"time": t, name: values} from a wrdata file of len(names) vectors on one time scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")
    words = path.read_text(errors="replace").split()
    if words and not _is_number(words[0]):  # a header line of vector names (set wr_vecnames)
        if [word.lower() for word in words[:len(names) + 1]] != ["time", *(name.lower() for name in names)]:
            raise MeasureError(f"{path}: the header row does not name time and {', '.join(names)}")
        words = words[len(names) + 1:]
    try:
        data = np.array([float(word) for word in words], float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled wrdata ({error})") from None
    width = len(names) + 1
    if data.size == 0 or data.size % width:
        raise MeasureError(f"{path}: {data.size} numbers, not rows of {width}")
    data = data.reshape(-1, width).T
    if data.shape[1] < 3 or not np.isfinite(data).all():
        raise MeasureError(f"{path}: fewer than 3 time points or values that are not finite")
    if (np.diff(data[0]) < 0).any():
        raise MeasureError(f"{path}: time does not rise")
    return {"time": data[0], **dict(zip(names, data[1:]))}


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"an edge is rise or fall, not {edge!r}")
    return 1.0 if edge == "rise" else -1.0


def crossings(t, v, level, edge, start=-math.inf, stop=math.inf):
    """Every time in [start, stop] at which v crosses level in the edge's direction."""
    sign = _edge(edge)
    over = (np.asarray(v, float) - level) * sign
    t = np.asarray(t, float)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    times = t[at] + (t[at + 1] - t[at]) * over[at] / (over[at] - over[at + 1])
    return [float(time) for time in times if start <= time <= stop]


def crossing(t, v, level, edge, start=-math.inf, stop=math.inf):
    found = crossings(t, v, level, edge, start, stop)
    if not found:
        raise MeasureError(f"no {edge} through {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    return found[0]


def crossing_after(t, v, level, edge, start, t_in, stop, cause="the input's edge"):
    early = sorted(crossings(t, v, level, "rise", start, t_in) + crossings(t, v, level, "fall", start, t_in))
    if early:
        raise MeasureError(f"the output crosses {level:.4g} V at {early[0] / 1e-9:.4g} ns, before {cause} at "
                           f"{t_in / 1e-9:.4g} ns")
    found = [time for time in crossings(t, v, level, edge, t_in, stop) if time > t_in]
    if not found:
        raise MeasureError(f"the output makes no {edge} through {level:.4g} V after {cause} at {t_in / 1e-9:.4g} ns")
    return found[0]


def slew(t, v, low, high, edge, start=-math.inf, stop=math.inf):
    """Transition time between two thresholds; low < high whatever the edge."""
    if not low < high:
        raise MeasureError(f"slew thresholds {low:.4g} and {high:.4g} V: the low one must lie below the high one")
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(t, v, first, edge, start, stop)
    return crossing(t, v, second, edge, begin, stop) - begin


def charge(t, i, start, stop):
    """Integral of (i - i(stop)) over [start, stop], by trapezoids on the simulator's own points."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    amps = np.interp(times, t, i)
    amps = amps - amps[-1]
    return float(np.sum((amps[1:] + amps[:-1]) / 2 * np.diff(times)))


def worst(values, pick=max):
    """(key, value) of the greatest (pick=max) or least (pick=min) entry of {key: value}."""
    if not values:
        raise MeasureError("no values to pick from")
    if any(not math.isfinite(value) for value in values.values()):
        raise MeasureError("a value that is not finite")
    key = pick(values, key=values.get)
    return key, values[key]
