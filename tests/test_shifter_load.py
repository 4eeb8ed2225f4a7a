import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "build" / "cells" / "lvlshift.spice"
LOAD = ROOT / "spice" / "shifter_load.sp"
INPUTS = ("INP", "INN")
SIZES = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")


def lines_of(text, subckt=None):
    """Device lines, continuations joined, of one subcircuit or of a cell netlist."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    if subckt is None:
        return [line for line in joined if line[:1] in "xX"]
    inside, found = False, []
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside and line[:1] in "xX":
            found.append(line)
    raise AssertionError(f"no complete subcircuit {subckt}")


def input_devices(lines):
    """Model, gate and sizes of every MOS whose gate is an input, with its source and bulk."""
    found = []
    for line in lines:
        words = line.split()
        nodes, model = words[1:5], words[5]
        if nodes[1] not in INPUTS:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:])
        found.append((nodes[1], model, nodes[2], nodes[3]) + tuple(sizes.get(key) for key in SIZES))
    return sorted(found)


def test_load_holds_the_cell_inputs():
    cell = input_devices(lines_of(CELL.read_text()))
    load = input_devices(lines_of(LOAD.read_text(), "lvlshift_inputs"))
    assert cell, "the cell has no input devices"
    assert load == cell


def test_a_resized_input_is_seen():
    cell = lines_of(CELL.read_text())
    resized = [line.replace(" w=", " w=1", 1) if " INP " in line else line for line in cell]
    assert input_devices(resized) != input_devices(cell)


def test_a_missing_subcircuit_fails():
    with pytest.raises(AssertionError, match="no complete subcircuit"):
        lines_of(".subckt lvlshift_inputs INP INN VDDD VSS\nx1 a INP VSS VSS nmos w=1u\n", "other")
