"""Figures from ngspice wrdata records for the KEMPAS sign-off rows."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record or argument that cannot give a trustworthy figure."""


# Argument checks

def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _scalar(name, value):
    if np.ndim(value) != 0:
        raise MeasureError(f"{name} must be a single number, got shape {np.shape(value)}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise MeasureError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _finite(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    bad = np.flatnonzero(~np.isfinite(array.ravel()))
    if bad.size:
        raise MeasureError(f"{name} holds a non-finite value at index {bad[0]}")
    return array


def _vector(name, values):
    array = _finite(name, values)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    return array


def _same_length(arrays):
    sizes = {name: len(array) for name, array in arrays.items()}
    if len(set(sizes.values())) > 1:
        listed = ", ".join(f"{name} {size}" for name, size in sizes.items())
        raise MeasureError(f"lengths differ: {listed}")


def _increasing(name, t):
    stalls = np.flatnonzero(np.diff(t) <= 0)
    if stalls.size:
        k = stalls[0]
        raise MeasureError(f"{name} does not increase at index {k + 1} ({t[k]!r} then {t[k + 1]!r})")


def _time_axis(t):
    t = _vector("time", t)
    if t.size < 2:
        raise MeasureError(f"time needs at least two points, got {t.size}")
    _increasing("time", t)
    return t


def _on_axis(name, value, t):
    if np.ndim(value) == 0:
        return np.full(t.size, _scalar(name, value))
    array = _vector(name, value)
    _same_length({"time": t, name: array})
    return array


def _listed(name, items):
    try:
        items = list(items)
    except TypeError:
        raise MeasureError(f"{name} must be a list") from None
    if not items:
        raise MeasureError(f"no {name} given")
    return items


def _column(table, name):
    try:
        values = table[name]
    except KeyError:
        raise MeasureError(f"table has no column {name!r}") from None
    return _vector(name, values)


# Record reading

def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The time column is always returned. With columns given, only those are
    returned besides it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Header
    first, names = lines[0]
    if _number(names[0]) is not None:
        raise MeasureError(f"{path} has no header line (line {first} starts with a number)")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected 'time'")
    repeated = [name for name in names if names.count(name) > 1]
    if repeated:
        raise MeasureError(f"{path}: column {repeated[0]!r} appears more than once")

    # Rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values = [_number(field) for field in fields]
        if None in values:
            field = fields[values.index(None)]
            raise MeasureError(f"{path}:{number}: {field!r} is not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least two are needed")
    data = np.array(rows)

    # Time axis
    stalls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalls.size:
        number = lines[stalls[0] + 2][0]
        raise MeasureError(f"{path}:{number}: time does not increase")

    # Selection
    if columns is None:
        wanted = names
    else:
        if isinstance(columns, str):
            columns = [columns]
        missing = [name for name in columns if name not in names]
        if missing:
            raise MeasureError(f"{path} has no column {missing[0]!r} (columns: {' '.join(names)})")
        wanted = ["time"] + [name for name in columns if name != "time"]
    return {name: data[:, names.index(name)].copy() for name in wanted}


# Waveforms and codes

def crossings(t, v, level, rising=True):
    """Times where v passes level in the given direction, linearly interpolated."""
    t = _time_axis(t)
    v = _vector("signal", v)
    _same_length({"time": t, "signal": v})
    level = _scalar("level", level)

    before, after = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def sample_codes(table, valid, bits, level, delay):
    """Code words read delay after every rising edge of valid, bits MSB first.

    A bit that lies within 10% of the logic swing of the level at its read
    time is undecided, and the record fails. The swing is taken over the valid
    and bit columns together.
    """
    if isinstance(bits, str) or len(bits) == 0:
        raise MeasureError("bits must be a non-empty list of column names")
    time = _time_axis(_column(table, "time"))
    strobe = _column(table, valid)
    levels = [_column(table, name) for name in bits]
    _same_length({"time": time, valid: strobe, **dict(zip(bits, levels))})
    level = _scalar("level", level)
    delay = _scalar("delay", delay)

    edges = crossings(time, strobe, level, rising=True)
    if edges.size == 0:
        raise MeasureError(f"{valid} has no rising edge through {level} V")
    reads = edges + delay
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise MeasureError(f"read times {reads[0]:.4g} s to {reads[-1]:.4g} s fall outside the record")

    margin = 0.1 * max(np.ptp(column) for column in [strobe, *levels])
    codes = np.zeros(edges.size, dtype=np.int64)
    for name, column in zip(bits, levels):
        sampled = np.interp(reads, time, column)
        undecided = np.flatnonzero(np.abs(sampled - level) < margin)
        if undecided.size:
            k = undecided[0]
            raise MeasureError(f"{name} is undecided at {reads[k]:.4g} s ({sampled[k]:.4g} V, level {level} V)")
        codes = 2 * codes + (sampled > level)
    return edges, codes


# Static figures

def ideal_code(vin, vref=1.0, bits=8):
    """Continuous ideal code of a differential input for full scale +-vref."""
    vref = _scalar("vref", vref)
    if vref <= 0:
        raise MeasureError(f"vref must be positive, got {vref}")
    bits = _count("bits", bits, 1)
    vin = _finite("vin", vin)

    lsb = 2 * vref / 2**bits
    return vin / lsb + (2**bits - 1) / 2


def code_error_lsb(codes, vin, vref=1.0, bits=8):
    """Worst distance of any conversion from the ideal code, in LSB."""
    codes = _vector("codes", codes)
    vin = _vector("vin", vin)
    if codes.size == 0:
        raise MeasureError("no conversions given")
    _same_length({"codes": codes, "vin": vin})

    return float(np.max(np.abs(codes - ideal_code(vin, vref, bits))))


def step_means(codes, steps, discard=1):
    """Mean code of every step in order, after dropping its first conversions."""
    codes = _vector("codes", codes)
    try:
        labels = list(steps)
    except TypeError:
        raise MeasureError("steps must be a sequence of labels") from None
    if codes.size == 0:
        raise MeasureError("no conversions given")
    _same_length({"codes": codes, "steps": labels})
    discard = _count("discard", discard, 0)

    # Contiguous runs
    runs = []
    start = 0
    for k in range(1, len(labels) + 1):
        if k == len(labels) or labels[k] != labels[start]:
            runs.append((labels[start], start, k))
            start = k
    order = [label for label, _, _ in runs]
    for label in order:
        if order.count(label) > 1:
            raise MeasureError(f"step {label!r} is not contiguous")

    # Means
    means = []
    for label, start, stop in runs:
        kept = codes[start + discard:stop]
        if kept.size == 0:
            raise MeasureError(f"step {label!r} keeps no conversion ({stop - start} recorded, {discard} discarded)")
        means.append(kept.mean())
    return np.array(means)


def inl_lsb(vin, means):
    """Worst distance of the inner step means from the line through the outer two, in LSB.

    The outer steps are those with the lowest and the highest input, wherever
    they sit in the list.
    """
    vin = _vector("vin", vin)
    means = _vector("means", means)
    _same_length({"vin": vin, "means": means})
    if vin.size < 3:
        raise MeasureError(f"need at least three steps, got {vin.size}")

    # Outer steps
    low, high = int(np.argmin(vin)), int(np.argmax(vin))
    for name, k in (("lowest", low), ("highest", high)):
        if np.count_nonzero(vin == vin[k]) > 1:
            raise MeasureError(f"the {name} input {vin[k]} V is shared by more than one step")

    slope = (means[high] - means[low]) / (vin[high] - vin[low])
    line = means[low] + slope * (vin - vin[low])
    inner = np.ones(vin.size, dtype=bool)
    inner[[low, high]] = False
    return float(np.max(np.abs(means[inner] - line[inner])))


# Supply figures

def _window(t, t0, t1):
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 == t0:
        raise MeasureError(f"window [{t0}, {t1}] s is empty")
    if t1 < t0:
        raise MeasureError(f"window [{t0}, {t1}] s is reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] s lies outside the data [{t[0]}, {t[-1]}] s")
    return t0, t1


def _window_mean(t, y, t0, t1):
    inside = (t > t0) & (t < t1)
    points = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(points, t, y)
    area = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2
    return area / (t1 - t0)


def average_power_uw(t, sources, t0, t1):
    """Average power delivered by voltage sources over [t0, t1], in uW.

    Every source is a (voltage, current) pair, each a number or an array on
    t. The current is the ngspice branch current, which is negative while the
    source delivers power.
    """
    t = _time_axis(t)
    t0, t1 = _window(t, t0, t1)
    sources = _listed("sources", sources)

    power = np.zeros(t.size)
    for k, source in enumerate(sources):
        try:
            voltage, current = source
        except (TypeError, ValueError):
            raise MeasureError(f"source {k} is not a (voltage, current) pair") from None
        power += _on_axis(f"source {k} voltage", voltage, t) * _on_axis(f"source {k} current", current, t)
    return float(-_window_mean(t, power, t0, t1) * 1e6)


def mean_current_na(t, currents, t0, t1):
    """Sum of the magnitudes of the source currents averaged over [t0, t1], in nA."""
    t = _time_axis(t)
    t0, t1 = _window(t, t0, t1)
    currents = _listed("currents", currents)

    total = 0.0
    for k, current in enumerate(currents):
        values = _vector(f"current {k}", current)
        _same_length({"time": t, "current": values})
        total += abs(_window_mean(t, values, t0, t1))
    return float(total * 1e9)


def settled_current_na(currents):
    """Sum of the magnitudes of operating-point branch currents, in nA."""
    currents = _listed("currents", currents)
    return float(sum(abs(_scalar(f"current {k}", current)) for k, current in enumerate(currents)) * 1e9)


# Wake-up

def wake_ns(code_times, codes, t_release, tol_lsb=1.5, settled_count=10):
    """Time from release until every later code lies within tol_lsb of the settled code, in ns.

    Only codes after the release count. The settled code is the mean of the
    last settled_count of them.
    """
    times = _vector("code_times", code_times)
    codes = _vector("codes", codes)
    _same_length({"code_times": times, "codes": codes})
    _increasing("code_times", times)
    t_release = _scalar("t_release", t_release)
    tol_lsb = _scalar("tol_lsb", tol_lsb)
    if tol_lsb <= 0:
        raise MeasureError(f"tol_lsb must be positive, got {tol_lsb}")
    settled_count = _count("settled_count", settled_count, 1)

    after = times > t_release
    times, codes = times[after], codes[after]
    if times.size < settled_count + 1:
        raise MeasureError(f"{times.size} codes follow the release, at least {settled_count + 1} are needed")

    settled = codes[-settled_count:].mean()
    outside = np.flatnonzero(np.abs(codes - settled) > tol_lsb)
    first = outside[-1] + 1 if outside.size else 0
    if first == times.size:
        raise MeasureError(f"the last code {codes[-1]} is off the settled code {settled:.3f} by more than {tol_lsb} LSB")
    return float((times[first] - t_release) * 1e9)


# Noise-shaping loop

def residue_a(trip_plus, trip_minus, stored_plus, stored_minus):
    """Residue coefficient a from comparator trip points at two stored errors, all in volts.

    The comparator trips where the top-plate voltage plus a times the stored
    error is zero, so trip(E) = offset - a E.
    """
    trip_plus = _scalar("trip_plus", trip_plus)
    trip_minus = _scalar("trip_minus", trip_minus)
    stored_plus = _scalar("stored_plus", stored_plus)
    stored_minus = _scalar("stored_minus", stored_minus)
    if stored_plus == stored_minus:
        raise MeasureError(f"the stored errors are equal ({stored_plus} V)")

    return -(trip_plus - trip_minus) / (stored_plus - stored_minus)


def share_ratio(stored, held):
    """Share ratio k of the residue capacitors from a converter record, in volts.

    stored is the top-plate residue E(N-1) that a conversion leaves, held the
    residue nodes' difference R(N) during the next one. The fit has an
    intercept, so that charge injected by the clear and share switches does
    not count as sharing.
    """
    stored = _vector("stored", stored)
    held = _vector("held", held)
    _same_length({"stored": stored, "held": held})
    if stored.size < 3:
        raise MeasureError(f"need at least three conversions, got {stored.size}")
    if np.ptp(stored) == 0:
        raise MeasureError("every stored error is the same, so the share ratio is not determined")

    slope, _ = np.polyfit(stored, held, 1)
    return float(slope)


def decision_weight(top, held, decided, weights=np.arange(0.5, 4.0005, 0.001)):
    """Residue weight w that the comparator's own decisions show.

    The comparator takes a 1 where top + w held is above its threshold, all
    read at the start of each decision. For every w on the grid we find the
    threshold that the fewest decisions disagree with, and return the centre
    of the range of w that leaves the fewest, with that range and count.
    """
    top = _vector("top", top)
    held = _vector("held", held)
    decided = _vector("decided", decided)
    _same_length({"top": top, "held": held, "decided": decided})
    if not np.all((decided == 0) | (decided == 1)):
        raise MeasureError("decided holds a value other than 0 or 1")
    if decided.all() or not decided.any():
        raise MeasureError("every decision went the same way")
    weights = _vector("weights", weights)
    if weights.size < 3:
        raise MeasureError("the weight grid needs at least three points")
    _increasing("weights", weights)

    # Fewest disagreements for each w
    margins = top[None, :] + weights[:, None] * held[None, :]
    order = np.argsort(margins, axis=1)
    ones = decided[order]
    below = np.hstack([np.zeros((weights.size, 1)), np.cumsum(ones, axis=1)])
    zeros_below = np.arange(top.size + 1)[None, :] - below
    wrong = (below + (top.size - decided.sum()) - zeros_below).min(axis=1)

    best = np.flatnonzero(wrong == wrong.min())
    low, high = weights[best[0]], weights[best[-1]]
    if best[0] == 0 or best[-1] == weights.size - 1:
        raise MeasureError(f"the decisions fit w from {low:.3f} to {high:.3f}, which reaches the end of the grid")
    return float((low + high) / 2), float(low), float(high), int(wrong.min())


# Common mode over the decisions

def decision_spread(t, v, edges, windows, count=8):
    """Worst peak-to-peak of v read at the edges inside each (start, stop) window.

    Every window must hold exactly count edges, one for each decision of its
    conversion.
    """
    t = _time_axis(t)
    v = _vector("signal", v)
    _same_length({"time": t, "signal": v})
    edges = _vector("edges", edges)
    count = _count("count", count, 2)
    windows = _listed("windows", windows)

    worst = 0.0
    for k, window in enumerate(windows):
        try:
            start, stop = (_scalar(f"window {k} start", window[0]), _scalar(f"window {k} stop", window[1]))
        except (TypeError, IndexError):
            raise MeasureError(f"window {k} is not a (start, stop) pair") from None
        if stop <= start:
            raise MeasureError(f"window {k} [{start}, {stop}] s is empty or reversed")
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size != count:
            raise MeasureError(f"window {k} holds {inside.size} edges, {count} expected")
        if inside[0] < t[0] or inside[-1] > t[-1]:
            raise MeasureError(f"window {k} edges fall outside the record")
        worst = max(worst, float(np.ptp(np.interp(inside, t, v))))
    return worst
