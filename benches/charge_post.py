"""Charge path steps at the window's bottom, middle and top, and the decisions a step while fine."""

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
DOWN_FROM, DOWN_TO = 16, 24
EDGES = 29
SETTLE = 4

# each state is sampled 0.4 T after a rising edge, just before that period's pulse
SAMPLE = 0.4 * PERIOD

# steps counted while fine must be at least this large (mV)
FLOOR_MV = 0.02

LOW_MV, HIGH_MV = 0.1, 1.0


def states(name, vdd):
    time, clock, state = runs.load(name, ["clk", "state"]).values()
    edges = rising_edges(time, clock, vdd / 2)
    if len(edges) < EDGES:
        raise MeasureError(f"{name}: {len(edges)} clk edges, expected {EDGES}")
    return 1e3 * sample_at(time, state, edges[:EDGES] + SAMPLE)


def main():
    vdd = runs.vdd_of_run()
    steps, signs = [], []
    for level in ("bot", "mid", "top"):
        state = states(f"charge_{level}.dat", vdd)
        up = (state[UP_TO + SETTLE - 1] - state[UP_FROM]) / (UP_TO - UP_FROM)
        down = (state[DOWN_TO + SETTLE] - state[DOWN_FROM]) / (DOWN_TO - DOWN_FROM)
        print(f"up_{level}_mv = {up:.4f}")
        print(f"dn_{level}_mv = {-down:.4f}")
        steps += [up, down]
        signs += [1, -1]
    print(f"steps_ok = {steps_in_range(steps, signs, LOW_MV, HIGH_MV)}")

    state = states("charge_fine.dat", vdd)
    changes = np.diff(state)
    up_steps = count_steps(changes[UP_FROM:UP_TO], 1, FLOOR_MV)
    down_steps = count_steps(changes[DOWN_FROM:DOWN_TO], -1, FLOOR_MV)
    decisions = (UP_TO - UP_FROM) + (DOWN_TO - DOWN_FROM)
    if up_steps + down_steps == 0:
        raise MeasureError("no step while fine")
    print(f"fine_steps = {up_steps + down_steps}")
    print(f"fine_n = {decisions / (up_steps + down_steps):.3f}")
    fine_up = (state[UP_TO + SETTLE - 1] - state[UP_FROM]) / max(up_steps, 1)
    print(f"fine_up_mv = {fine_up:.4f}")


if __name__ == "__main__":
    runs.post(main, "charge_post")
