"""Checks on the cell netlists that no simulation makes."""

import os
import re

CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")


def subcircuit(path, name):
    """Device lines of a subcircuit, comments and blank lines dropped, continuations joined."""
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if re.match(rf"\.subckt\s+{name}\b", line, re.I):
                inside = True
                lines.append(line.split(None, 2)[2] if len(line.split()) > 2 else "")
                continue
            if inside and re.match(r"\.ends", line, re.I):
                return lines
            if not inside or not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(" ".join(line.split()))
    raise AssertionError(f"{name} not found in {path}")


def instances(path, name):
    """Subcircuit names instanced in a subcircuit (the last field of each X line)."""
    return [line.split()[-1] for line in subcircuit(path, name) if line.startswith("X")]


def test_both_paths_use_the_one_limiter():
    # the reference path must be the output path: the same limiter cell, no copy of it
    output = instances(os.path.join(CELLS, "duiker_interp.spice"), "duiker_interp")
    reference = instances(os.path.join(CELLS, "duiker_det.spice"), "duiker_det")
    assert output.count("duiker_lim") == 1
    assert reference.count("duiker_lim") == 1
    assert reference.count("duiker_conv") == 2
    for name in os.listdir(CELLS):
        with open(os.path.join(CELLS, name)) as handle:
            text = handle.read()
        assert re.search(r"\.subckt\s+duiker_lim\b", text, re.I) is None or name == "duiker_lim.spice"


def test_mos_count_within_budget():
    count = 0
    for name in os.listdir(CELLS):
        if name.endswith(".spice") and name != "duiker_analog.spice":
            with open(os.path.join(CELLS, name)) as handle:
                count += sum(1 for line in handle if re.match(r"X\S*\s.*\bsg13_lv_(n|p)mos\b", line))
    # duiker_det instantiates its limiter copy once and duiker_interp its own once
    assert 0 < count <= 300
