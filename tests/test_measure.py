import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from duiker import measure  # noqa: E402

F0 = 2.4e9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def clock(t, delay, amplitude=0.3, rise=None):
    """Differential clock: a sine, or a trapezoid with the given rise time, delayed by `delay`."""
    phase = 2 * math.pi * F0 * (t - delay)
    if rise is None:
        return amplitude * np.sin(phase) / 2, -amplitude * np.sin(phase) / 2
    period = 1 / F0
    x = np.mod(t - delay + rise / 2, period)
    # trapezoid: rising edge centred on the delayed zero crossing
    wave = np.clip(x / rise, 0, 1) - np.clip((x - period / 2) / rise, 0, 1)
    return amplitude * (wave - 0.5), -amplitude * (wave - 0.5)


def uneven_time(stop, seed=1, longest=9e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(longest / 4, longest, int(stop / longest * 2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_delayed_sine_phase():
    t = uneven_time(10e-9)
    delay = 23.7e-12
    vp, vn = clock(t, delay)
    rp, rn = clock(t, 0.0)
    measured = measure.phase_deg(t, vp, vn, rp, rn, F0, 1e-9, 9e-9)
    assert measured == pytest.approx(-360 * F0 * delay, abs=0.01)


def test_delayed_square_phase_and_lead():
    t = uneven_time(10e-9, seed=2, longest=2e-12)
    delay = -41.3e-12
    vp, vn = clock(t, delay, rise=30e-12)
    rp, rn = clock(t, 0.0, rise=30e-12)
    measured = measure.phase_deg(t, vp, vn, rp, rn, F0, 1e-9, 9e-9)
    assert measured == pytest.approx(-360 * F0 * delay, abs=0.01)
    assert measured > 0


def test_swapped_edges_caught():
    t = uneven_time(6e-9)
    vp, vn = clock(t, 10e-12)
    rp, rn = clock(t, 0.0)
    right = measure.phase_deg(t, vp, vn, rp, rn, F0, 1e-9, 5e-9)
    swapped = measure.phase_deg(t, vn, vp, rp, rn, F0, 1e-9, 5e-9)
    assert abs(measure.wrap_deg(swapped - right)) == pytest.approx(180, abs=0.01)


def test_reversed_sign_caught():
    t = uneven_time(6e-9)
    lead = measure.phase_deg(t, *clock(t, -20e-12), *clock(t, 0.0), F0, 1e-9, 5e-9)
    lag = measure.phase_deg(t, *clock(t, 20e-12), *clock(t, 0.0), F0, 1e-9, 5e-9)
    assert lead == pytest.approx(17.28, abs=0.01)
    assert lag == pytest.approx(-17.28, abs=0.01)


def test_amplitude_not_halved_or_doubled():
    t = uneven_time(6e-9)
    vp, vn = clock(t, 0.0, amplitude=0.4)
    assert measure.amplitude(t, vp, vn, F0, 1e-9, 5e-9) == pytest.approx(0.4, rel=1e-3)


def test_window_needs_whole_period_inside_record():
    t = uneven_time(2e-9)
    vp, vn = clock(t, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(t, vp, vn, vp, vn, F0, 1e-9, 1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(t, vp, vn, vp, vn, F0, 1e-9, 3e-9)


def test_worst_pick_both_orders():
    assert measure.worst([0.2, -1.1, 0.7]) == (1, -1.1)
    assert measure.worst([0.7, -1.1, 0.2]) == (1, -1.1)
    assert measure.worst([1.3, 0.4]) == (0, 1.3)
    assert measure.worst([0.4, 1.3]) == (1, 1.3)
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([0.1, float("nan")])


def test_errors_about_mean():
    errors = measure.errors_about_mean([10.0, 12.0, 8.0, 14.0])
    assert list(errors) == [-1.0, 1.0, -3.0, 3.0]


def test_settling_time():
    centres = np.arange(0, 100e-9, 2e-9)
    phases = np.where(centres < 40e-9, 5.0, 0.1)
    phases[30] = 0.8
    settled = measure.settling_time(centres, phases, 0.0, 0.5, 10e-9)
    assert settled == pytest.approx(62e-9 - 10e-9)
    phases[-1] = 0.9
    assert measure.settling_time(centres, phases, 0.0, 0.5, 10e-9) is None


def test_both_levels_of_a_square_and_a_stuck_level():
    t = np.linspace(0, 100e-9, 1001)
    square = np.where((t // 20e-9) % 2 == 0, 1.2, 0.0)
    assert measure.both_levels(t, square, 0.6, 0.0, 100e-9)
    # a window that holds only the low half of one period, and one that holds a high and a low
    assert not measure.both_levels(t, square, 0.6, 21e-9, 39e-9)
    assert measure.both_levels(t, square, 0.6, 30e-9, 45e-9)
    stuck = np.full_like(t, 1.2)
    assert not measure.both_levels(t, stuck, 0.6, 0.0, 100e-9)
    assert not measure.both_levels(t, 0 * stuck, 0.6, 0.0, 100e-9)


def test_both_levels_refuses_outside_short_and_garbled():
    t = np.linspace(0, 100e-9, 101)
    v = np.where(t < 50e-9, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.both_levels(t, v, 0.6, 200e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.both_levels(t, v[:-1], 0.6, 0.0, 100e-9)
    v[70] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.both_levels(t, v, 0.6, 0.0, 100e-9)


def test_phase_track_unwraps():
    t = uneven_time(20e-9)
    delay = 200e-12  # 172.8 deg lag: near the wrap
    vp, vn = clock(t, delay)
    rp, rn = clock(t, 0.0)
    centres, phases = measure.phase_track(t, vp, vn, rp, rn, F0, 0.0, t[-1])
    assert len(centres) == 5
    assert np.allclose(phases, phases[0], atol=0.01)


def write_case(name, text):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_read_wrdata_round_trip():
    path = write_case("wrdata_good.txt", " 0 1 0 2\n 1e-12 1.5 1e-12 2.5\n 2e-12 1.7 2e-12 2.7\n")
    t, a, b = measure.read_wrdata(path, 2)
    assert list(a) == [1, 1.5, 1.7] and list(b) == [2, 2.5, 2.7] and t[-1] == 2e-12


def test_read_wrdata_truncated_fails():
    path = write_case("wrdata_truncated.txt", " 0 1 0 2\n 1e-12 1.5 1e-12 2.5\n 2e-12 1.7 2e-1")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, 2)


def test_read_wrdata_garbled_fails():
    path = write_case("wrdata_garbled.txt", " 0 1 0 2\n 1e-12 1.5 1e-12 x.5\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 2)


def clk_wave(period, count, rise=50e-12, points=40):
    """Square clock from 0 to 1 V, rising edges centred at (k + 0.25) periods."""
    t = np.linspace(0, count * period, count * points + 1)
    x = np.mod(t - 0.25 * period + rise / 2, period)
    return t, np.clip(x / rise, 0, 1) - np.clip((x - period / 2) / rise, 0, 1)


def test_rising_edges_found_and_falling_ignored():
    period = 1 / 600e6
    t, v = clk_wave(period, 10)
    edges = measure.rising_edges(t, v, 0.5)
    assert len(edges) == 10
    assert np.allclose(edges, (np.arange(10) + 0.25) * period, atol=2e-12)
    # the inverted clock's rising edges are the falling ones, half a period later
    inverted = measure.rising_edges(t, 1 - v, 0.5)
    assert np.allclose(inverted[:9], edges[:9] + period / 2, atol=2e-12)


def test_rising_edges_none_fails():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(t, np.zeros_like(t), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(t, np.zeros(10), 0.5)


def test_sample_at_inside_only():
    t = np.linspace(0, 1e-9, 11)
    v = 2 * t / 1e-9
    assert measure.sample_at(t, v, [0.25e-9])[0] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample_at(t, v, [1.1e-9])


def test_steps_in_range_counts_direction_and_size():
    # up 0.5 mV and down 0.4 mV are right; an up step of the wrong sign, one of 2 mV (a factor of
    # 4 high) and one of 0.05 mV are not
    steps = [0.5, -0.4, -0.5, 2.0, 0.05, -0.3]
    signs = [1, -1, 1, 1, 1, -1]
    assert measure.steps_in_range(steps, signs, 0.1, 1.0) == 3
    assert measure.steps_in_range(steps[::-1], signs[::-1], 0.1, 1.0) == 3
    # the same steps read with the directions swapped: only the down step of the wrong sign counts
    assert measure.steps_in_range(steps, [-s for s in signs], 0.1, 1.0) == 1


def test_steps_in_range_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.steps_in_range([0.5, float("nan")], [1, -1], 0.1, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.steps_in_range([0.5], [1, -1], 0.1, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.steps_in_range([0.5], [0], 0.1, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.steps_in_range([], [], 0.1, 1.0)


def test_count_steps_one_in_four_with_tails():
    # a 0.4 mV step every fourth decision, each leaving a 0.1 mV tail in the next change
    changes = [0.3, 0.1, 0.0, 0.0] * 4
    assert measure.count_steps(changes, 1, 0.02) == 4
    assert measure.count_steps(changes, -1, 0.02) == 0
    assert measure.count_steps([-c for c in changes], -1, 0.02) == 4
    # every decision a step: twice the count of every other decision
    assert measure.count_steps([0.3] * 8, 1, 0.02) == 8
    assert measure.count_steps([0.3, 0.0] * 4, 1, 0.02) == 4


def test_count_steps_below_floor_and_garbled():
    assert measure.count_steps([0.001, 0.002, 0.0], 1, 0.02) == 0
    with pytest.raises(measure.MeasureError):
        measure.count_steps([], 1, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.count_steps([0.3, float("inf")], 1, 0.02)


def test_first_alive_skips_flat_and_small_windows():
    period = 1 / F0
    t = uneven_time(200e-9)
    vp, vn = clock(t, 0.1e-9)
    # flat to 40 ns, a tenth of the swing to 80 ns, then full swing
    scale = np.where(t < 40e-9, 0.0, np.where(t < 80e-9, 0.1, 1.0))
    start = measure.first_alive(t, vp * scale, vn * scale, F0, 0.0, t[-1], 0.15)
    assert start is not None and 80e-9 <= start < 80e-9 + 8 * period
    assert measure.first_alive(t, vp * 0, vn * 0, F0, 0.0, t[-1], 0.15) is None
    with pytest.raises(measure.MeasureError):
        measure.first_alive(t, vp, vn, F0, 0.0, t[-1], 0.0)

def test_period_mean_of_offset_sine():
    t = uneven_time(6e-9, seed=3)
    v = 0.25 + 0.4 * np.sin(2 * math.pi * F0 * t + 0.3)
    assert measure.period_mean(t, v, F0, 1e-9, 5e-9) == pytest.approx(0.25, abs=1e-4)


def test_settled_mean_accepts_flat_and_refuses_a_ramp():
    t = uneven_time(10e-9, seed=4)
    ripple = 0.01 * np.sin(2 * math.pi * 2 * F0 * t)
    flat = 0.1 + ripple
    assert measure.settled_mean(t, flat, F0, 9e-9, 4, 1e-4) == pytest.approx(0.1, abs=1e-5)
    # a 1 mV/ns drift moves the mean by 1.7 mV from one 4-period window to the next
    ramp = flat + 1e6 * t
    with pytest.raises(measure.MeasureError):
        measure.settled_mean(t, ramp, F0, 9e-9, 4, 1e-4)


def test_least_slope_both_orders():
    x = [-40.0, -20.0, 0.0, 20.0, 40.0]
    y = [-160.0, -80.0, 0.0, 70.0, 150.0]
    slope, index = measure.least_slope(x, y, -45, 45)
    assert slope == pytest.approx(3.5)
    assert index == 2
    slope, index = measure.least_slope(x[::-1], y[::-1], -45, 45)
    assert slope == pytest.approx(3.5)
    assert index == 2
    # a falling pair is the least, and it is caught with its sign
    slope, _ = measure.least_slope([0.0, 10.0, 20.0], [0.0, 5.0, 4.0], -45, 45)
    assert slope == pytest.approx(-0.1)


def test_least_slope_keeps_to_its_range():
    slope, _ = measure.least_slope([-80.0, -40.0, 0.0, 40.0], [0.0, -100.0, 0.0, 120.0], -45, 45)
    assert slope == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.least_slope([60.0, 80.0], [1.0, 2.0], -45, 45)


def test_least_slope_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.least_slope([1.0, 1.0], [0.0, 1.0], -45, 45)
    with pytest.raises(measure.MeasureError):
        measure.least_slope([0.0, 1.0], [0.0, float("nan")], -45, 45)


def test_zero_crossing_rising_only():
    assert measure.zero_crossing([-10.0, 0.0, 10.0], [-3.0, -1.0, 1.0]) == pytest.approx(5.0)
    assert measure.zero_crossing([10.0, 0.0, -10.0], [1.0, -1.0, -3.0]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([-10.0, 0.0, 10.0], [3.0, 1.0, -1.0])


def test_edge_phase_of_sine_and_square():
    t = uneven_time(10e-9)
    for phase in (30.0, -75.0):
        sine = np.cos(2 * math.pi * F0 * t + math.radians(phase))
        assert measure.edge_phase_deg(t, sine, F0, 1e-9, 9e-9) == pytest.approx(phase, abs=0.05)
        square = np.sign(sine)
        assert measure.edge_phase_deg(t, square, F0, 1e-9, 9e-9) == pytest.approx(phase, abs=0.5)


def test_edge_phase_follows_a_harmonic_and_its_sign():
    # a third harmonic in quadrature moves the rising and the falling crossings alike, by the
    # root d of sin(d) + 0.1 cos(3 d) = 0, while the fundamental stays put
    t = uneven_time(10e-9)
    w = 2 * math.pi * F0 * t
    root = 0.0
    for _ in range(20):
        root -= (math.sin(root) + 0.1 * math.cos(3 * root)) / (
            math.cos(root) - 0.3 * math.sin(3 * root))
    for sign in (1, -1):
        v = np.cos(w) + sign * 0.1 * np.sin(3 * w)
        measured = measure.edge_phase_deg(t, v, F0, 1e-9, 9e-9)
        assert measured == pytest.approx(-sign * math.degrees(root), abs=0.1)
        assert measure.phase_deg(t, v, 0 * v, np.cos(w), 0 * v, F0, 1e-9, 9e-9) == pytest.approx(
            0.0, abs=0.05)


def test_edge_phase_refuses_flat_short_and_garbled():
    t = uneven_time(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_phase_deg(t, np.full(t.shape, 0.2), F0, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_phase_deg(t, np.cos(2 * math.pi * F0 * t), F0, 8e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_phase_deg(t, np.cos(2 * math.pi * F0 * t)[:-5], F0, 1e-9, 9e-9)
    # a ringing waveform crosses more than once a half period
    w = 2 * math.pi * F0 * t
    with pytest.raises(measure.MeasureError):
        measure.edge_phase_deg(t, np.cos(w) + 1.2 * np.cos(5 * w), F0, 1e-9, 9e-9)


def test_edge_phase_counts_a_crossing_on_the_window_end_once():
    # sin rises through zero at 1 ns and again at the window's end, 8 periods later
    t = np.linspace(0.0, 6e-9, 60001)
    v = np.sin(2 * math.pi * F0 * (t - 1e-9))
    measured = measure.edge_phase_deg(t, v, F0, 1e-9, 1e-9 + 8 / F0)
    phase = math.degrees(math.atan2(np.sin(-math.pi / 2 - 2 * math.pi * F0 * 1e-9),
                                    np.cos(-math.pi / 2 - 2 * math.pi * F0 * 1e-9)))
    assert measured == pytest.approx(phase, abs=0.05)


def trapezoid(t, period, rise, fall=None, low=0.0, high=1.0):
    """Clock from low to high with linear edges: rising from 0, falling from half a period."""
    fall = rise if fall is None else fall
    phase = np.mod(t, period)
    rising = np.clip(phase / rise, 0, 1)
    falling = np.clip((phase - period / 2) / fall, 0, 1)
    return low + (high - low) * (rising - falling)


def test_edge_times_of_a_trapezoid():
    period = 1 / F0
    t = np.linspace(0, 8 * period, 40001)
    v = trapezoid(t, period, 50e-12, low=0.1, high=1.1)
    rise, fall = measure.edge_times(t, v, 0.3 * period, 7.7 * period)
    assert rise == pytest.approx(40e-12, abs=0.3e-12)
    assert fall == pytest.approx(40e-12, abs=0.3e-12)


def test_edge_times_keeps_rise_and_fall_apart():
    period = 1 / F0
    t = uneven_time(8 * period, seed=5, longest=2e-12)
    slow_fall = trapezoid(t, period, 40e-12, 100e-12)
    rise, fall = measure.edge_times(t, slow_fall, 0.3 * period, 7.7 * period)
    assert rise == pytest.approx(32e-12, abs=0.3e-12)
    assert fall == pytest.approx(80e-12, abs=0.3e-12)
    # the inverted waveform swaps them
    rise, fall = measure.edge_times(t, 1 - slow_fall, 0.3 * period, 7.7 * period)
    assert rise == pytest.approx(80e-12, abs=0.3e-12)
    assert fall == pytest.approx(32e-12, abs=0.3e-12)


def test_edge_times_refuses_flat_edgeless_and_outside():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.edge_times(t, np.ones_like(t), 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="no whole"):
        measure.edge_times(t, t, 0.1e-9, 0.9e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.edge_times(t, t, 0, 2e-9)
    with pytest.raises(measure.MeasureError, match="shape"):
        measure.edge_times(t, t[:-3], 0, 1e-9)
    garbled = np.sin(2 * math.pi * F0 * t)
    garbled[500] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.edge_times(t, garbled, 0, 1e-9)


def test_slowest_edge_in_both_orders():
    period = 1 / F0
    t = np.linspace(0, 8 * period, 40001)
    even = trapezoid(t, period, 50e-12)
    slow_fall = trapezoid(t, period, 50e-12, 100e-12)
    for waveforms in ((even, slow_fall), (slow_fall, even)):
        assert measure.slowest_edge(t, waveforms, 0.3 * period, 7.7 * period) == pytest.approx(
            80e-12, abs=0.3e-12)
    with pytest.raises(measure.MeasureError):
        measure.slowest_edge(t, (), 0.3 * period, 7.7 * period)


def test_transition_share_of_a_trapezoid():
    period = 1 / F0
    t = np.linspace(0, 8 * period, 40001)
    v = trapezoid(t, period, 50e-12, low=-1.0, high=1.0)
    # each edge spends 80% of its 50 ps inside +/-0.8, two edges a period
    share = measure.transition_share(t, v, 0, 8 * period)
    assert share == pytest.approx(2 * 0.8 * 50e-12 / period, abs=2e-3)


def test_transition_share_takes_the_larger_peak_of_either_sign():
    # +0.9 and -1.25: the full value is 1.25, so the whole +0.9 half lies under 0.8 of it (1.0)
    # and only the -1.25 half and the lower parts of its edges count as switched
    period = 1 / F0
    t = np.linspace(0, 8 * period, 40001)
    v = trapezoid(t, period, 50e-12, low=-1.25, high=0.9)
    lopsided = 1 - (0.5 * period - 50e-12 + 2 * 50e-12 * 0.25 / 2.15) / period
    for sign in (1, -1):
        share = measure.transition_share(t, sign * v, 0, 8 * period)
        assert share == pytest.approx(lopsided, abs=2e-3)


def test_transition_share_refuses_flat_and_outside():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.transition_share(t, np.zeros_like(t), 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.transition_share(t, np.sin(1e10 * t), 0.5e-9, 1.5e-9)


def test_straight_line_departure():
    x = np.array([-40.0, -20.0, 0.0, 20.0, 40.0])
    slope, departure = measure.straight_line_departure(x, 3.0 * x + 1.0)
    assert slope == pytest.approx(3.0)
    assert departure == pytest.approx(0.0, abs=1e-9)
    # a bump of 0.6 at the centre lifts the line by 0.6/5 and leaves its slope, so the centre
    # departs by 0.48, 0.16 deg at 3 per deg, whichever way the line runs
    for sign in (1, -1):
        y = sign * 3.0 * x
        y[2] += 0.6
        slope, departure = measure.straight_line_departure(x, y)
        assert slope == pytest.approx(sign * 3.0)
        assert departure == pytest.approx(0.16)
    with pytest.raises(measure.MeasureError):
        measure.straight_line_departure(x[:2], x[:2])


def test_straight_line_departure_picks_the_larger_bump_in_both_orders():
    # +0.6 at -20 and -0.3 at +20 tilt the line by -0.0045 and lift it by 0.06: the departures
    # are 0.45 and 0.27, and the larger is read against the tilted slope
    x = np.array([-40.0, -20.0, 0.0, 20.0, 40.0])
    y = 3.0 * x + np.array([0.0, 0.6, 0.0, -0.3, 0.0])
    _, departure = measure.straight_line_departure(x, y)
    assert departure == pytest.approx(0.45 / 2.9955)
    _, departure = measure.straight_line_departure(x[::-1], y[::-1])
    assert departure == pytest.approx(0.45 / 2.9955)
    y = 3.0 * x + np.array([0.0, -0.3, 0.0, 0.6, 0.0])
    _, departure = measure.straight_line_departure(x, y)
    assert departure == pytest.approx(0.45 / 3.0045)


def test_straight_line_departure_refuses_flat_and_garbled():
    x = np.array([-40.0, 0.0, 40.0])
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.straight_line_departure(x, np.ones(3))
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.straight_line_departure(x, np.array([1.0, np.nan, 2.0]))
    with pytest.raises(measure.MeasureError, match="three"):
        measure.straight_line_departure(x, np.ones(4))


def test_phase_spread_across_the_wrap():
    assert measure.phase_spread_deg([10.0, 12.5, 9.0]) == pytest.approx(3.5)
    assert measure.phase_spread_deg([9.0, 12.5, 10.0]) == pytest.approx(3.5)
    assert measure.phase_spread_deg([179.0, -179.0, 178.0]) == pytest.approx(3.0)
    assert measure.phase_spread_deg([-179.0, 178.0, 179.0]) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_spread_deg([])
    with pytest.raises(measure.MeasureError):
        measure.phase_spread_deg([1.0, float("nan")])


def test_range_db_of_a_doubled_amplitude():
    assert measure.range_db([0.2, 0.4, 0.3]) == pytest.approx(6.0206, abs=1e-4)
    assert measure.range_db([0.3, 0.4, 0.2]) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.range_db([])
    with pytest.raises(measure.MeasureError):
        measure.range_db([0.2, 0.0])


def test_window_levels_of_two_offset_sines():
    t = uneven_time(8e-9, seed=5)
    first = (t < 4e-9)
    v = np.where(first, -0.02 + 0.3 * np.sin(2 * math.pi * F0 * t),
                 0.05 + 0.15 * np.sin(2 * math.pi * F0 * t))
    sizes, means = measure.window_levels(t, v, F0, [(0.5e-9, 3.8e-9), (4.5e-9, 7.8e-9)])
    assert sizes == pytest.approx([0.3, 0.15], abs=2e-3)
    assert means == pytest.approx([-0.02, 0.05], abs=2e-4)
    with pytest.raises(measure.MeasureError):
        measure.window_levels(t, v, F0, [])
    with pytest.raises(measure.MeasureError):
        measure.window_levels(t, v, F0, [(7e-9, 9e-9)])


def test_least_both_orders():
    assert measure.least([0.3, 0.1, 0.2]) == (1, 0.1)
    assert measure.least([0.2, 0.1, 0.3]) == (1, 0.1)
    assert measure.least([0.1, 0.3, 0.1]) == (0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.least([])
    with pytest.raises(measure.MeasureError):
        measure.least([0.1, float("nan")])


def test_offset_ratio_takes_the_worst_window_of_either_sign():
    assert measure.offset_ratio([0.01, -0.03], [0.1, 0.1]) == pytest.approx(0.3)
    assert measure.offset_ratio([-0.03, 0.01], [0.1, 0.1]) == pytest.approx(0.3)
    # a smaller offset on a much smaller signal is the worse one
    assert measure.offset_ratio([0.02, 0.01], [0.2, 0.02]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.offset_ratio([0.01], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.offset_ratio([0.01, 0.02], [0.1])
    with pytest.raises(measure.MeasureError):
        measure.offset_ratio([], [])


def test_read_print_by_name():
    path = write_case("print_good.txt", "v(start) = 6.6666672000e-09\nv(level) = 1.5e-08\n")
    values = measure.read_print(path, ("v(level)", "v(start)"))
    assert values == {"v(start)": 6.6666672e-09, "v(level)": 1.5e-08}


def test_read_print_refuses_missing_garbled_and_twice():
    path = write_case("print_short.txt", "v(start) = 6.6666672000e-09\n")
    with pytest.raises(measure.MeasureError, match="no v\\(level\\)"):
        measure.read_print(path, ("v(start)", "v(level)"))
    path = write_case("print_garbled.txt", "v(start) = 6.66x\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_print(path, ("v(start)",))
    path = write_case("print_twice.txt", "v(start) = 1\nv(start) = 2\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read_print(path, ("v(start)",))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_print(os.path.join(CASES, "no_such_file.txt"), ("v(start)",))


def test_steps_within_a_window():
    t = np.concatenate((np.arange(0, 10e-9, 40e-12), 10e-9 + np.arange(1, 101) * 4e-12))
    steps = measure.steps_within(t, 10e-9, t[-1])
    assert steps.max() == pytest.approx(4e-12) and steps.size == 100
    assert measure.steps_within(t, 0, 5e-9).max() == pytest.approx(40e-12)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.steps_within(t, 5e-9, 20e-9)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.steps_within(t, 1e-9 + 1e-12, 1e-9 + 2e-12)
