# ============================================================================
# test_kit_devices.py : product cells and levels hold kit devices only
# ============================================================================
# The specification: no ideal source, switch, delay or amplifier stands in or
# between the IP's analog blocks, and resistors and capacitors are the kit's
# where it has them. A line of cells/ or levels/ may therefore be a kit device
# (sky130_fd_pr__ or sky130_fd_sc_hd__), an instance of a product cell, a
# capacitor named as an estimated wire load (cw... or cx...), or part of the
# coil's pi model, which stands for the coil outside the IP. Every other
# element or dot line is reported, one file a row.
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PRODUCT = sorted([*(ROOT / "cells").glob("*.spice"), *(ROOT / "levels").glob("*.spice")])
BAD_CASE = ROOT / "tests" / "cases" / "stand_ins_bad.spice"

KIT = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
COIL_MODEL = "coil_pi"
WIRE_LOAD = re.compile(r"^c(w|x)", re.IGNORECASE)
DOT_LINES = (".subckt", ".ends", ".param")


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
        elif text and not text.startswith("*"):
            lines.append((number, text))
    return lines


def defined_cells(paths):
    """Subcircuit names that the given files define."""
    return {text.split()[1].lower() for path in paths for _, text in logical_lines(path)
            if text.lower().startswith(".subckt")}


def stand_ins(path, cells):
    """Lines of path that are neither kit devices, product cells, wire loads nor the coil."""
    found, inside = [], None
    for number, text in logical_lines(path):
        words = text.split()
        name = words[0].lower()
        if name == ".subckt":
            inside = words[1].lower()
            continue
        if name == ".ends":
            inside = None
            continue
        if name.startswith("."):
            if name not in DOT_LINES:
                found.append((number, text, "dot line"))
            continue
        if inside == COIL_MODEL:
            continue
        if name.startswith("x"):
            target = [word for word in words[1:] if "=" not in word][-1].lower()
            if not (target.startswith(KIT) or target in cells):
                found.append((number, text, f"instance of {target}, neither kit nor product cell"))
            continue
        if WIRE_LOAD.match(name) and len(words) == 4:
            continue
        found.append((number, text, "element that stands in for devices"))
    return found


def test_product_files_are_found():
    names = {path.stem for path in PRODUCT}
    assert {"mon_xor", "ring_element", "coil_pi", "monitor", "pll_top"} <= names


@pytest.mark.parametrize("path", PRODUCT, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_product_file_holds_kit_devices_only(path):
    found = stand_ins(path, defined_cells(PRODUCT))
    assert not found, "\n".join(f"{path.name}:{number}: {why}: {text}" for number, text, why in found)


def test_known_bad_case_is_caught():
    cells = defined_cells(PRODUCT) | defined_cells([BAD_CASE])
    found = stand_ins(BAD_CASE, cells)
    names = sorted(text.split()[0] for _, text, _ in found)
    assert names == sorted(["cbad", "rbad", "lbad", "vbad", "ibad", "ebad", "gbad", "bbad",
                            "swbad", "dbad", "xbad", ".model"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        stand_ins(ROOT / "cells" / "no_such_cell.spice", defined_cells(PRODUCT))
