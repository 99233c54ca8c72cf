"""wake: time from the end of a 10 us power-down until the phase is within 1 deg of its phase before."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import numpy as np  # noqa: E402

from duiker import measure, runs  # noqa: E402

TOLERANCE = 1.0       # deg
BEFORE = 40e-9        # phase before power-down: mean over the last 40 ns before pd
ALIVE = 0.5           # the output counts from the first window with half its swing before pd
HOLD = 80e-9          # the phase must stay within TOLERANCE this long before the end of the run


def main():
    vdd = runs.vdd_of_run()
    waves = runs.load("wake.txt", ["outp", "outn", "clkp", "clkn", "lock", "pd"])
    time = waves["time"]
    pd = runs.logic_level(waves["pd"], vdd)
    edges = np.nonzero(np.diff(pd))[0]
    if len(edges) != 2 or pd[edges[0] + 1] != 1:
        raise measure.MeasureError("pd does not rise once and fall once")
    down, wake = float(time[edges[0] + 1]), float(time[edges[1] + 1])
    end = float(time[-1])

    before = float(runs.output_track(waves, down - BEFORE, down)[1].mean())
    swing = measure.amplitude(time, waves["outp"], waves["outn"], runs.F_CLK, down - BEFORE, down)

    # the buffer and bias come up from rest: windows before the output swings are not settled
    alive = measure.first_alive(time, waves["outp"], waves["outn"], runs.F_CLK, wake, end, ALIVE * swing)
    if alive is None:
        raise measure.MeasureError("the output never swings after wake")
    centres, phases = runs.output_track(waves, alive, end)
    phases = before + np.array([measure.wrap_deg(phase - before) for phase in phases])
    settle = measure.settling_time(centres, phases, before, TOLERANCE, wake)
    if settle is None:
        # still outside at the end: the run's whole read is a lower bound and fails the row
        settle = end - wake
    elif end - (wake + settle) < HOLD:
        raise measure.MeasureError(f"the phase settles {settle * 1e9:.2f} ns after the wake, too "
                                   f"late to show it stays within {TOLERANCE:g} deg for "
                                   f"{HOLD * 1e9:.0f} ns before the end")
    after = float(phases[centres >= end - BEFORE].mean())

    # the solver's steps where phase is read
    before_steps = measure.steps_within(time, down - BEFORE, down)
    after_steps = measure.steps_within(time, wake, end)
    print(f"phase_before_deg = {measure.wrap_deg(before):.3f}")
    print(f"phase_after_deg = {measure.wrap_deg(after):.3f}")
    print(f"wake_ns = {settle * 1e9:.2f}")
    print(f"step_before_max_ps = {before_steps.max() * 1e12:.2f}")
    print(f"step_after_max_ps = {after_steps.max() * 1e12:.2f}")
    print(f"step_after_median_ps = {np.median(after_steps) * 1e12:.2f}")


if __name__ == "__main__":
    runs.post(main, "wake_post")
