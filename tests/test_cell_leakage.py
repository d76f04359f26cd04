import os
import importlib.util
import subprocess
from pathlib import Path

import pytest

from ngspice_output import clean_figures

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("generate_cell_leakage", ROOT / "scripts" / "generate_cell_leakage.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

TEST_CELL = ROOT / "tests" / "cases" / "leakage_cell.sp"
CELL = ROOT / "spice" / "botkeep_bitcell.sp"


# HELPERS
def run_bench(tmp_path, cell_text, vdd=0.75):
    """The generated bench on the test cell, with the test devices and a supply in place of the kit."""
    deck = generator.bench(cell_text).splitlines(keepends=True)
    devices = cell_text.split(".subckt botkeep_bitcell")[0]
    header = f".param vdd={vdd}\n.temp 25\n" + devices
    path = tmp_path / "cell_leakage.sp"
    path.write_text(deck[0] + header + "".join(deck[1:]))
    # signoff gives a deck the project's root as ROOT, which its run-cost line needs, and runs
    # ngspice line-buffered, without which that line's output can land inside a figure's line
    environment = {**os.environ, "ROOT": str(ROOT)}
    return subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], capture_output=True, text=True,
                          cwd=tmp_path, env=environment)


# KNOWN CURRENTS
# Off conductances of 1 nS (PMOS), 0.2 nS (NMOS) and 0.1 nS (access) give 750, 150 and 75 pA at
# 0.75 V, so a lost factor of 2, a swapped on and off or a swapped state moves a figure far.
def test_known_currents(tmp_path):
    values = clean_figures(run_bench(tmp_path, TEST_CELL.read_text()))
    expected = {
        "leak_pull_up_off_pa": 750, "leak_pull_up_on_pa": 150,
        "leak_pull_down_off_pa": 150, "leak_pull_down_on_pa": 825,
        "leak_access_low_pa": 75,
        "leak_one_rail_pa": 900, "leak_one_lines_pa": 75, "leak_one_cell_pa": 975,
        "leak_zero_rail_pa": 900, "leak_zero_lines_pa": 75, "leak_cell_mean_pa": 975,
        "leak_one_pull_up_qb_pa": 750, "leak_zero_pull_up_q_pa": 750,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=0.01), name
    assert values["leak_access_high_pa"] < 0.1
    assert values["leak_one_couple_pa"] < 0.1
    assert values["least_split_v"] == pytest.approx(0.75, abs=0.002)


def test_supply_scales_currents(tmp_path):
    values = clean_figures(run_bench(tmp_path, TEST_CELL.read_text(), vdd=0.6))
    assert values["leak_pull_up_off_pa"] == pytest.approx(600, rel=0.01)
    assert values["leak_access_low_pa"] == pytest.approx(60, rel=0.01)


# THE CELL'S OWN DEVICES
def test_bench_follows_the_cell():
    text = CELL.read_text()
    found = generator.devices(text)
    assert len(found) == 9
    bench = (ROOT / "benches" / "cell_leakage.sp").read_text()
    assert bench == generator.bench(text)
    for name, nodes, model, parameters in found:
        for state in generator.STATES:
            line = [row for row in bench.splitlines() if row.startswith(f"x{state}_{name} ")]
            assert len(line) == 1
            assert line[0].split()[-len(parameters) - 1:] == [model] + parameters


def test_roles_of_the_cell():
    roles = dict(generator.roles(generator.devices(CELL.read_text())))
    assert roles == {
        "pull_down_off": "pull_down_q", "pull_down_on": "pull_down_qb",
        "pull_up_on": "pull_up_q", "pull_up_off": "pull_up_qb",
        "access_high": "access_q", "access_low": "access_qb",
    }


# GARBLED INPUT
@pytest.mark.parametrize("change", [
    (".subckt botkeep_bitcell wwl rwl bl blb rbl q qb vcell vdd vss", ".subckt botkeep_bitcell wwl rwl bl blb rbl q qb vdd vss"),
    (".ends botkeep_bitcell", ""),
    ("xpull_up_q  q  qb vcell vdd test_pfet", "xpull_up_q  q  qb vcell test_pfet"),
    ("xpull_up_q  q  qb vcell vdd test_pfet", "xpull_up_q  q  qb vcell vdd test_pfet m=2"),
    ("xcouple qb q test_cap", "ccouple qb q 10f"),
])
def test_garbled_cell_fails(change):
    text = TEST_CELL.read_text()
    assert change[0] in text
    with pytest.raises(generator.CellError):
        generator.bench(text.replace(change[0], change[1]))


def test_missing_cell_fails(tmp_path):
    completed = subprocess.run(
        ["python3", str(ROOT / "scripts" / "generate_cell_leakage.py"), "--cell", str(tmp_path / "none.sp"),
         "--out", str(tmp_path)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert not (tmp_path / "cell_leakage.sp").exists()
