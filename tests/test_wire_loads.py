import subprocess
import sys
from pathlib import Path

import pytest

from botkeep import wire_loads

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_command(netlist, *options):
    return subprocess.run(
        [sys.executable, "-m", "botkeep.wire_loads", str(netlist), "--rows", "2", "--columns", "2", *options],
        cwd=ROOT, capture_output=True, text=True)


# KNOWN ANSWER
def test_round_tile_figures():
    completed = run_command(CASES / "wire_loads_tile.spice")
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    expected = {"wwl_ff_per_cell": 2.0, "rwl_ff_per_cell": 0.6, "bl_ff_per_cell": 2.0,
                "blb_ff_per_cell": 1.0, "rbl_ff_per_cell": 0.4, "strike_q_ff": 2.1,
                "strike_qb_ff": 1.5}
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(expected)


def test_each_line_of_the_round_tile():
    completed = run_command(CASES / "wire_loads_tile.spice", "--lines")
    assert completed.returncode == 0, completed.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}
    expected = {"wwl0_ff": 4.0, "wwl1_ff": 2.0, "rwl0_ff": 1.0, "rwl1_ff": 1.2, "bl0_ff": 4.0, "bl1_ff": 2.0,
                "blb0_ff": 2.0, "blb1_ff": 1.0, "rbl0_ff": 0.6, "rbl1_ff": 0.8}
    assert {name: figures[name] for name in expected} == pytest.approx(expected)


def test_line_totals_need_every_line():
    totals = {"wwl0": 1e-15, "rwl0": 1e-15, "bl0": 1e-15, "blb0": 1e-15}
    with pytest.raises(wire_loads.LoadError, match="no capacitance on rbl0"):
        wire_loads.line_totals(totals, rows=1, columns=1)


# LARGEST LINE
@pytest.mark.parametrize("first, second", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_largest_line_sets_the_share_in_either_order(first, second):
    totals = {"wwl0": first, "wwl1": second, "rwl0": 1e-15, "rwl1": 1e-15,
              "bl0": 1e-15, "blb0": 1e-15, "rbl0": 1e-15}
    shares = wire_loads.share_of_a_cell(totals, rows=2, columns=1)
    assert shares["wwl"] == pytest.approx(3e-15)
    assert shares["bl"] == pytest.approx(0.5e-15)


# FAILURES
@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "does not exist"),
    ("wire_loads_garbled_tile.spice", "is not a number"),
    ("wire_loads_open_line_tile.spice", "no capacitance on rbl1"),
])
def test_bad_netlist_fails(netlist, message):
    completed = run_command(CASES / netlist)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""
