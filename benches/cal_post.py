"""cal: phase error at the four test codes, locked codes and active power, from the cal deck's run."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import numpy as np  # noqa: E402

from duiker import measure, runs  # noqa: E402

TEST_CODES = (2, 46, 82, 126)
WINDOW = 40e-9        # settled phase: mean over the last 40 ns of each code's slot
GUARD = 2e-9
FULL_SWING = 0.12     # least fundamental amplitude of outp - outn, V: 60% of its 0.2 V design value
PRESET_AT = 80e-9     # the presets are applied from 68 to 76 ns, before the first en


def main():
    vdd = runs.vdd_of_run()
    columns = ["outp", "outn", "clkp", "clkn", "lock"] + [f"code{bit}" for bit in range(7)] + ["ivdd"]
    waves = runs.load("cal.txt", columns)
    time = waves["time"]
    lock = runs.logic_level(waves["lock"], vdd)
    loop = runs.load("cal_loop.txt", ["vc", "vdet", "vref", "en", "dec", "lock"])
    states = runs.load("cal_state.txt", [f"s{code % 32}" for code in TEST_CODES])

    slots = [slot for slot in runs.code_slots(waves, vdd) if slot[0] in TEST_CODES]
    if [slot[0] for slot in slots] != list(TEST_CODES):
        raise measure.MeasureError(f"code schedule {[slot[0] for slot in slots]} is not {TEST_CODES}")

    offsets, locked, power = [], 0, []
    for code, start, end in slots:
        stop = end - GUARD
        begin = stop - WINDOW
        _, phases = runs.output_track(waves, begin, stop)
        phase = float(phases.mean())
        swing = measure.amplitude(time, waves["outp"], waves["outn"], runs.F_CLK, begin, stop)
        lock_rise = runs.rise_after(time, lock, start, end)
        is_locked = lock_rise is not None and swing >= FULL_SWING
        locked += is_locked

        inside = (time >= begin) & (time <= stop)
        current = -np.trapezoid(waves["ivdd"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        power.append(current * vdd * 1e3)

        offset = measure.wrap_deg(phase - runs.demanded_deg(code))
        if offsets:
            offset = offsets[0] + measure.wrap_deg(offset - offsets[0])
        offsets.append(offset)
        print(f"phase_code{code}_deg = {measure.wrap_deg(phase):.4f}")
        print(f"swing_code{code}_v = {swing:.4f}")
        print(f"lock_code{code}_ns = {(lock_rise - start) * 1e9 if lock_rise is not None else -1:.1f}")

        # how far the steering equation's preset sat from where the loop settled
        preset = float(np.interp(PRESET_AT, states["time"], states[f"s{code % 32}"]))
        settled = (loop["time"] >= begin) & (loop["time"] <= stop)
        if not settled.any():
            raise measure.MeasureError(f"no loop samples in code {code}'s window")
        print(f"preset_off_code{code}_mv = {(preset - float(loop['vc'][settled].mean())) * 1e3:.2f}")

    errors = measure.errors_about_mean(offsets)
    for code, error in zip(TEST_CODES, errors):
        print(f"err_code{code}_deg = {error:.4f}")
    _, worst = measure.worst(errors)
    print(f"locked_codes = {locked}")
    print(f"phase_err_deg = {abs(worst):.4f}")
    print(f"power_mw = {max(power):.4f}")


if __name__ == "__main__":
    runs.post(main, "cal_post")
