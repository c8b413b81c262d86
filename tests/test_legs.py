# ============================================================================
# test_legs.py : the monitor's legs and their load sit on the outputs
# ============================================================================
import re
from pathlib import Path

from elementring import decks, monitor

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = [f"out{k}" for k in range(8)]
TAPS = [f"tap{k}" for k in range(8)]
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.MULTILINE)


def instance_nets(text, cell):
    """Nets of every instance of cell in a deck, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split()[1:-1] for line in joined.splitlines()
            if line.strip().lower().startswith("x") and line.split()[-1] == cell]


def gate_devices(path, prefix):
    """(gate net, model, sizes) of the devices whose names start with prefix."""
    return [(gate, model, sizes.split()) for name, _, gate, _, _, model, sizes
            in DEVICE.findall(Path(path).read_text()) if name.startswith(prefix)]


def test_pll_top_places_the_monitor_on_the_outputs():
    nets = instance_nets((ROOT / "levels" / "pll_top.spice").read_text(), "monitor")
    assert len(nets) == 1
    assert nets[0][:8] == OUTPUTS


def test_oscillator_benches_load_the_outputs_with_mon_load():
    nets = instance_nets("\n".join(decks.oscillator_core(1.8)), "mon_load")
    assert len(nets) == 1
    assert nets[0][:8] == OUTPUTS


def test_loop_bench_loads_the_outputs_with_mon_load():
    nets = instance_nets((ROOT / "benches" / "loop.sp").read_text(), "mon_load")
    assert len(nets) == 1
    assert nets[0][:8] == OUTPUTS
    assert not set(nets[0]) & set(TAPS)


def test_mon_load_legs_match_mon_mux_legs():
    # the input devices of each leg: gate on in0..in7
    for k in range(8):
        legs = [(model, sizes) for gate, model, sizes in gate_devices(ROOT / "cells" / "mon_mux.spice", f"xl{k}")
                if gate == f"in{k}"]
        load = [(model, sizes) for gate, model, sizes in gate_devices(ROOT / "cells" / "mon_load.spice", f"xl{k}")
                if gate == f"in{k}"]
        assert len(legs) == 2
        assert sorted(legs) == sorted(load)


def test_monitor_bench_drives_its_inputs_as_outputs():
    setting = {"vdd": 1.8, "header": "header.spice", "netlist": "netlist.spice"}
    text = monitor.deck(setting, [45.0] * 8)
    for k in range(8):
        assert f"cout{k} in{k} 0 {decks.OUTPUT_LOAD}" in text
    assert "div_load" not in text
