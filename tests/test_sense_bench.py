import re
import subprocess
from pathlib import Path

import pytest

from ngspice_output import clean_figures, figures, trouble

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "blocks" / "sense.sp"
VDD = 0.6
EDGE = 10.0
# rclk rises through half vdd 15 ns after each cycle starts, as the bench drives it
CYCLES = (300.0, 1300.0, 2300.0, 3300.0)


def measures():
    """The bench's .control block, without its run and its CPU record."""
    text = BENCH.read_text()
    block = text[text.index(".control\n"):text.index(".endc\n")]
    return "".join(line + "\n" for line in block.splitlines()[1:]
                   if line.strip() not in ("run", "set num_threads=1") and "run_cost" not in line)


def pwl(points):
    return " ".join(f"{time:.1f}n {level:.4f}" for time, level in points)


def run(folder, q_points, with_q=True):
    rclk = [(0.0, 0.0)]
    for start in CYCLES:
        rclk += [(start + 10, 0.0), (start + 20, VDD), (start + 510, VDD), (start + 520, 0.0)]
    deck = (f"* synthetic sense bench\nvdd vdd 0 {VDD}\nvrclk rclk 0 pwl({pwl(rclk)})\n"
            + (f"vq q 0 pwl({pwl(q_points)})\n" if with_q else "")
            + ".tran 1n 4300n 0 1n\n.control\nrun\n" + measures() + ".endc\n.end\n")
    path = folder / "bench.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)


def step(points, time, level):
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]


def turning_q(reset_ns=40.0, set_ns=90.0, lost_at=None):
    """q high at the start, then zero, one, zero, one from each cycle's rclk plus the given times."""
    points = [(0.0, VDD)]
    for index, start in enumerate(CYCLES):
        if index % 2 == 0:
            step(points, start + 15 + reset_ns, 0.0)
        else:
            step(points, start + 15 + set_ns, VDD)
            if lost_at is not None and index == 1:
                step(points, lost_at, 0.0)
    return points


def test_reads_that_turn_q_over(tmp_path):
    values = clean_figures(run(tmp_path, turning_q()))
    assert values["bit_errors"] == 0
    assert values["bits_checked"] == 8
    assert values["t_reset_ns"] == pytest.approx(40.0, abs=1.0)
    assert values["t_set_ns"] == pytest.approx(90.0, abs=1.0)


def test_set_and_reset_are_told_apart(tmp_path):
    values = clean_figures(run(tmp_path, turning_q(reset_ns=90.0, set_ns=40.0)))
    assert values["t_reset_ns"] == pytest.approx(90.0, abs=1.0)
    assert values["t_set_ns"] == pytest.approx(40.0, abs=1.0)


def test_q_held_low_is_four_bits_wrong_and_has_no_set_time(tmp_path):
    values = clean_figures(run(tmp_path, [(0.0, VDD), (350.0, VDD), (360.0, 0.0)]))
    assert values["bit_errors"] == 4
    assert "t_set_ns" not in values


def test_a_one_lost_in_the_low_phase_is_one_bit_wrong(tmp_path):
    values = clean_figures(run(tmp_path, turning_q(lost_at=1950.0)))
    assert values["bit_errors"] == 1


def test_missing_q_fails(tmp_path):
    completed = run(tmp_path, [], with_q=False)
    assert completed.returncode != 0 or trouble(completed) or "bit_errors" not in figures(completed)
