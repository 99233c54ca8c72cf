"""Checks on the cell netlists that no simulation makes."""

import os
import re

import pytest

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


def subcircuits():
    """Device lines of every subcircuit in cells/, by name."""
    found = {}
    for name in sorted(os.listdir(CELLS)):
        if not name.endswith(".spice"):
            continue
        path = os.path.join(CELLS, name)
        with open(path) as handle:
            names = re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I)
        for subckt in names:
            found[subckt] = subcircuit(path, subckt)
    return found


def mos_count(name, cells):
    """MOS in one instance of `name`, through every level of the cells' hierarchy."""
    count = 0
    for line in cells[name]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if re.search(r"\bsg13_lv_(n|p)mos\b", line):
            count += 1
        else:
            model = [field for field in fields[1:] if "=" not in field][-1]
            if model in cells:
                count += mos_count(model, cells)
    return count


@pytest.mark.xfail(strict=True, reason="401 MOS against the plan's 320: doc/notes/mos-count.md")
def test_mos_count_within_budget():
    # every instance counts, so a limiter or conv used twice counts twice
    count = mos_count("duiker_analog", subcircuits())
    assert 0 < count <= 320
