"""Detector slope, fold margin, centre skew and slope against the replica from the det bench."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'python'))
from duiker.measure import MeasureError, phase_deg, read_wrdata, wrap_deg  # noqa: E402

# schedule of benches/det.sp
F0 = 2.4e9
PERIOD = 1 / F0
START = 16 * PERIOD
LEVEL = 24 * PERIOD
WINDOW = 8 * PERIOD
LEVELS = 14

# vdet is fitted from this far into each level, in comparator periods (4 clock periods)
COMPARATOR = 4 * PERIOD
FIT_FROM = 2
TAUS = np.arange(0.5e-9, 40e-9, 0.05e-9)

# the two levels next to the I axis: the top of quadrant 3 and the bottom of quadrant 0
AXIS_LEVELS = (6, 7)

# the string taps of code 15 give 31/64 of the replica's span
TAP_FRACTION = 31 / 64

# the detector's range about its axis, and the least spacing of levels for a local slope
RANGE_DEG = 45.0
SPACING_DEG = 10.0


def level_window(level):
    end = START + (level + 1) * LEVEL
    return end - WINDOW, end


def settled(t, v):
    """Settled value of v in every level, with the time constant they share.

    The averaging's slow pole (about 5 ns) leaves part of each step unsettled at the end of a
    level. v is averaged over whole comparator periods, which removes the XOR ripple and the
    comparator's kickback, and each level is fitted to a + b exp(-t/tau) with one tau for all.
    """
    levels = []
    for level in range(LEVELS):
        end = START + (level + 1) * LEVEL
        begin = end - LEVEL + FIT_FROM * COMPARATOR
        count = int(round((end - begin) / COMPARATOR))
        times = begin + COMPARATOR * (np.arange(count) + 0.5)
        means = [mean_over(t, v, time - COMPARATOR / 2, time + COMPARATOR / 2) for time in times]
        levels.append((times - begin, np.array(means)))
    best = None
    for tau in TAUS:
        residual, values = 0.0, []
        for times, means in levels:
            basis = np.vstack([np.ones_like(times), np.exp(-times / tau)]).T
            coefficients, _, _, _ = np.linalg.lstsq(basis, means, rcond=None)
            residual += float(np.sum((basis @ coefficients - means) ** 2))
            values.append(coefficients[0])
        if best is None or residual < best[0]:
            best = (residual, tau, values)
    if best[1] in (TAUS[0], TAUS[-1]):
        raise MeasureError('settling fit ran to the end of its range')
    return np.array(best[2]), best[1]


def mean_over(t, v, t0, t1):
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 10:
        raise MeasureError(f'too few samples in {t0:.4g}..{t1:.4g} s')
    grid = np.linspace(t0, t1, 2001)
    return float(np.mean(np.interp(grid, t, v)))


def fold_position(xs, vs, slope, offset, side):
    """Fold of an ideal XOR triangle on one side: the fitted line meets a line of the opposite
    slope through the outermost point, which must lie past the fold."""
    index = int(np.argmax(xs)) if side > 0 else int(np.argmin(xs))
    x_out, v_out = xs[index], vs[index]
    if side * (offset + slope * x_out - v_out) <= 0:
        name = 'upper' if side > 0 else 'lower'
        raise MeasureError(f'the sweep does not pass the {name} fold')
    return (v_out + slope * x_out - offset) / (2 * slope)


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        t, clkp, clkn, outp, outn, vdetp, vdetn, vrefp, vrefn, refp, refn = read_wrdata(
            os.path.join(folder, 'det.dat'), 10)
        if t[-1] < START + LEVELS * LEVEL - 1e-12:
            raise MeasureError(f'record ends at {t[-1]:.4g} s, before the last level')
        phases, vref, skews = [], [], []
        for level in range(LEVELS):
            t0, t1 = level_window(level)
            phases.append(phase_deg(t, outp, outn, clkp, clkn, F0, t0, t1))
            vref.append(mean_over(t, vrefp - vrefn, t0, t1))
            # reference against output at the XOR's inputs
            skews.append(phase_deg(t, refp, refn, outp, outn, F0, t0, t1))
        vdet, tau = settled(t, vdetp - vdetn)
    except MeasureError as error:
        sys.exit(f'det_post: {error}')

    # phase unwrapped along the sweep, then taken from the I axis
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        unwrapped.append(unwrapped[-1] + wrap_deg(phase - unwrapped[-1]))
    unwrapped = np.array(unwrapped)
    if unwrapped[-1] - unwrapped[0] < 150:
        sys.exit('det_post: the sweep covers less than 150 deg of output phase')
    axis = np.mean([unwrapped[i] for i in AXIS_LEVELS])

    # levels in order of phase: the two ends of a quadrant may overlap near the axis
    order = np.argsort(unwrapped)
    x = unwrapped[order] - axis
    v = np.array(vdet)[order]

    # centre: zero crossing of vdet nearest the axis
    crossings = [i for i in range(LEVELS - 1) if v[i] < 0 <= v[i + 1]]
    if not crossings:
        sys.exit('det_post: vdet does not cross zero along the sweep')
    i = min(crossings, key=lambda j: abs(x[j]))
    centre = x[i] - v[i] * (x[i + 1] - x[i]) / (v[i + 1] - v[i])

    # slopes inside the range about the axis
    inside = np.abs(x) <= RANGE_DEG + 2.0
    if inside.sum() < 4:
        sys.exit('det_post: fewer than four levels inside the detector range')
    fit_slope, fit_offset = np.polyfit(x[inside], v[inside], 1)
    # least slope between levels at least SPACING_DEG apart, so that the two levels next to
    # the axis do not make a short, noisy step
    kept = [0]
    for j in range(1, LEVELS):
        if x[j] - x[kept[-1]] >= SPACING_DEG:
            kept.append(j)
    local = [(v[b] - v[a]) / (x[b] - x[a]) for a, b in zip(kept, kept[1:])
             if abs((x[a] + x[b]) / 2) <= RANGE_DEG]
    if not local:
        sys.exit('det_post: no pair of levels inside the detector range')
    least = min(local)
    if least <= 0:
        sys.exit('det_post: vdet does not rise through the detector range')

    # folds of the triangle through the outermost points
    try:
        upper = fold_position(x, v, fit_slope, fit_offset, +1)
        lower = fold_position(x, v, fit_slope, fit_offset, -1)
    except MeasureError as error:
        sys.exit(f'det_post: {error}')
    margin = min(upper - RANGE_DEG, -RANGE_DEG - lower)

    span = np.mean(vref) / TAP_FRACTION
    if span <= 0:
        sys.exit('det_post: the string gives no span')
    ratio = fit_slope / (span / 90.0)

    # skew at the XOR inputs: the reference's lead over the output, less the 90 - x it should be
    skew_inputs = np.mean([wrap_deg(skews[i] - 90.0 + unwrapped[i] - axis) for i in AXIS_LEVELS])

    print(f'slope_mv_deg = {1e3 * least:.4f}')
    print(f'slope_fit_mv_deg = {1e3 * fit_slope:.4f}')
    print(f'dv_detector_mv = {90e3 * fit_slope:.2f}')
    print(f'dv_replica_mv = {1e3 * span:.2f}')
    print(f'slope_replica = {ratio:.5f}')
    print(f'fold_upper_deg = {upper:.2f}')
    print(f'fold_lower_deg = {lower:.2f}')
    print(f'fold_margin_deg = {margin:.2f}')
    print(f'centre_deg = {centre:.3f}')
    print(f'skew_deg = {skew_inputs:.3f}')
    print(f'settling_tau_ns = {1e9 * tau:.3f}')
    for level in range(LEVELS):
        print(f'point{level}_deg = {x[level]:.3f}')
        print(f'point{level}_mv = {1e3 * v[level]:.3f}')


if __name__ == '__main__':
    main()
