"""Reading whole-circuit runs: waveforms, the sequencer's code and the lock flag."""

import os
import sys

import numpy as np

from . import measure

F_CLK = 2.4e9
STEP_DEG = 2.8125


def run_dir():
    """The run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise measure.MeasureError("SIGNOFF_DIR is not set to a run folder")
    return folder


def load(name, columns):
    """Waveform file `name` of the run folder as a dict of arrays, with 'time'."""
    data = measure.read_wrdata(os.path.join(run_dir(), name), len(columns))
    return dict(zip(["time"] + list(columns), data))


def output_track(waves, t0, t1):
    """Phase track of outp - outn against clkp - clkn, in windows of 8 periods over [t0, t1]."""
    return measure.phase_track(waves["time"], waves["outp"], waves["outn"], waves["clkp"],
                               waves["clkn"], F_CLK, t0, t1)


def demanded_deg(code):
    """Demanded output phase of a code: (c + 1/2) steps."""
    return (code + 0.5) * STEP_DEG


def logic_level(wave, vdd):
    """0/1 from a 0/vdd waveform."""
    return (np.asarray(wave) > vdd / 2).astype(int)


def code_at(waves, vdd):
    """Code input at each sample, from the code0..code6 waveforms."""
    code = np.zeros(len(waves["time"]), dtype=int)
    for bit in range(7):
        code += logic_level(waves[f"code{bit}"], vdd) << bit
    return code


def code_slots(waves, vdd):
    """(code, start, end) of each stretch of constant code input."""
    code = code_at(waves, vdd)
    time = waves["time"]
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(code)]))
    return [(int(code[s]), float(time[s]), float(time[e - 1])) for s, e in zip(starts, ends)]


def rise_after(time, level, start, end):
    """First time in [start, end] at which a 0/1 level is 1 and stays 1 to `end`; None if never."""
    time = np.asarray(time)
    level = np.asarray(level)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise measure.MeasureError("no samples in the slot")
    values = level[inside]
    times = time[inside]
    if values[-1] == 0:
        return None
    low = np.nonzero(values == 0)[0]
    return float(times[0] if len(low) == 0 else times[low[-1] + 1])


def vdd_of_run():
    """The corner's supply from signoff's environment; needed to read logic levels."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def post(main, name):
    """Run a post script's main; a measurement error is a clear message and exit status 1."""
    try:
        main()
    except measure.MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
