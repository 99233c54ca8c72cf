"""relock: time to enter and stay within 0.5 deg of the settled phase after a 90-degree step."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from duiker import measure, runs  # noqa: E402

TOLERANCE = 0.5       # deg
SETTLED = 40e-9       # settled phase: mean over the last 40 ns
STAY = 150e-9         # the phase must stay within the tolerance this long before the end


def main():
    vdd = runs.vdd_of_run()
    columns = ["outp", "outn", "clkp", "clkn"] + [f"code{bit}" for bit in range(7)]
    waves = runs.load("relock.txt", columns)
    slots = runs.code_slots(waves, vdd)
    if [slot[0] for slot in slots] != [18, 50]:
        raise measure.MeasureError(f"code schedule {[slot[0] for slot in slots]} is not [18, 50]")
    _, step, end = slots[1]

    centres, phases = runs.output_track(waves, step, end)
    final = measure.mean_phase(centres, phases, end - SETTLED, end)
    settle = measure.settling_time(centres, phases, final, TOLERANCE, step)
    before = float(runs.output_track(waves, step - SETTLED, step)[1].mean())

    print(f"step_deg = {measure.wrap_deg(final - before):.3f}")
    inside = abs(phases[centres >= end - STAY] - final)
    print(f"dither_pp_deg = {float(phases[centres >= end - SETTLED].max() - phases[centres >= end - SETTLED].min()):.3f}")
    if settle is None or settle > (end - step) - STAY or inside.max() > TOLERANCE:
        # not settled for the last STAY: the figure is the whole window, which fails
        settle = end - step
    print(f"relock_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    runs.post(main, "relock_post")
