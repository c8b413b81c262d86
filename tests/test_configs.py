# ============================================================================
# test_configs.py : cells placed by each command bench are listed
# ============================================================================
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "elementring"
CONFIGS = sorted([*ROOT.glob("signoff/*.toml"), *ROOT.glob("benches/*/*.toml")])
LIBRARY = sorted(path.stem for path in (ROOT / "cells").glob("*.spice"))

IMPORTS = (re.compile(r"^\s*from \. import ([\w, ]+)", re.MULTILINE),
           re.compile(r"^\s*from \.(\w+) import", re.MULTILINE),
           re.compile(r"_module\(\"(\w+)\"\)"),
           re.compile(r"import_module\(\"elementring\.(\w+)\"\)"))
LITERAL = re.compile(r"[\"']([\w./-]+)[\"']")


def placed(text):
    """Library cells that instance lines of a deck or a deck template place."""
    found = set()
    for line in text.splitlines():
        line = line.strip().lstrip("fr\"'").strip()
        if not line.lower().startswith("x"):
            continue
        words = [word.strip("\"'(),{}") for word in line.split()]
        names = [word for word in words[1:] if word and "=" not in word]
        if names and names[-1] in LIBRARY:
            found.add(names[-1])
    return found


def with_parts(cells):
    """The cells and every library cell that they place in turn."""
    todo, seen = list(cells), set()
    while todo:
        cell = todo.pop()
        if cell in seen:
            continue
        seen.add(cell)
        todo += placed((ROOT / "cells" / f"{cell}.spice").read_text()) - seen
    return seen


def modules(name):
    """A module of the package and every module of it that it imports."""
    todo, seen = [name], set()
    while todo:
        module = todo.pop()
        path = PACKAGE / f"{module}.py"
        if module in seen or not path.exists():
            continue
        seen.add(module)
        text = path.read_text()
        for pattern in IMPORTS:
            for match in pattern.finditer(text):
                todo += [word.strip() for word in match.group(1).split(",") if word.strip()]
    return seen


def bench_decks(text):
    """Deck files under benches/ that a module names."""
    decks = []
    for literal in LITERAL.findall(text):
        stem = literal[:-3] if literal.endswith(".sp") else literal
        for folder in (ROOT / "benches", ROOT / "benches" / "design"):
            path = folder / f"{Path(stem).name}.sp"
            if path.exists():
                decks.append(path)
    return decks


def command_cells(command):
    match = re.search(r"-m elementring\.(\w+)", command)
    if not match:
        return None
    cells = set()
    for module in modules(match.group(1)):
        text = (PACKAGE / f"{module}.py").read_text()
        cells |= placed(text)
        for deck in bench_decks(text):
            cells |= placed(deck.read_text())
    return with_parts(cells)


def command_benches():
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            if "command" in bench and "cell" in bench:
                yield pytest.param(config, bench, id=f"{config.stem}:{bench['name']}")


@pytest.mark.parametrize("config, bench", list(command_benches()))
def test_every_placed_cell_is_listed(config, bench):
    needed = command_cells(bench["command"])
    assert needed is not None, f"{bench['name']}: the command is no module of the package"
    listed = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    missing = sorted(needed - set(listed))
    assert not missing, f"{config.name} bench {bench['name']} places {missing} but does not list them"


def test_the_finder_sees_a_template_cell():
    template = 'xo     tap0 tap1 {enable} mon_load\nxpfd   ref div cp_en up upb dn dnb vdd 0 pfd\n'
    assert placed(template) == {"mon_load", "pfd"}


def test_the_finder_sees_a_cell_inside_a_cell():
    assert "ring_element" in with_parts({"coil_pi", "ring_element"})
    assert with_parts({"pfd"}) == {"pfd"}


def test_a_missing_cell_is_found():
    # the main job's list before mon_load was added to it
    listed = {"bias", "ring_element", "coil_pi", "cml2cmos", "div_load", "div2_tspc", "div3_tspc",
              "order_det", "lock_det", "pfd", "cp", "lf", "vmid_buf"}
    assert command_cells("python3 -m elementring.loop --route full") - listed == {"mon_load"}


def test_the_pump_bench_needs_its_blocks():
    assert command_cells("python3 -m elementring.pumpbench") == {"pfd", "cp", "lf", "vmid_buf", "bias",
                                                                 "lock_det"}
