# ============================================================================
# test_spice.py : reading ngspice logs and wrdata tables
# ============================================================================
import subprocess
import sys

import pytest

from elementring import spice
from elementring.measure import MeasureError
from elementring.spice import SimulationError, measures, read_table

# The logs below are written after the print formats in ngspice's source
# (src/frontend/measure.c and com_measure2.c), not captured from a run.

PRINTED = """
Circuit: * vctrl load at band 7, vctrl 0.9330 V

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 3
c_vctrl = 1.8234567890e-12
cp_ir_dev_pct = -3.5000000000e+00
"""

MEASURED = """
  Measurements for Transient Analysis

tdiff               =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09
vmax                =  1.850000e+00 at=  3.120000e-08
ta                  =   1.83456e-08
"""

# control-block meas that failed, then a print of the old value
FAILED_CONTROL = """
ta                  =  1.834560e-08

Error: measure  ta  when(WHEN) : out of interval
 meas tran ta when d0=0 rise=1 td=18n failed!

x_meas = 4.100000e-08
"""

# .meas card that failed in batch mode; its result line is left out
FAILED_CARD = """
  Measurements for Transient Analysis


Error: measure  tdiff  TRIG(TRIG) : out of interval
 .meas tran tdiff trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1 failed!

vmax                =  1.850000e+00 at=  3.120000e-08
"""

FAILED_PARAM = """
vmax                =  1.850000e+00 at=  3.120000e-08
ratio               =   failed
"""

FAILED_FUNCTION = """
\tmeasure 'ta'  failed
Error: measure  ta  :
\tno such function as 'when2'
vmax                =  1.850000e+00 at=  3.120000e-08
"""


# ----------------------------------------------------------------------------
# measures
# ----------------------------------------------------------------------------

def test_printed_values_read_exactly():
    values = measures(PRINTED, ["c_vctrl", "cp_ir_dev_pct"])
    assert values == {"c_vctrl": 1.8234567890e-12, "cp_ir_dev_pct": -3.5}


def test_measure_lines_read_exactly():
    values = measures(MEASURED, ["tdiff", "vmax", "ta"])
    assert values == {"tdiff": 1e-9, "vmax": 1.85, "ta": 1.83456e-8}


def test_name_is_matched_whole():
    log = "c_vctrl_max = 2e-12\nc_vctrl = 1e-12\nmax_c_vctrl = 3e-12\n"
    assert measures(log, ["c_vctrl"]) == {"c_vctrl": 1e-12}


@pytest.mark.parametrize("log", [FAILED_CONTROL, FAILED_CARD, FAILED_PARAM, FAILED_FUNCTION])
def test_failed_measure_refuses_the_log(log):
    # vmax and x_meas were printed, but may rest on the failed measure's old value
    with pytest.raises(MeasureError, match="failed"):
        measures(log, ["vmax"] if "vmax" in log else ["x_meas"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf", "-", "", "1.5e", "1.2.3",
                                   "1.2V", "1e999", "1.0e-12,3.0e-13", "e-9"])
def test_garbled_value_fails(value):
    with pytest.raises(MeasureError):
        measures(f"c_vctrl = {value}\n", ["c_vctrl"])


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="not printed"):
        measures(PRINTED, ["c_vctrl", "cp_ir_v"])
    with pytest.raises(MeasureError):
        measures("c_vctrl =\n5.0\n", ["c_vctrl"])


def test_value_printed_twice_fails():
    with pytest.raises(MeasureError, match="2 times"):
        measures("c_vctrl = 1e-12\nc_vctrl = 2e-12\n", ["c_vctrl"])


# ----------------------------------------------------------------------------
# read_table
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    table = read_table(write(tmp_path, " time v(a) v(b)\n 0.0e+00 1.0 -2.5e-03\n 1e-9 1.5 2.5\n"
                                       " 2e-9 2 3\n\n"))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(b)"]) == [-2.5e-3, 2.5, 3]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1 x\n2 3\n",
    "time v(a) v(b)\n0 1 2\n1 2\n2 3 4\n",
    "time v(a)\n0 1\n1 nan\n2 3\n",
    "time v(a)\n0 1\n1 -nan\n2 3\n",
    "time v(a)\n0 1\n1 inf\n2 3\n",
    "time v(a)\n0 1\n1 -\n2 3\n",
    "time v(a)\n0 1 2\n1 2 3\n2 3 4\n",
    "time v(a) v(b)\n0 1\n1 2\n2 3\n",
    "0 1 2\n1 2 3\n2 3 4\n3 4 5\n",
    "time v(a) v(a)\n0 1 2\n1 2 3\n2 3 4\n",
    "time v(a)\n0 1\n\n1 2\n2 3\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text))


