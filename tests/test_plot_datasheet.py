import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"

specification = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_datasheet)

KNOWN = CASES / "datasheet_read_supply.csv"
# The sweep runs 0.6 to 0.75 V, so the table's point at 0.55 V is left out.
KNOWN_ACCESS = {0.6: 134.6, 0.65: 71.25, 0.7: 45.0, 0.75: 33.3}


# HELPERS
def sweep_folder(tmp_path, text=None):
    folder = tmp_path / "read_supply" / "spec"
    folder.mkdir(parents=True)
    if text is None:
        shutil.copy(KNOWN, folder / "values.csv")
    else:
        (folder / "values.csv").write_text(text)
    return tmp_path


def known_lines():
    return KNOWN.read_text().splitlines()


def replaced(old, new):
    lines = known_lines()
    assert old in lines
    return "\n".join(new if line == old else line for line in lines) + "\n"


# KNOWN TABLE
def test_known_table_reads_every_point(tmp_path):
    values = plot_datasheet.sweep_values(sweep_folder(tmp_path), "read_supply")
    assert values == {("ss", vdd): access for vdd, access in KNOWN_ACCESS.items()}


def test_pick_takes_the_named_row_and_parameter():
    figures = plot_datasheet.read_values(KNOWN)
    assert plot_datasheet.pick(figures, "read_access", "ss", "ns", vdd=0.55) == 301.5
    assert plot_datasheet.pick(figures, "read_function", "ss", "bits", vdd=0.55) == 0
    with pytest.raises(plot_datasheet.ValuesError, match="no figure"):
        plot_datasheet.pick(figures, "read_access", "tt", "ns", vdd=0.55)
    with pytest.raises(plot_datasheet.ValuesError, match="no figure"):
        plot_datasheet.pick(figures, "read_access", "ss", "ns", vdd=0.5)


# values.csv of a signoff sim run with --at tau=250e-12,500e-12,750e-12, which signoff spells 2.5e-10
def test_signoff_spelling_of_a_parameter_matches():
    figures = plot_datasheet.read_values(FIXTURES / "signoff_qcrit_tau_values.csv")
    assert plot_datasheet.pick(figures, "qcrit", "tt", "fC", tau=250e-12) == 17.4121
    assert plot_datasheet.pick(figures, "qcrit", "tt", "fC", tau=750e-12) == 18.3887


# FAILURES
def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.ValuesError, match="does not exist"):
        plot_datasheet.sweep_values(tmp_path, "read_supply")


@pytest.mark.parametrize("old, new, message", [
    ("read_access,ss vdd=0.6,134.6,ns,schematic", "read_access,ss vdd=0.6,134.6 ns,schematic",
     "4 fields"),
    ("read_access,ss vdd=0.6,134.6,ns,schematic", "read_access,ss vdd=0.6,1e-7ns,ns,schematic",
     "not a number"),
    ("read_access,ss vdd=0.6,134.6,ns,schematic", "read_access,ss vdd=,134.6,ns,schematic",
     "not a number"),
    ("read_access,ss vdd=0.6,134.6,ns,schematic", "read_access,ss vdd 0.6,134.6,ns,schematic",
     "garbled place"),
    ("read_access,ss vdd=0.6,134.6,ns,schematic", "read_access,,134.6,ns,schematic",
     "empty field"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "first line"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    folder = sweep_folder(tmp_path, replaced(old, new))
    with pytest.raises(plot_datasheet.ValuesError, match=message):
        plot_datasheet.sweep_values(folder, "read_supply")


@pytest.mark.parametrize("old, new, message", [
    ("read_access,ss vdd=0.65,71.25,ns,schematic", "read_access,ss vdd=0.66,71.25,ns,schematic",
     "no figure of row read_access at ss vdd=0.65"),
    ("read_function,ss vdd=0.6,0,bits,schematic", "read_access,ss vdd=0.6,134.6,ns,schematic",
     "2 figures"),
    ("read_access,ss vdd=0.7,45.0,ns,schematic", "read_access,ss vdd=0.7,45.0,us,schematic",
     "in us, not ns"),
])
def test_missing_doubled_or_scaled_point_fails(tmp_path, old, new, message):
    folder = sweep_folder(tmp_path, replaced(old, new))
    with pytest.raises(plot_datasheet.ValuesError, match=message):
        plot_datasheet.sweep_values(folder, "read_supply")


def test_empty_table_fails(tmp_path):
    folder = sweep_folder(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(plot_datasheet.ValuesError, match="no figure"):
        plot_datasheet.sweep_values(folder, "read_supply")


# COMMAND
def run_check(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder), "--check",
                           "read_supply"], cwd=ROOT, capture_output=True, text=True)


def test_check_prints_every_point(tmp_path):
    completed = run_check(sweep_folder(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines()[0] == "read_supply ss vdd=0.6: read_access = 134.6 ns"
    assert len(completed.stdout.splitlines()) == len(KNOWN_ACCESS)


def test_check_of_a_missing_sweep_fails(tmp_path):
    completed = run_check(tmp_path)
    assert completed.returncode != 0
    assert "does not exist" in completed.stderr


def test_zero_parameter_matches_zero_alone(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "standby_leakage,ff temp=0 vdd=0.75,12.5,pA,schematic\n"
                    "standby_leakage,ff temp=25 vdd=0.75,40.0,pA,schematic\n")
    figures = plot_datasheet.read_values(path)
    assert plot_datasheet.pick(figures, "standby_leakage", "ff", "pA", temp=0) == 12.5
    assert plot_datasheet.pick(figures, "standby_leakage", "ff", "pA", temp=25) == 40.0
