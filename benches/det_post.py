"""Detector slope, slope against the replica, zero, skew, quadrature and XOR levels from det."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'python'))
from duiker.measure import (  # noqa: E402
    MeasureError, amplitude, edge_phase_deg, fundamental, least_slope, period_mean, phase_deg,
    phase_spread_deg, range_db, read_print, read_wrdata, settled_mean, slowest_edge,
    straight_line_departure, transition_share, wrap_deg, zero_crossing)

F0 = 2.4e9
PERIOD = 1 / F0
WINDOW = 4

# levels with the reference on -I: quadrant 0 from -6.5 to -61.5 deg about the Q axis, then
# quadrant 1 from 28.5 to 6.5 and from 61.5 to 39.5 deg, 11 deg apart
SWEEP_LEVELS = 12
REFERENCE_LEVELS = 3
LEVELS = SWEEP_LEVELS + REFERENCE_LEVELS
SWEEP = tuple(range(SWEEP_LEVELS))
# the first level of quadrant 1, which the schedule lengthens
SWITCH = 6
# the string settles from the operating point over about 30 ns at slow_cold, where the
# replica's static current lies 13% above its running one, so the span is read on the last
# three levels of the sweep; it moves less than 0.2% with the phase
SPAN = (9, 10, 11)
# the same interpolator state with the references -I, I, Q and -Q
SKEW = {'i': 12, 'q': 13, 'mi': 11, 'mq': 14}

# the string taps of code 15 give 31/64 of the replica's span
TAP_FRACTION = 31 / 64

# the detector's range about its axis; the averaged current must settle to 0.2 uA
RANGE_DEG = 45.0
SPACING_DEG = 10.0
TOLERANCE = 0.2e-6


def read_schedule(path):
    """Start, sweep level, the switch level's extra, reference level and end of the run, in s.

    Each is a whole number of periods, and they must add up to the end.
    """
    names = ('v(schstart)', 'v(schlevel)', 'v(schswitch)', 'v(schref)', 'v(schend)')
    values = read_print(path, names)
    periods = {name: values[name] * F0 for name in names}
    for name, count in periods.items():
        if count < 0 or abs(count - round(count)) > 1e-3:
            raise MeasureError(f'{path}: {name} is not a whole number of periods ({count:.4f})')
    start, level, switch, reference, end = (round(periods[name]) for name in names)
    if min(level, reference) < 2 * WINDOW:
        raise MeasureError(f'{path}: levels shorter than {2 * WINDOW} periods')
    if end != start + SWEEP_LEVELS * level + switch + REFERENCE_LEVELS * reference:
        raise MeasureError(f'{path}: the schedule does not add up to its end')
    return start * PERIOD, level * PERIOD, switch * PERIOD, reference * PERIOD


def level_end(level, schedule):
    start, sweep, switch, reference = schedule
    if level < SWITCH:
        return start + (level + 1) * sweep
    if level < SWEEP_LEVELS:
        return start + (level + 1) * sweep + switch
    return start + SWEEP_LEVELS * sweep + switch + (level - SWEEP_LEVELS + 1) * reference


def read_load(path):
    try:
        with open(path) as handle:
            fields = handle.read().split()
        load = float(fields[-1])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f'{path}: no load resistance ({error})') from error
    if not 100 < load < 1e5:
        raise MeasureError(f'{path}: load resistance {load:g} ohm out of range')
    return load


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        load = read_load(os.path.join(folder, 'det_load.txt'))
        schedule = read_schedule(os.path.join(folder, 'det_schedule.txt'))
        (t, ip, in_, qp, qn, cp, cn, muxp, muxn, oa, oab, ra, rab, vrefp, vrefn, outp, outn, ixp,
         ixn, xta, xtb, rat, rbt) = read_wrdata(os.path.join(folder, 'det.dat'), 22)
        if t[-1] < level_end(LEVELS - 1, schedule) - 1e-12:
            raise MeasureError(f'record ends at {t[-1]:.4g} s, before the last level')
        rows = []
        for level in range(LEVELS):
            end = level_end(level, schedule)
            begin = end - 2 * WINDOW * PERIOD
            output = phase_deg(t, cp, cn, muxp, muxn, F0, begin, end)
            levels = phase_deg(t, ra, rab, oa, oab, F0, begin, end)
            quadrature = phase_deg(t, qp, qn, ip, in_, F0, begin, end)
            row = {
                'x': wrap_deg(output + 90.0),
                'skew': wrap_deg(levels + output),
                'quad': wrap_deg(quadrature - 90.0),
            }
            if level in SKEW.values():
                # the limiter switches on the mux node's crossings, which the filter's harmonics
                # move away from its fundamental
                mux = muxp - muxn
                crossing = edge_phase_deg(t, mux, F0, begin, end)
                row['edge'] = wrap_deg(crossing - np.degrees(np.angle(fundamental(t, mux, F0, begin,
                                                                                    end))))
            if level in SWEEP:
                # the reference levels are too short to settle vdet, and only their phases count
                row['vdet'] = load * settled_mean(t, ixn - ixp, F0, end, WINDOW, TOLERANCE)
                row['amp'] = amplitude(t, outp, outn, F0, begin, end)

                # XOR levels, its output current and the tails over the same periods
                row['conv'] = phase_deg(t, outp, outn, oa, oab, F0, begin, end)
                row['edge_out'] = slowest_edge(t, (oa, oab), begin, end)
                row['edge_ref'] = slowest_edge(t, (ra, rab), begin, end)
                row['share'] = transition_share(t, ixn - ixp, begin, end)
                row['tail'] = min(period_mean(t, xta, F0, begin, end),
                                  period_mean(t, xtb, F0, begin, end))
                row['replica'] = min(period_mean(t, rat, F0, begin, end),
                                     period_mean(t, rbt, F0, begin, end))
            if level in SPAN:
                row['vref'] = settled_mean(t, vrefp - vrefn, F0, end, WINDOW, 1e-4)
            rows.append(row)
        x = np.array([rows[i]['x'] for i in SWEEP])
        v = np.array([rows[i]['vdet'] for i in SWEEP])
        # the ends of the two quadrants lie a few degrees apart about the axis, and a slope
        # over so short a step is noise, so neighbours closer than SPACING_DEG are dropped
        order = np.argsort(x)
        kept = [order[0]]
        for index in order[1:]:
            if x[index] - x[kept[-1]] >= SPACING_DEG:
                kept.append(index)
        least, _ = least_slope(x[kept], v[kept], -RANGE_DEG, RANGE_DEG)
        zero = zero_crossing(x, v)

        # the curve's departure from a straight line through the levels within the range
        within = np.abs(x) <= RANGE_DEG
        curvature = None
        if within.sum() >= 3:
            _, curvature = straight_line_departure(x[within], v[within])
        delay_move = phase_spread_deg([rows[i]['conv'] for i in SWEEP])
        amp_range = range_db([rows[i]['amp'] for i in SWEEP])
    except MeasureError as error:
        sys.exit(f'det_post: {error}')

    if least <= 0:
        sys.exit('det_post: vdet does not rise through the detector range')
    inside = np.abs(x) <= RANGE_DEG + 5.0
    if inside.sum() < 4:
        sys.exit('det_post: fewer than four levels inside the detector range')
    if x[inside].min() > -20 or x[inside].max() < 20:
        sys.exit('det_post: the levels do not span the detector range')
    slope = np.polyfit(x[inside], v[inside], 1)[0]
    span = np.mean([rows[i]['vref'] for i in SPAN]) / TAP_FRACTION
    if span <= 0:
        sys.exit('det_post: the string gives no span')

    print(f'slope_mv_deg = {1e3 * least:.4f}')
    print(f'eta = {slope / (span / 90.0):.5f}')
    print(f'zero_deg = {zero:.3f}')
    for name, level in SKEW.items():
        print(f'skew_{name}_deg = {rows[level]["skew"]:.3f}')
    for name, level in SKEW.items():
        print(f'mux_edge_{name}_deg = {rows[level]["edge"]:.3f}')
    print(f'quad_err_deg = {max(abs(row["quad"]) for row in rows):.4f}')
    print(f'slope_fit_mv_deg = {1e3 * slope:.4f}')
    print(f'dv_replica_mv = {1e3 * span:.2f}')
    print(f'load_ohm = {load:.1f}')
    print(f'out_amp_mv = {1e3 * min(rows[i]["amp"] for i in SWEEP):.1f}')
    for level in SWEEP:
        print(f'point{level}_deg = {rows[level]["x"]:.3f}')
        print(f'point{level}_mv = {1e3 * rows[level]["vdet"]:.3f}')

    print(f'edge_out_ps = {1e12 * max(rows[i]["edge_out"] for i in SWEEP):.1f}')
    print(f'edge_ref_ps = {1e12 * max(rows[i]["edge_ref"] for i in SWEEP):.1f}')
    print(f'transition_share = {max(rows[i]["share"] for i in SWEEP):.3f}')
    print(f'xor_tail_v = {min(rows[i]["tail"] for i in SWEEP):.4f}')
    print(f'replica_tail_v = {min(rows[i]["replica"] for i in SWEEP):.4f}')
    print(f'levels_in_range = {int(within.sum())}')
    if curvature is None:
        # a line through two points departs from neither, so no figure is printed
        print(f'curvature_deg: not formed, {int(within.sum())} levels within '
              f'+/-{RANGE_DEG:g} deg where 3 are needed')
    else:
        print(f'curvature_deg = {curvature:.3f}')
    print(f'conv_delay_move_deg = {delay_move:.3f}')
    print(f'out_amp_range_db = {amp_range:.3f}')
    for level in SWEEP:
        print(f'point{level}_tail_v = {rows[level]["tail"]:.4f}')
        print(f'point{level}_replica_v = {rows[level]["replica"]:.4f}')
        print(f'point{level}_conv_deg = {rows[level]["conv"]:.3f}')


if __name__ == '__main__':
    main()
