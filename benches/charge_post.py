"""Charge path steps at the window's bottom, middle and top, tracking and coarse, the coarse gear's
drop at a turn, and the decisions a step while fine."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'python'))
from duiker import runs  # noqa: E402
from duiker.measure import (count_steps, rising_edges, sample_at, steps_in_range,  # noqa: E402
                            MeasureError)

# schedule of benches/charge.sp, in clk periods counted from the first rising edge
PERIOD = 1 / 600e6
UP_FROM, UP_TO = 4, 12
DOWN_FROM, DOWN_TO = 15, 23
COARSE_UP_FROM, COARSE_UP_TURN, COARSE_UP_TO = 26, 30, 34
COARSE_DOWN_FROM, COARSE_DOWN_TURN, COARSE_DOWN_TO = 37, 41, 45
SETTLE = 2
EDGES = COARSE_DOWN_TO + 1
FINE_EDGES = DOWN_TO + SETTLE + 1

# each state is sampled 0.4 T after a rising edge, just before that period's pulse
SAMPLE = 0.4 * PERIOD

# steps counted while fine must be at least this large (mV)
FLOOR_MV = 0.02

LOW_MV, HIGH_MV = 0.1, 1.0

# 1.5 mV/ns at one decision every 1.667 ns
COARSE_MV = 2.5


def states(name, vdd, edges):
    time, clock, state, _ = runs.load(name, ["clk", "state", "vq"]).values()
    found = rising_edges(time, clock, vdd / 2)
    if len(found) < edges:
        raise MeasureError(f"{name}: {len(found)} clk edges, expected {edges}")
    return 1e3 * sample_at(time, state, found[:edges] + SAMPLE)


def mean_step(state, start, end):
    return (state[end] - state[start]) / (end - start)


def main():
    vdd = runs.vdd_of_run()
    steps, signs = [], []
    coarse, coarse_signs = [], []
    drops = 0
    for level in ("bot", "mid", "top"):
        state = states(f"charge_{level}.dat", vdd, EDGES)

        # tracking, coarse low
        up = (state[UP_TO + SETTLE] - state[UP_FROM]) / (UP_TO - UP_FROM)
        down = (state[DOWN_TO + SETTLE] - state[DOWN_FROM]) / (DOWN_TO - DOWN_FROM)
        print(f"up_{level}_mv = {up:.4f}")
        print(f"dn_{level}_mv = {-down:.4f}")
        steps += [up, down]
        signs += [1, -1]

        # coarse, up then down and down then up
        coarse_up = mean_step(state, COARSE_UP_FROM, COARSE_UP_TURN)
        coarse_down = mean_step(state, COARSE_DOWN_FROM, COARSE_DOWN_TURN)
        print(f"coarse_up_{level}_mv = {coarse_up:.4f}")
        print(f"coarse_dn_{level}_mv = {-coarse_down:.4f}")
        coarse += [coarse_up, coarse_down]
        coarse_signs += [1, -1]

        # the steps at each turn and the mean of the three after it
        for name, turn, end, sign in (("dn", COARSE_UP_TURN, COARSE_UP_TO, -1),
                                      ("up", COARSE_DOWN_TURN, COARSE_DOWN_TO, 1)):
            before = state[turn] - state[turn - 1]
            at = state[turn + 1] - state[turn]
            after = np.diff(state[turn + 1:end + 1])
            print(f"turn_{name}_{level}_before_mv = {before:.4f}")
            print(f"turn_{name}_{level}_at_mv = {at:.4f}")
            print(f"turn_{name}_{level}_after_mv = {after.mean():.4f}")
            if steps_in_range(list(after), [sign] * len(after), LOW_MV, HIGH_MV) == len(after):
                drops += 1
    print(f"steps_ok = {steps_in_range(steps, signs, LOW_MV, HIGH_MV)}")
    print(f"coarse_ok = {steps_in_range(coarse, coarse_signs, COARSE_MV, float('inf'))}")
    print(f"drops_ok = {drops}")

    state = states("charge_fine.dat", vdd, FINE_EDGES)
    changes = np.diff(state)
    up_steps = count_steps(changes[UP_FROM:UP_TO], 1, FLOOR_MV)
    down_steps = count_steps(changes[DOWN_FROM:DOWN_TO], -1, FLOOR_MV)
    decisions = (UP_TO - UP_FROM) + (DOWN_TO - DOWN_FROM)
    if up_steps + down_steps == 0:
        raise MeasureError("no step while fine")
    print(f"fine_steps = {up_steps + down_steps}")
    print(f"fine_n = {decisions / (up_steps + down_steps):.3f}")
    fine_up = (state[UP_TO + SETTLE] - state[UP_FROM]) / max(up_steps, 1)
    print(f"fine_up_mv = {fine_up:.4f}")


if __name__ == "__main__":
    runs.post(main, "charge_post")
