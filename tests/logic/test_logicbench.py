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