def test_read_table_drops_repeated_time(tmp_path):
    table = read_table(write(tmp_path, "time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"))
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1, 3, 4]


def test_read_table_backwards_time_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "time v(a)\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n"))


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# run, with ngspice replaced by a stub that prints a given log
# ----------------------------------------------------------------------------

def stub(log, code=0):
    def fake(command, cwd, stdout, stderr):
        assert command[:2] == ["ngspice", "-b"] and stderr == subprocess.STDOUT
        stdout.write(log)
        return subprocess.CompletedProcess(command, code)
    return fake


def test_run_returns_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", stub(PRINTED))
    folder = spice.run("* deck\n.end\n", tmp_path / "run")
    assert folder == tmp_path / "run"
    assert (folder / "run.sp").read_text() == "* deck\n.end\n"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert measures((folder / "run.log").read_text(), ["c_vctrl"])["c_vctrl"] == 1.8234567890e-12


@pytest.mark.parametrize("log, code", [
    (PRINTED, 1),
    (FAILED_CONTROL, 0),
    (FAILED_CARD, 0),
    (FAILED_PARAM, 0),
    ("Error: no such vector c_vctrl\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", 0),
])
def test_run_fails_on_a_bad_log(tmp_path, monkeypatch, log, code):
    monkeypatch.setattr(spice.subprocess, "run", stub(log, code))
    with pytest.raises(SimulationError):
        spice.run("* deck\n.end\n", tmp_path / "run")


# A stand-in for ngspice's pipe mode: it answers each echo with its text, and
# prints what a line starting with "say" asks for, with ~ for a space.
PIPE = """
import sys
for line in sys.stdin:
    word = line.strip()
    if word == "quit":
        sys.exit(int(sys.argv[1]))
    if word == "die":
        sys.exit(3)
    if word.startswith("say "):
        print(word[4:].replace("~", " "), flush=True)
    if word.startswith("echo "):
        print(word[5:], flush=True)
"""


def pipe(code=0):
    real = subprocess.Popen

    def fake(command, **options):
        assert command[:2] == ["ngspice", "-p"] and options["cwd"].exists()
        return real([sys.executable, "-c", PIPE, str(code)], **options)
    return fake


def test_session_returns_what_each_batch_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "Popen", pipe())
    with spice.Session("* deck\n.end\n", tmp_path / "run") as session:
        assert session.command(["say stepped~=~1"]) == "stepped = 1\n"
        assert measures(session.command(["say q_gate~=~2.5e-15"]), ["q_gate"])["q_gate"] == 2.5e-15
        assert session.command(["tran 1p 1n"]) == ""
    assert (tmp_path / "run" / "run.sp").read_text() == "* deck\n.end\n"
    assert "stepped = 1" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("lines", [["say Error:~no~such~vector~v(div)"],
                                   ["say doAnalyses:~TRAN:~~Timestep~too~small"],
                                   ["say q~=~failed"], ["die"]])
def test_session_fails_on_a_bad_batch(tmp_path, monkeypatch, lines):
    monkeypatch.setattr(spice.subprocess, "Popen", pipe())
    with pytest.raises(SimulationError):
        with spice.Session("* deck\n.end\n", tmp_path / "run") as session:
            session.command(lines)


def test_session_fails_on_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "Popen", pipe(code=1))
    session = spice.Session("* deck\n.end\n", tmp_path / "run")
    session.command(["say fine"])
    with pytest.raises(SimulationError, match="exit code 1"):
        session.close()
    with pytest.raises(SimulationError, match="closed"):
        session.command(["say more"])


def test_corner_needs_the_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "1.8" if name in ("SIGNOFF_VDD", "SIGNOFF_TEMP") else "x")
    assert spice.corner()["vdd"] == 1.8
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.corner()


def test_netlist_source_names_the_extracted_element(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* The cells of bench vco\n* ring_element, extracted by the project\n"
                         ".subckt ring_element a b\n.ends\n")
    plain = tmp_path / "plain.spice"
    plain.write_text("* The cells of bench vco\n* ring_element\n.subckt ring_element a b\n.ends\n")
    assert spice.netlist_source(extracted) == "extracted ring element"
    assert spice.netlist_source(plain) == "schematic"
