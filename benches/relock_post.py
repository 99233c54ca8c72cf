"""relock: time to enter and stay within 0.5 deg of the settled phase after a 90-degree step.

Arguments: the waveform file and the two codes of its schedule (default relock.txt 18 50)."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from duiker import measure, runs  # noqa: E402

TOLERANCE = 0.5       # deg
SETTLED = 40e-9       # settled phase: mean over the last 40 ns
STAY = 150e-9         # the phase must stay within the tolerance this long before the end


def main():
    vdd = runs.vdd_of_run()
    columns = ["outp", "outn", "clkp", "clkn"] + [f"code{bit}" for bit in range(7)] + ["dec"]
    args = sys.argv[1:] or ["relock.txt", "18", "50"]
    if len(args) != 3 or not all(code.isdigit() for code in args[1:]):
        raise measure.MeasureError("arguments: waveform file, first code, second code")
    name, codes = args[0], [int(code) for code in args[1:]]
    waves = runs.load(name, columns)
    slots = runs.code_slots(waves, vdd)
    if [slot[0] for slot in slots] != codes:
        raise measure.MeasureError(f"code schedule {[slot[0] for slot in slots]} is not {codes}")
    _, step, end = slots[1]

    centres, phases = runs.output_track(waves, step, end)
    final = measure.mean_phase(centres, phases, end - SETTLED, end)
    settle = measure.settling_time(centres, phases, final, TOLERANCE, step)
    before = float(runs.output_track(waves, step - SETTLED, step)[1].mean())

    print(f"step_deg = {measure.wrap_deg(final - before):.3f}")
    inside = abs(phases[centres >= end - STAY] - final)
    print(f"dither_pp_deg = {float(phases[centres >= end - SETTLED].max() - phases[centres >= end - SETTLED].min()):.3f}")
    # a loop that has not turned round within the last STAY is still walking, so the mean of
    # the last 40 ns is not its settled phase
    turning = measure.both_levels(waves["time"], waves["dec"], vdd / 2, end - STAY, end)
    print(f"turning_late = {int(turning)}")
    if settle is None or settle > (end - step) - STAY or inside.max() > TOLERANCE or not turning:
        # not settled for the last STAY: the figure is the whole window, which fails
        settle = end - step
    print(f"relock_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    runs.post(main, "relock_post")
