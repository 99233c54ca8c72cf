"""Phase, amplitude and settling of simulated clocks."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot be measured: missing, truncated, garbled or too short."""


def read_wrdata(path, ncols):
    """Columns of an ngspice `wrdata` file as numpy arrays.

    ngspice writes each vector as a (time, value) pair of columns, so a file of n vectors has 2n
    columns. Returns [time, v1, v2, ...] with the time column checked to be the same for all.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * ncols:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * ncols}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")

    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, 2 * ncols, 2):
        if not np.array_equal(time, data[:, column]):
            raise MeasureError(f"{path}: time columns differ")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return [time] + [data[:, column + 1] for column in range(0, 2 * ncols, 2)]


def whole_periods(t, f0, t0, t1):
    """Window [t0, t0 + n/f0] of whole periods inside [t0, t1], checked against the record."""
    periods = math.floor((t1 - t0) * f0 + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s holds no whole period at {f0:.4g} Hz")
    end = t0 + periods / f0
    _inside_record(t, t0, end)
    return t0, end


def _inside_record(t, t0, t1):
    """Refuse a window [t0, t1] that reaches outside the record's times t."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(
            f"window {t0:.4g}..{t1:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s"
        )


def period_grid(t, v, f0, t0, t1):
    """Whole periods of f0 in [t0, t1] and v on a grid of their ends and the samples between."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value differ in shape")
    start, end = whole_periods(t, f0, t0, t1)
    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    return start, end, grid, np.interp(grid, t, v)


def fundamental(t, v, f0, t0, t1):
    """Complex amplitude of the f0 component of v over whole periods in [t0, t1].

    The samples are linearly interpolated (as ngspice's transient is between time points), and the
    product with exp(-j w t) is integrated exactly on each piece, so a non-uniform time step adds no
    error beyond that of the interpolation. v(t) = A cos(w t + p) gives A exp(j p).
    """
    start, end, grid, values = period_grid(t, v, f0, t0, t1)
    omega = 2 * math.pi * f0

    # exact integral of a line times exp(-j w t) over each piece
    a, b = grid[:-1], grid[1:]
    va, vb = values[:-1], values[1:]
    h = b - a
    ea, eb = np.exp(-1j * omega * a), np.exp(-1j * omega * b)
    jw = 1j * omega
    slope = (vb - va) / h
    integral = (va * ea - vb * eb) / jw + slope * (ea - eb) / (jw * jw)
    return 2 * integral.sum() / (end - start)


def phase_deg(t, vp, vn, rp, rn, f0, t0, t1):
    """Phase lead of (vp - vn) over (rp - rn) at f0, in degrees, wrapped to (-180, 180]."""
    signal = fundamental(t, np.asarray(vp) - np.asarray(vn), f0, t0, t1)
    reference = fundamental(t, np.asarray(rp) - np.asarray(rn), f0, t0, t1)
    if abs(signal) == 0 or abs(reference) == 0:
        raise MeasureError("no component at the fundamental")
    return wrap_deg(math.degrees(np.angle(signal / reference)))


def amplitude(t, vp, vn, f0, t0, t1):
    """Amplitude of the fundamental of (vp - vn)."""
    return abs(fundamental(t, np.asarray(vp) - np.asarray(vn), f0, t0, t1))


def wrap_deg(angle):
    """Angle wrapped to (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def phase_track(t, vp, vn, rp, rn, f0, t0, t1, periods=8):
    """Phase in consecutive windows of `periods` periods: (window centres, phases in degrees).

    Successive phases are unwrapped against each other, so a track that crosses +/-180 stays
    continuous.
    """
    span = periods / f0
    count = math.floor((t1 - t0) / span + 1e-6)
    if count < 1:
        raise MeasureError("track window shorter than one averaging window")
    centres, phases = [], []
    for index in range(count):
        start = t0 + index * span
        phase = phase_deg(t, vp, vn, rp, rn, f0, start, start + span)
        if phases:
            phase = phases[-1] + wrap_deg(phase - phases[-1])
        centres.append(start + span / 2)
        phases.append(phase)
    return np.array(centres), np.array(phases)


def first_alive(t, vp, vn, f0, t0, t1, floor, periods=8):
    """Start of the first window of `periods` periods in [t0, t1] whose fundamental amplitude of
    (vp - vn) reaches `floor`; None if none does. Used where an output starts from rest."""
    if not floor > 0:
        raise MeasureError("amplitude floor must be positive")
    span = periods / f0
    count = math.floor((t1 - t0) / span + 1e-6)
    for index in range(count):
        start = t0 + index * span
        if amplitude(t, vp, vn, f0, start, start + span) >= floor:
            return start
    return None


def mean_phase(centres, phases, t0, t1):
    """Mean of a phase track over windows whose centres lie in [t0, t1]."""
    centres = np.asarray(centres)
    chosen = (centres >= t0) & (centres <= t1)
    if not chosen.any():
        raise MeasureError(f"no phase window inside {t0:.4g}..{t1:.4g} s")
    return float(np.mean(np.asarray(phases)[chosen]))


def settling_time(centres, phases, final, tolerance, start):
    """Time from `start` until the track enters and stays within `tolerance` of `final`.

    Returns None where the last window is still outside (never settled). A window counts from its
    centre; the track must have windows after `start`.
    """
    centres = np.asarray(centres)
    phases = np.asarray(phases)
    after = centres >= start
    if not after.any():
        raise MeasureError("no phase window after the start")
    outside = np.abs(phases[after] - final) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(centres[after][0] - start)
    last_out = np.nonzero(outside)[0][-1]
    return float(centres[after][last_out + 1] - start)


def both_levels(t, v, level, t0, t1):
    """Whether a two-level waveform sits both above and below `level` within [t0, t1].

    A loop whose decisions stay one way over a window is still walking, not dithering about
    its lock point. The window must hold samples, and every sample in it must be finite.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasureError("time and waveform differ in length")
    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise MeasureError(f"no samples inside {t0:.4g}..{t1:.4g} s")
    values = v[inside]
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform not finite")
    return bool((values > level).any() and (values < level).any())


def worst(values):
    """(index, value) of the entry with the largest magnitude; the first of equal ones."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("value not finite")
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return index, values[index]


def errors_about_mean(phases):
    """Each phase less the mean of all, for errors taken after removing their mean."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise MeasureError("no phases")
    return phases - phases.mean()


def rising_edges(t, v, level):
    """Times at which v crosses `level` upwards, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value differ in shape or hold fewer than two samples")
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    if index.size == 0:
        raise MeasureError(f"no rising crossing of {level:.4g}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_phase_deg(t, v, f0, t0, t1):
    """Phase of the zero crossings of v over whole periods of f0 in [t0, t1], in degrees.

    Given as the phase p of the cosine A cos(w t + p) with the same crossings, from the mean of
    the rising and the falling crossings, so a limiter that switches on the crossings sees p. A
    window without a crossing of each sense in every period fails.
    """
    start, end = whole_periods(np.asarray(t, dtype=float), f0, t0, t1)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasureError("time and value differ in shape")
    periods = round((end - start) * f0)
    try:
        rising = rising_edges(t, v, 0.0)
        falling = rising_edges(t, -v, 0.0)
    except MeasureError as error:
        raise MeasureError(f"no zero crossing in {start:.4g}..{end:.4g} s") from error

    # half open, so a crossing on the window's end is not counted twice
    rising = rising[(rising >= start) & (rising < end)]
    falling = falling[(falling >= start) & (falling < end)]
    if rising.size != periods or falling.size != periods:
        raise MeasureError(
            f"{rising.size} rising and {falling.size} falling crossings in {periods} periods"
        )

    # a cosine rises through zero at w t + p = -90 deg and falls at +90 deg
    omega = 2 * math.pi * f0
    phases = np.concatenate((-math.pi / 2 - omega * rising, math.pi / 2 - omega * falling))
    return wrap_deg(math.degrees(np.angle(np.mean(np.exp(1j * phases)))))


def sample_at(t, v, times):
    """v interpolated at each of `times`, which must lie inside the record."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample time outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, np.asarray(v, dtype=float))


def steps_in_range(steps, signs, low, high):
    """How many steps move the right way (sign +1 up, -1 down) by `low` to `high` in magnitude."""
    steps = list(steps)
    signs = list(signs)
    if not steps or len(steps) != len(signs):
        raise MeasureError("steps and their directions differ in count or are empty")
    if any(not math.isfinite(step) for step in steps):
        raise MeasureError("step not finite")
    if any(sign not in (1, -1) for sign in signs):
        raise MeasureError("direction is not +1 or -1")
    return sum(1 for step, sign in zip(steps, signs) if low <= sign * step <= high)


def count_steps(changes, sign, floor):
    """Changes that are steps the given way: above `floor` and half the largest change that way.

    A step that has not fully settled by the next sample leaves a tail of under half of it in
    the next change, which is not counted.
    """
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0 or not np.all(np.isfinite(changes)):
        raise MeasureError("no changes, or a change not finite")
    moves = sign * changes
    threshold = max(moves.max() / 2, floor)
    return int(np.count_nonzero(moves > threshold))


def period_mean(t, v, f0, t0, t1):
    """Mean of v over whole periods of f0 from t0, exact for the linear interpolation of v."""
    start, end, grid, values = period_grid(t, v, f0, t0, t1)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(area / (end - start))


def settled_mean(t, v, f0, t1, periods, tolerance):
    """Mean of v over the last `periods` periods before t1, checked for settling.

    The mean over the `periods` periods before those must agree within `tolerance`, or the level
    has not settled and no value is given.
    """
    span = periods / f0
    last = period_mean(t, v, f0, t1 - span, t1)
    before = period_mean(t, v, f0, t1 - 2 * span, t1 - span)
    if abs(last - before) > tolerance:
        raise MeasureError(
            f"not settled before {t1:.4g} s: {before:.6g} then {last:.6g} (tolerance {tolerance:.3g})"
        )
    return last


def _points(x, y, least):
    """x and y as float arrays of equal length, at least `least` points, every value finite."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < least:
        count = {2: "two", 3: "three"}.get(least, str(least))
        raise MeasureError(f"need {count} points or more of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("value not finite")
    return x, y


def least_slope(x, y, low, high):
    """(slope, index) of the least slope between neighbouring points in x order.

    Only pairs whose midpoint lies in [low, high] count; index is that of the pair's first point
    after sorting. x must hold distinct values.
    """
    x, y = _points(x, y, 2)
    order = np.argsort(x)
    xs, ys = x[order], y[order]
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("points share an abscissa")
    best = None
    for index in range(xs.size - 1):
        middle = (xs[index] + xs[index + 1]) / 2
        if low <= middle <= high:
            slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
            if best is None or slope < best[0]:
                best = (float(slope), index)
    if best is None:
        raise MeasureError(f"no pair of points inside {low:g}..{high:g}")
    return best


def zero_crossing(x, y):
    """Abscissa where y, taken in x order, first crosses zero upwards (linear between points)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("need two points or more of equal length")
    order = np.argsort(x)
    xs, ys = x[order], y[order]
    for index in range(xs.size - 1):
        if ys[index] < 0 <= ys[index + 1]:
            return float(xs[index] - ys[index] * (xs[index + 1] - xs[index]) / (ys[index + 1] - ys[index]))
    raise MeasureError("no rising zero crossing")


def uniform(t, v, t0, t1, step):
    """v on a uniform grid of `step` over [t0, t1], linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value differ in shape")
    _inside_record(t, t0, t1)
    if t1 - t0 < 2 * step:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is shorter than two steps")
    if not np.all(np.isfinite(v)):
        raise MeasureError("value not finite")
    grid = np.arange(t0, t1, step)
    return grid, np.interp(grid, t, v)


def edge_times(t, v, t0, t1, step=0.1e-12):
    """(rise, fall): mean 10-90% rise and 90-10% fall time of v in [t0, t1].

    The levels are the extremes of v in the window. Only whole edges count, from a sample below
    the 10% level to the next above the 90% level (or back), so a window cut through an edge
    loses that edge alone.
    """
    grid, values = uniform(t, v, t0, t1, step)
    low, high = values.min(), values.max()
    if high - low <= 0:
        raise MeasureError("flat waveform")
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    state = np.where(values <= ten, -1, np.where(values >= ninety, 1, 0))
    times = {1: [], -1: []}
    last = 0
    left = None
    for index in np.flatnonzero(state):
        level = state[index]
        if level != last:
            if last != 0 and left is not None:
                times[level].append(grid[index] - left)
            last = level
        left = grid[index]
    if not times[1] or not times[-1]:
        raise MeasureError("no whole rising and falling edge in the window")
    return float(np.mean(times[1])), float(np.mean(times[-1]))


def slowest_edge(t, waveforms, t0, t1):
    """Slowest of the rise and fall times of every waveform in [t0, t1]."""
    if not waveforms:
        raise MeasureError("no waveform")
    return max(max(edge_times(t, v, t0, t1)) for v in waveforms)


def transition_share(t, v, t0, t1, band=0.8, step=0.1e-12):
    """Share of [t0, t1] in which |v| lies under `band` of its full value.

    v switches between plus and minus a full value, taken as the largest |v| in the window; the
    time it spends in between is the time in transition.
    """
    _, values = uniform(t, v, t0, t1, step)
    full = np.abs(values).max()
    if full <= 0:
        raise MeasureError("flat waveform")
    return float(np.mean(np.abs(values) < band * full))


def straight_line_departure(x, y):
    """(slope, departure): least-squares line through (x, y) and the largest |y - line| / slope."""
    x, y = _points(x, y, 3)
    slope, offset = np.polyfit(x, y, 1)
    if slope == 0:
        raise MeasureError("flat line")
    departure = np.abs(y - (slope * x + offset)).max() / abs(slope)
    return float(slope), float(departure)


def _values(values, empty, bad, positive=False):
    """values as floats; none, a value not finite or (with positive) not above zero fail."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(empty)
    if any(not math.isfinite(value) or (positive and value <= 0) for value in values):
        raise MeasureError(bad)
    return values


def phase_spread_deg(phases):
    """Largest less smallest of a set of phases in degrees, taken across the +/-180 wrap."""
    phases = _values(phases, "no phases", "phase not finite")
    offsets = [wrap_deg(phase - phases[0]) for phase in phases]
    return max(offsets) - min(offsets)


def range_db(amplitudes):
    """Largest over smallest of a set of amplitudes, in dB."""
    amplitudes = _values(amplitudes, "no amplitudes", "amplitude not finite or not positive",
                         positive=True)
    return 20 * math.log10(max(amplitudes) / min(amplitudes))


def window_levels(t, v, f0, windows):
    """Fundamental amplitude and whole-period mean of v in each (t0, t1) window, as arrays."""
    if not windows:
        raise MeasureError("no windows")
    sizes, means = [], []
    for t0, t1 in windows:
        sizes.append(abs(fundamental(t, v, f0, t0, t1)))
        means.append(period_mean(t, v, f0, t0, t1))
    return np.array(sizes), np.array(means)


def least(values):
    """(index, value) of the smallest entry; the first of equal ones."""
    values = _values(values, "nothing to pick from", "value not finite")
    index = min(range(len(values)), key=lambda position: (values[position], position))
    return index, values[index]


def offset_ratio(means, sizes):
    """Largest |mean| over fundamental amplitude across windows: a node's offset against its signal."""
    means = np.asarray(means, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    if means.shape != sizes.shape or means.size == 0:
        raise MeasureError("means and amplitudes differ in shape or are empty")
    if not (np.all(np.isfinite(means)) and np.all(np.isfinite(sizes))):
        raise MeasureError("value not finite")
    if np.any(sizes <= 0):
        raise MeasureError("a window has no fundamental")
    return float(np.max(np.abs(means) / sizes))


def read_print(path, names):
    """Values of ngspice `print` lines (`name = value`) in a file, by name.

    Every name asked for must stand once with a number.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number: {value.strip()[:40]}") from error
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def steps_within(t, t0, t1):
    """The time steps of a record between t0 and t1; the window must lie inside the record."""
    t = np.asarray(t, dtype=float)
    _inside_record(t, t0, t1)
    inside = t[(t >= t0) & (t <= t1)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two time points in {t0:.4g}..{t1:.4g} s")
    return np.diff(inside)
