import subprocess
import sys
from pathlib import Path

import pytest

from botkeep import reduce_extraction as reduction

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reduce_extraction"


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line[:1] == "C":
            _, first, second, value = line.split()
            found[first, second] = float(value)
    return found


# KNOWN ANSWER
def test_known_netlist():
    reduced = reduction.reduce((CASES / "small.spice").read_text())
    found = capacitors(reduced)
    assert found["a", "b"] == pytest.approx(0.5e-15)
    assert found["a", "vss"] == pytest.approx(1.04e-15)
    assert found["b", "vss"] == pytest.approx(0.54e-15)
    assert found["c", "vss"] == pytest.approx(0.08e-15)
    assert len(found) == 4
    assert "X0 a b vss vss sky130_fd_pr__nfet_01v8" in reduced
    assert reduced.rstrip().endswith(".ends block")


def test_every_net_keeps_its_load():
    text = (CASES / "small.spice").read_text()
    before, after = reduction.load(text), reduction.load(reduction.reduce(text))
    assert before.keys() == after.keys() == {"a", "b", "c"}
    for net in before:
        assert after[net] == pytest.approx(before[net])
    assert before["a"] == pytest.approx(1.54e-15)


@pytest.mark.parametrize("threshold, couplings", [(0.01e-15, 3), (0.1e-15, 1), (1e-15, 0)])
def test_threshold_sets_the_couplings_kept(threshold, couplings):
    reduced = reduction.reduce((CASES / "small.spice").read_text(), threshold)
    kept = [pair for pair in capacitors(reduced) if "vss" not in pair]
    assert len(kept) == couplings


def test_order_of_the_lines_changes_nothing():
    text = (CASES / "small.spice").read_text()
    lines = text.splitlines()
    body = [line for line in lines if line.startswith("C")]
    shuffled = "\n".join([lines[0], lines[1], lines[2]] + body[::-1] + [lines[-1]]) + "\n"
    assert capacitors(reduction.reduce(shuffled)) == capacitors(reduction.reduce(text))


# BROKEN INPUT
@pytest.mark.parametrize("case, message", [("garbled.spice", "garbled capacitance"),
                                           ("open.spice", "no single .subckt"),
                                           ("missing.spice", "no netlist")])
def test_broken_netlists_fail(tmp_path, case, message):
    completed = subprocess.run([sys.executable, "-m", "botkeep.reduce_extraction", str(CASES / case),
                                str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 1 and message in completed.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(reduction.ReduceError, match="no capacitor"):
        reduction.reduce(".subckt block a vss\nX0 a vss vss vss sky130_fd_pr__nfet_01v8\n.ends block\n")


def test_command_prints_both_counts(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "botkeep.reduce_extraction", str(CASES / "small.spice"),
                                str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.startswith("7 capacitors") and "4 after" in completed.stdout


def test_blank_lines_are_not_capacitors():
    text = (CASES / "small.spice").read_text().replace("C2 a c", "\nC2 a c")
    assert capacitors(reduction.reduce(text)) == capacitors(reduction.reduce((CASES / "small.spice").read_text()))
    assert reduction.load(text)["a"] == pytest.approx(1.54e-15)
