# ============================================================================
# test_crossings.py : collector of the crossing runs
# ============================================================================
import csv

import pytest

from elementring import crossings
from elementring.crossings import CrossingError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "freq_high"
figure = "vco.f_high_ghz"
min = 2.45
unit = "GHz"

[[spec]]
name = "device_voltage"
figure = "vco.device_v_max"
max = 1.98
unit = "V"

[[spec]]
name = "spacing_mismatch"
figure = "phases.spacing_err_deg"
max = 4
samples = 10

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

CONFIG = """
include = ["limits.toml", "corners.toml"]

[[bench]]
name = "vco"
command = "python3 -m elementring.vco"

[[bench]]
name = "phases"
command = "python3 -m elementring.phases"
"""

CORNERS = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
"""

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "corners.toml").write_text(CORNERS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    return tmp_path


def make_run(runs, crossing, bench, code=0, values=None, log=""):
    folder = runs / crossing
    (folder / bench / "spec").mkdir(parents=True)
    (folder / f"{bench}.rc").write_text(f"{code}\n")
    (folder / f"{bench}.log").write_text(log)
    if values is not None:
        (folder / bench / "spec" / "values.csv").write_text(values)


def collect(project, benches=("vco",)):
    return crossings.collect(project / "runs", ["ss_cold"], list(benches),
                             configs=["crossings.toml"], root=project)


def statuses(lines):
    return [(line["row"], line["value"], line["status"]) for line in lines]


# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

def test_includes_are_merged(project):
    config = crossings.load_config("crossings.toml", root=project)
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold"]
    assert [bench["name"] for bench in config["bench"]] == ["vco", "phases"]
    assert len(config["spec"]) == 4


def test_mismatch_and_named_corner_rows_are_left_out(project):
    _, rows = crossings.load_configs(["crossings.toml"], root=project)
    assert [row["name"] for row in crossings.bench_rows(rows, "vco")] == ["freq_high", "device_voltage"]
    assert crossings.bench_rows(rows, "phases") == []
    assert crossings.bench_rows(rows, "logic") == []


def test_missing_include_fails(project):
    (project / "crossings.toml").write_text('include = "nothing.toml"\n')
    with pytest.raises(CrossingError):
        crossings.load_config("crossings.toml", root=project)


def test_unknown_bench_fails(project):
    with pytest.raises(CrossingError):
        collect(project, benches=["monitor"])


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------

def test_limits_in_both_directions():
    low = {"min": 2.45}
    high = {"max": 1.98}
    assert crossings.judge(2.45, low) == "met"
    assert crossings.judge(2.4499, low) == "missed"
    assert crossings.judge(1.98, high) == "met"
    assert crossings.judge(2.18, high) == "missed"
    assert crossings.judge(float("nan"), high) == "missed"
    assert crossings.limit_text({"min": 9.99, "max": 10.01}) == ">= 9.99 and <= 10.01"


@pytest.mark.parametrize("order", [(1.61, 2.18), (2.18, 1.61)])
def test_every_value_is_judged_in_either_order(project, order):
    values = HEADER + "".join(f"device_voltage,ss_cold,{value},V,layout\n" for value in order)
    values += "freq_high,ss_cold,2.52,GHz,layout\n"
    make_run(project / "runs", "ss_cold", "vco", code=1, values=values)
    found = {(row, value): status for row, value, status in statuses(collect(project))}
    assert found == {("freq_high", "2.52"): "met", ("device_voltage", "1.61"): "met",
                     ("device_voltage", "2.18"): "missed"}


def test_values_of_another_corner_are_not_taken(project):
    values = HEADER + "freq_high,ss,2.52,GHz,layout\ndevice_voltage,ss_cold,1.6,V,layout\n"
    make_run(project / "runs", "ss_cold", "vco", values=values,
             log="row freq_high, not measured: 1 of 1 runs gave no value\n")
    assert statuses(collect(project)) == [("freq_high", "", "not measured"),
                                          ("device_voltage", "1.6", "met")]


# ----------------------------------------------------------------------------
# runs that failed or never ran
# ----------------------------------------------------------------------------

def test_run_never_started(project):
    lines = collect(project)
    assert [line["status"] for line in lines] == ["not run", "not run"]


def test_run_without_values_failed(project):
    make_run(project / "runs", "ss_cold", "vco", code=1, log="vco ss_cold: ngspice aborted\n")
    lines = collect(project)
    assert [line["status"] for line in lines] == ["run failed", "run failed"]
    assert "ngspice aborted" in lines[0]["note"]


def test_row_printed_nothing(project):
    make_run(project / "runs", "ss_cold", "vco", code=1, values=HEADER,
             log="row device_voltage, not measured: the command exited with 3\n")
    lines = collect(project)
    assert [line["status"] for line in lines] == ["not measured", "not measured"]
    assert lines[1]["note"] == "the command exited with 3"


def test_bad_exit_with_every_row_met_is_a_failure(project):
    values = HEADER + "freq_high,ss_cold,2.5,GHz,layout\ndevice_voltage,ss_cold,1.7,V,layout\n"
    make_run(project / "runs", "ss_cold", "vco", code=1, values=values, log="plot failed\n")
    assert statuses(collect(project))[-1] == ("", "", "run failed")


@pytest.mark.parametrize("values", [
    "garbage\n",
    HEADER + "freq_high,ss_cold,fast,GHz,layout\n",
    "row,value\nfreq_high,2.5\n",
])
def test_garbled_values_fail(project, values):
    make_run(project / "runs", "ss_cold", "vco", values=values)
    assert {line["status"] for line in collect(project)} == {"run failed"}


def test_garbled_exit_code_fails(project):
    make_run(project / "runs", "ss_cold", "vco", values=HEADER)
    (project / "runs" / "ss_cold" / "vco.rc").write_text("")
    assert {line["status"] for line in collect(project)} == {"run failed"}


def test_cpu_seconds_from_time():
    assert crossings.read_cpu_seconds("241.5 3.2 250.1\n") == pytest.approx(244.7)
    assert crossings.read_cpu_seconds("Command exited with non-zero status 1\n10 2 13\n") == 12
    assert crossings.read_cpu_seconds("") is None


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------

def test_csv_starts_with_its_origin(project, tmp_path):
    make_run(project / "runs", "ss_cold", "vco", values=HEADER + "freq_high,ss_cold,2.5,GHz,layout\n")
    path = tmp_path / "crossings.csv"
    crossings.write_csv(collect(project), path)
    first, *rest = path.read_text().splitlines()
    assert first.startswith("# generated by `make crossings`")
    table = list(csv.DictReader(rest))
    assert [(row["row"], row["limit"], row["status"]) for row in table] == [
        ("freq_high", ">= 2.45", "met"), ("device_voltage", "<= 1.98", "not measured")]


def test_keep_holds_the_other_benches_lines(tmp_path):
    table = tmp_path / "crossings.csv"
    old = [dict(zip(crossings.COLUMNS, (crossing, bench, "row", "x.y", "1", "V", "<= 2", "met", "")))
           for crossing in ("ss_cold", "ff_hot_low") for bench in ("vco", "spur")]
    crossings.write_csv(old, table)
    kept = crossings.kept_lines(table, ["spur"])
    assert [(line["crossing"], line["bench"]) for line in kept] == [("ss_cold", "vco"), ("ff_hot_low", "vco")]


def test_keep_refuses_a_foreign_table(tmp_path):
    table = tmp_path / "crossings.csv"
    table.write_text("crossing,bench\nss_cold,vco\n")
    with pytest.raises(crossings.CrossingError):
        crossings.kept_lines(table, ["spur"])


def test_model_gain_lines_carry_their_caveat(tmp_path):
    row = {"name": "bandwidth_low", "figure": "model.bandwidth_mhz", "min": 3}
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "model", values=HEADER + "bandwidth_low,ss_cold,3.4,MHz,layout\n")
    [line] = crossings.collect_run(runs, "ss_cold", "model", [row])
    assert line["status"] == "met"
    assert "kept band" in line["note"]
    other = {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 1.5}
    make_run(runs, "ff_rc_high", "model", values=HEADER + "jitter,ff_rc_high,0.7,ps,layout\n")
    [line] = crossings.collect_run(runs, "ff_rc_high", "model", [other])
    assert line["note"] == ""
