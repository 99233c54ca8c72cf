"""Phase and amplitude of the clock paths at each vc level of the amp bench."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'python'))
from duiker.measure import (  # noqa: E402
    MeasureError, amplitude, least, offset_ratio, phase_deg, read_wrdata, window_levels, wrap_deg)

# schedule of benches/amp.sp
F0 = 2.4e9
PERIOD = 1 / F0
START = 24 * PERIOD
LEVEL = 14 * PERIOD
SETTLE = 6 * PERIOD
LEVELS = 8
QUADRANTS = 4

# differential nodes of benches/amp.sp's paths.dat, in its order
NODES = ['osum', 'o1', 'o2', 'o3', 'o4', 'o5', 'oout', 'oconv',
         'rmux', 'r1', 'r2', 'r3', 'r4', 'r5', 'rout', 'rconv']
# each path's nodes from its input to its limiter's output
OUTPUT_STAGES = ['osum', 'o1', 'o2', 'o3', 'o4', 'o5', 'oout']
REFERENCE_STAGES = ['rmux', 'r1', 'r2', 'r3', 'r4', 'r5', 'rout']
# the four least amplitudes: the limiters' outputs and the convs' levels
LEAST = [('out', 'oout'), ('ref', 'rout'), ('out_conv', 'oconv'), ('ref_conv', 'rconv')]
# The sequencer holds en low for 20 ns after a code or reference change. The settled figures
# leave out the windows that start sooner after a quadrant change (or after t = 0), in which
# the limiters' offset loops still take up the step of their input's offset.
BLANK = 20e-9


def edges(t, v, t0, t1):
    """Swing between the mean rails of each period, and mean 10-90% rise and fall times."""
    highs, lows = [], []
    start = t0
    while start + PERIOD <= t1 + 1e-15:
        inside = (t >= start) & (t <= start + PERIOD)
        highs.append(v[inside].max())
        lows.append(v[inside].min())
        start += PERIOD
    if not highs:
        raise MeasureError('edge window holds no whole period')
    high, low = float(np.mean(highs)), float(np.mean(lows))
    inside = (t >= t0) & (t <= t1)
    times, values = t[inside], v[inside]

    def crossings(level):
        above = values > level
        index = np.nonzero(above[:-1] != above[1:])[0]
        when = times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (
            times[index + 1] - times[index])
        return when, values[index + 1] > values[index]

    bottom, bottom_up = crossings(low + 0.1 * (high - low))
    top, top_up = crossings(low + 0.9 * (high - low))
    rises = [top[top_up & (top > x)][0] - x for x in bottom[bottom_up] if np.any(top_up & (top > x))]
    falls = [bottom[~bottom_up & (bottom > x)][0] - x for x in top[~top_up]
             if np.any(~bottom_up & (bottom > x))]
    if not rises or not falls:
        raise MeasureError('output has no complete edge')
    return high - low, float(np.mean(rises)), float(np.mean(falls))


def path_report(sizes, means, settled):
    """Figures of both paths: least amplitudes, and each stage's level where its path is least.

    `settled` marks the windows that count for the settled figures.
    """
    settled = np.asarray(settled, dtype=bool)
    if not np.any(settled):
        raise MeasureError('no settled window')
    lines = []
    for label, node in LEAST:
        lines.append(f'least_{label}_mv = {1e3 * least(sizes[node])[1]:.2f}')
        lines.append(f'settled_least_{label}_mv = {1e3 * least(sizes[node][settled])[1]:.2f}')
    for stages, output in ((OUTPUT_STAGES, 'oout'), (REFERENCE_STAGES, 'rout')):
        worst = least(sizes[output])[0]
        lines.append(f'worst_{output}_window = {worst}')
        for node in stages:
            lines.append(f'dc_{node}_mv = {1e3 * means[node][worst]:.2f}')
            lines.append(f'ac_{node}_mv = {1e3 * sizes[node][worst]:.2f}')
        # offset against signal at each node, worst over all windows and over the settled ones
        for node in stages:
            lines.append(f'offset_ratio_{node} = {offset_ratio(means[node], sizes[node]):.4f}')
            ratio = offset_ratio(means[node][settled], sizes[node][settled])
            lines.append(f'settled_offset_ratio_{node} = {ratio:.4f}')
    return lines


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    windows = []
    for quadrant in range(QUADRANTS):
        for level in range(LEVELS):
            t0 = START + (quadrant * LEVELS + level) * LEVEL + SETTLE
            windows.append((quadrant, level, t0, t0 + LEVEL - SETTLE))

    # both paths first: a sample whose output has no edges still shows its amplitudes
    try:
        tpath, *values = read_wrdata(os.path.join(folder, 'paths.dat'), len(NODES))
        sizes, means = {}, {}
        for name, v in zip(NODES, values):
            sizes[name], means[name] = window_levels(
                tpath, v, F0, [(t0, t1) for _, _, t0, t1 in windows])
        changes = [START + quadrant * LEVELS * LEVEL for quadrant in range(1, QUADRANTS)]
        settled = [t0 - max([0.0] + [c for c in changes if c <= t0]) >= BLANK - 1e-12
                   for _, _, t0, _ in windows]
        for line in path_report(sizes, means, settled):
            print(line)
    except MeasureError as error:
        sys.exit(f'amp_post: {error}')

    try:
        t, clkp, clkn, outp, outn, vc, *_ = read_wrdata(os.path.join(folder, 'amp.dat'), 9)
        table = []
        swings, times = [], []
        for quadrant, level, t0, t1 in windows:
            phase = phase_deg(t, outp, outn, clkp, clkn, F0, t0, t1)
            size = amplitude(t, outp, outn, F0, t0, t1)
            inside = (t >= t0) & (t <= t1)
            for side in (outp, outn):
                swing, rise, fall = edges(t, side, t0, t1)
                swings.append(swing)
                times.extend((rise, fall))
            table.append((quadrant, level, float(np.mean(vc[inside])), phase, size))
    except MeasureError as error:
        sys.exit(f'amp_post: {error}')

    # phase taken from the first level of quadrant 0, unwrapped along the staircase
    base = table[0][3]
    rows = []
    for quadrant, level, volts, phase, size in table:
        relative = wrap_deg(phase - base - 90 * quadrant) + 90 * quadrant
        rows.append((quadrant, level, volts, relative, size))

    sizes = np.array([row[4] for row in rows])
    if np.any(sizes <= 0):
        sys.exit('amp_post: output has no fundamental at some level')
    flatness = 10 * math.log10(sizes.max() / sizes.min())

    print(f'flatness_db = {flatness:.4f}')
    print(f'delay_deg = {-base:.3f}')
    print(f'amplitude_mv = {1e3 * sizes.mean():.2f}')
    # worst level and side: the least swing a side and the slowest 10-90% edge
    print(f'swing_v = {min(swings):.4f}')
    print(f'edge_ps = {1e12 * max(times):.2f}')
    least = math.inf
    monotonic = 1
    for quadrant in range(QUADRANTS):
        part = [row for row in rows if row[0] == quadrant]
        volts = np.array([row[2] for row in part])
        phases = np.array([row[3] for row in part])
        steps = np.diff(phases)
        # flat ends within 0.05 deg are saturation, not a reversal
        if np.any(steps < -0.05):
            monotonic = 0
        slopes = 1e3 * np.diff(volts) / np.where(steps > 0, steps, np.nan)
        least = min(least, np.nanmin(slopes)) if np.any(steps > 0) else least
        print(f'span_q{quadrant}_deg = {phases[-1] - phases[0]:.3f}')
        for level, (v, p, a) in enumerate(zip(volts, phases, [row[4] for row in part])):
            print(f'phase_q{quadrant}_l{level}_deg = {p:.3f}')
    print(f'monotonic = {monotonic}')
    print(f'least_mv_per_deg = {least:.3f}')


if __name__ == '__main__':
    main()
