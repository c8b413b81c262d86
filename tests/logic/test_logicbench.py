# ============================================================================
# test_logicbench.py : logic bench counting and comparator model
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

from elementring import logicbench

sys.path.insert(0, str(Path(__file__).parent))
import bench  # noqa: E402


def test_failed_checks_counts_errors_and_empty_cases():
    passing = {"checks": [{"check": "a", "pass": True, "detail": ""}], "error": None}
    failing = {"checks": [{"check": "a", "pass": False, "detail": ""},
                          {"check": "b", "pass": True, "detail": ""},
                          {"check": "c", "pass": False, "detail": ""}], "error": None}
    raised = {"checks": [{"check": "a", "pass": True, "detail": ""}], "error": "ModelError"}
    empty = {"checks": [], "error": None}
    assert logicbench.failed_checks(passing) == 0
    assert logicbench.failed_checks(failing) == 2
    assert logicbench.failed_checks(raised) == 1
    assert logicbench.failed_checks(empty) == 1


def test_split_balances_both_orders(tmp_path):
    costs = [3000, 100, 2900, 200]
    files = []
    for index, cost in enumerate(costs):
        path = tmp_path / f"case_{index}.json"
        path.write_text(json.dumps({"name": path.stem, "cycles": cost}))
        files.append(path)
    for order in (files, files[::-1]):
        groups = logicbench.split(order, 2)
        loads = sorted(sum(json.loads(p.read_text())["cycles"] for p in group) for group in groups)
        assert loads == [3100, 3100]


def test_comparator_levels():
    even = [45.0] * 8
    comparator = bench.Comparator(even, offset_codes=0.0, skew_degrees=2.0)
    # 45 degrees is a quarter duty, 0.1 above the DAC's low end of a 0.5 span
    assert comparator.level(0, 0, 0) == pytest.approx((47 / 180 - 0.15) / 0.5 * 256)
    assert comparator.level(0, 0, 1) == pytest.approx((43 / 180 - 0.15) / 0.5 * 256)
    assert comparator.level(3, 1, 0) == pytest.approx((92 / 180 - 0.15) / 0.5 * 256)


def test_comparator_settles_and_decides():
    comparator = bench.Comparator([45.0] * 8, offset_codes=3.0, skew_degrees=0.0, tau_cycles=3.0)
    level = comparator.level(0, 0, 0)
    for _ in range(24):
        comparator.clock(0, 0, 0, 0)
    assert comparator.average == pytest.approx(level, abs=0.1)
    assert comparator.clock(0, 0, 0, int(level + 2))
    assert not comparator.clock(0, 0, 0, int(level + 4))


def test_comparator_refuses_bad_spacings():
    with pytest.raises(bench.BenchError):
        bench.Comparator([45.0] * 7, 0.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.Comparator([46.0] * 8, 0.0, 0.0)


def test_missing_case_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "CASES", tmp_path)
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.case_files()


def ff_params():
    return bench.load_params({"params": "params_ff.json"}, Path(__file__).parent.parent / "cases")


def test_move_band_steps_sets_the_step_and_keeps_the_band():
    params = ff_params()
    band = bench.nearest_band(bench.Plant(params))
    step = 1.84 * bench.count_hz(params)
    moved = bench.move_band_steps(params, band, step)
    before, after = bench.Plant(params), bench.Plant(moved)
    vmid = params.vmid
    assert after.curves[band + 1](vmid) - after.curves[band](vmid) == pytest.approx(step, rel=1e-9)
    assert after.curves[band](vmid) == pytest.approx(before.curves[band](vmid), rel=1e-12)
    change = step - (before.curves[band + 1](vmid) - before.curves[band](vmid))
    for code in (band - 2, band + 3):
        shift = after.curves[code](vmid) - before.curves[code](vmid)
        assert shift == pytest.approx((code - band) * change, rel=1e-6)


def zero_reading_plant(walk_phase):
    case = {"plant": {"seed": 1, "zero_reading": {"error_counts": -0.9, "step_counts": 1.84,
                                                   "walk_phase": walk_phase}}}
    return bench.make_plant(case, ff_params())


def test_zero_reading_plant_offsets():
    plant = zero_reading_plant(0.25)
    frequencies = bench.band_frequencies(plant)
    count = bench.count_hz(plant.params)
    band = plant.zero_band
    assert band == bench.nearest_band(plant)
    assert (frequencies[band] - bench.target(plant.params)) / count == pytest.approx(-0.9, abs=1e-9)
    assert (frequencies[band + 1] - frequencies[band]) / count == pytest.approx(1.84, abs=1e-9)


def run_open(plant, band, cycles):
    return [plant.cycle(band, True, False, True) for _ in range(cycles)]


def test_zero_band_shows_one_edge_mid_cycle():
    plant = zero_reading_plant(0.0)
    band = plant.zero_band
    run_open(plant, band, 400)
    outs = run_open(plant, band, 300)
    assert all(out.div_edges == [0.5 * plant.period] for out in outs)
    # the oscillator keeps its own frequency, 0.9 count slow, so it misses a cycle
    # about every 284 reference cycles
    errors = [out.phase_error for out in outs]
    assert max(errors) - min(errors) > 0.9 * plant.period
    other = run_open(plant, band + 1, 300)
    assert sum(len(out.div_edges) for out in other) > 300


def test_divider_placed_at_the_walk():
    for phase in (0.125, 0.625):
        plant = zero_reading_plant(phase)
        run_open(plant, plant.zero_band, 400)
        plant.start_walk()
        walk = plant.zero_band + 2
        [out] = run_open(plant, walk, 1)
        assert plant.walk_band == walk
        assert out.div_edges[0] == pytest.approx(phase * plant.period, abs=1e-15)
        plant.start_walk()
        [again] = run_open(plant, walk, 1)
        assert again.div_edges[0] < out.div_edges[0]
