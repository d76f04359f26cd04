import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from botkeep import run_cost
from ngspice_output import clean_figures, figures, trouble

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("generate_slice", ROOT / "scripts" / "generate_slice.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

BITS = 16
VDD = 0.6
EDGES = (1600.0, 2600.0, 3600.0)
# Slow edges, so that a wrong threshold moves a crossing by several ns.
RAMP = 40.0


# SLICE NETLIST
def committed(path):
    return (ROOT / path).read_text()


def test_committed_slice_follows_the_macro_and_array():
    macro, array = committed("spice/botkeep.sp"), committed("spice/botkeep_array.sp")
    assert generator.slice_netlist(macro, array) == committed("spice/botkeep_slice.sp")
    assert generator.slice_cells() == committed("benches/slice_cells.sp")


def test_slice_holds_one_full_column_and_one_full_row():
    text = committed("spice/botkeep_slice.sp")
    cells = {(int(row), int(column)) for row, column in re.findall(r"^xcell_(\d+)_(\d+) ", text, re.MULTILINE)}
    assert len(re.findall(r"^xcell_", text, re.MULTILINE)) == 31
    assert cells == {(7, column) for column in range(16)} | {(row, 5) for row in range(16)}


def test_slice_loads_every_line_of_the_array():
    text = committed("spice/botkeep_slice.sp")
    loads = re.findall(r"^cwire_(\w+) (\w+) vss ([\d.]+)f$", text, re.MULTILINE)
    lines = {f"{line}{index}" for line in ("wwl", "rwl") for index in range(16)}
    lines |= {f"{line}{index}" for line in ("bl", "blb", "rbl") for index in range(16)}
    assert len(loads) == 80
    assert {net for _, net, _ in loads} == lines and all(name == net for name, net, _ in loads)
    assert {net: float(value) for _, net, value in loads} == pytest.approx(
        {net: farads for net, farads in generator.WIRE_FF.items()}, abs=1e-3)
    # a line of 16 cells carries half a femtofarad to six a cell
    assert all(8 < float(value) < 100 for _, _, value in loads)


def test_slice_leaves_out_the_dummy_ring():
    array = committed("spice/botkeep_array.sp")
    assert len(re.findall(r"^xdummy_", array, re.MULTILINE)) == generator.RING_CELLS == 68
    text = committed("spice/botkeep_slice.sp")
    assert "dummy" not in text.replace("without its ring of dummy cells", "")


def test_dummy_outside_the_ring_is_refused():
    macro, array = committed("spice/botkeep.sp"), committed("spice/botkeep_array.sp")
    dummy = re.search(r"^xdummy_m1_m1 .*\n", array, re.MULTILINE)[0]
    moved = array.replace(dummy, "").replace("* CELL RAIL\n", "* CELL RAIL\n" + dummy)
    with pytest.raises(ValueError):
        generator.slice_netlist(macro, moved)
    with pytest.raises(ValueError):
        generator.slice_netlist(macro, array.replace(dummy, ""))


def test_slice_keeps_every_rail_device_of_the_array():
    array = committed("spice/botkeep_array.sp")
    devices = re.findall(r"^x(?:header|follower)_\d+ .*$", array, re.MULTILINE)
    assert len(devices) == 16
    text = committed("spice/botkeep_slice.sp")
    for device in devices:
        assert text.count(device + "\n") == 1, device
    assert ".ic v(xslice.xarray.vcell)={vdd}\n" in committed("benches/slice_cells.sp")


def test_slice_uses_the_macro_periphery():
    macro = committed("spice/botkeep.sp")
    text = committed("spice/botkeep_slice.sp")
    body = macro[macro.index(".subckt botkeep "):macro.index(".ends botkeep")]
    for line in body.splitlines()[1:]:
        if "botkeep_array" not in line:
            assert line in text.splitlines(), line
    assert re.search(r"^\+ .*vdd vss botkeep_slice_array$", text, re.MULTILINE)


@pytest.mark.parametrize("damage", ["cell", "array_end", "macro_array", "two_arrays", "macro_end"])
def test_garbled_netlists_are_refused(damage):
    macro, array = committed("spice/botkeep.sp"), committed("spice/botkeep_array.sp")
    if damage == "cell":
        array = re.sub(r"^xcell_3_5 .*\n", "", array, flags=re.MULTILINE)
    elif damage == "array_end":
        array = array.replace(".ends botkeep_array", "")
    elif damage == "macro_array":
        macro = macro.replace("vdd vss botkeep_array", "vdd vss botkeep_other")
    elif damage == "two_arrays":
        macro = macro.replace("* COLUMNS\n", "xspare wwl0 vdd vss botkeep_array\n* COLUMNS\n")
    elif damage == "macro_end":
        macro = macro.replace(".ends botkeep", "")
    with pytest.raises(ValueError):
        generator.slice_netlist(macro, array)


# SYNTHETIC SLICE
def ramp(points, middle, start, end, width=RAMP):
    points += [(middle - width / 2, start), (middle + width / 2, end)]


def sources(waveforms, supply):
    lines = []
    for node, points in waveforms.items():
        text = " ".join(f"{time:.3f}n {level * supply:.6f}" for time, level in sorted(points))
        lines.append(f"vsource_{node} source_{node} vss pwl({text})\nr{node} source_{node} {node} 1\n")
    return "".join(lines)


def synthetic_slice(outputs, cells, supply):
    """botkeep_slice with q from outputs and xarray.q_R_C, qb_R_C from cells, levels as shares of vdd."""
    pins = " ".join(["clk", "ce", "we", "sleep", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(BITS)]
                    + [f"q{bit}" for bit in range(BITS)])
    # vcell only needs to exist for the cells' .ic
    return (f".subckt synthetic_array vss\n{sources(cells, supply)}cvcell vcell vss 1p\nrvcell vcell vss 1G\n.ends\n"
            f".subckt botkeep_slice {pins} vdd vss\n{sources(outputs, supply)}"
            "xarray vss synthetic_array\n.ends\n")


IO = """.subckt bench_driver in out vbench vss
rdrive in out 1
.ends
.subckt bench_load q vbench vss
cload q vss 1f
.ends
"""


def held_cells(skip=()):
    """Every slice cell at its written state: row 7 holds 0, the rest of column 5 holds 1."""
    cells = {}
    for row, column in [(7, c) for c in range(BITS)] + [(r, 5) for r in range(16) if r != 7]:
        if (row, column) in skip:
            continue
        value = 0 if row == 7 else 1
        cells[f"q_{row}_{column}"] = [(0.0, value)]
        cells[f"qb_{row}_{column}"] = [(0.0, 1 - value)]
    return cells


def run_bench(folder, deck, outputs, cells, supply=VDD):
    text = committed(f"benches/{deck}.sp")
    title, rest = text.split("\n", 1)
    for include in (".include benches/bench_io.sp\n", ".include spice/botkeep_slice.sp\n"):
        assert include in rest
    rest = rest.replace(".include benches/bench_io.sp\n", IO)
    rest = rest.replace(".include spice/botkeep_slice.sp\n", synthetic_slice(outputs, cells, supply))
    rest = rest.replace(".include benches/slice_cells.sp\n", committed("benches/slice_cells.sp"))
    # signoff puts the project's folder in place of $ROOT
    rest = rest.replace("$ROOT", str(ROOT))
    path = folder / "bench.sp"
    path.write_text(f"{title}\n.param vdd={supply}\n{rest}")
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=120)


def failed(completed, figure):
    return completed.returncode != 0 or bool(trouble(completed)) or figure not in figures(completed)


# READ BENCH
def read_outputs(delays=(60.0, 120.0, 120.0), words=(0x0000, 0xFFFF, 0x0000), bit_delays=None):
    """q starts high and takes each read's word at its edge plus a delay; None never moves."""
    bit_delays = bit_delays or {}
    outputs = {}
    for bit in range(BITS):
        points = [(0.0, 1)]
        state = 1
        for k, (edge, word) in enumerate(zip(EDGES, words)):
            value = (word >> bit) & 1
            delay = bit_delays.get((k, bit), delays[k])
            if value != state and delay is not None:
                ramp(points, edge + delay, state, value)
                state = value
        outputs[f"q{bit}"] = points
    return outputs


@pytest.mark.parametrize("supply", [VDD, 0.75])
def test_read_access_of_a_known_delay(tmp_path, supply):
    completed = run_bench(tmp_path, "slice_read", read_outputs(), held_cells(), supply)
    values = clean_figures(completed)
    assert abs(values["t_access_ns"] - 120) < 1
    assert run_cost.parse_record(completed.stdout, "slice_read")[0] > 0
    assert values["bit_errors"] == 0
    assert abs(values["least_cell_split_v"] - supply) < 0.01


@pytest.mark.parametrize("rise, fall", [(90.0, 170.0), (170.0, 90.0)])
def test_read_access_is_the_slower_of_the_two_timed_reads(tmp_path, rise, fall):
    values = clean_figures(run_bench(tmp_path, "slice_read", read_outputs((60.0, rise, fall)), held_cells()))
    assert abs(values["t_access_ns"] - 170) < 1


def test_read_access_times_column_5_alone(tmp_path):
    # q4 is slow in both timed reads and the first read of q5 is slow; neither counts
    delays = {(1, 4): 190.0, (2, 4): 190.0, (0, 5): 300.0}
    outputs = read_outputs((60.0, 80.0, 110.0), bit_delays=delays)
    values = clean_figures(run_bench(tmp_path, "slice_read", outputs, held_cells()))
    assert abs(values["t_access_ns"] - 110) < 1


@pytest.mark.parametrize("read, bit, delay, errors", [
    (0, 15, None, 1),
    (0, 15, 470.0, 0),
    (0, 15, 490.0, 1),
    (1, 0, None, 1),
    (1, 0, 470.0, 0),
    (1, 0, 490.0, 1),
    (2, 9, 470.0, 0),
    (2, 9, 490.0, 1),
])
def test_read_bits_are_judged_after_the_access_time(tmp_path, read, bit, delay, errors):
    outputs = read_outputs(bit_delays={(read, bit): delay})
    values = clean_figures(run_bench(tmp_path, "slice_read", outputs, held_cells()))
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("cell", [(7, 12), (11, 5)])
def test_least_cell_split_finds_the_weakest_cell(tmp_path, cell):
    cells = held_cells()
    row, column = cell
    cells[f"q_{row}_{column}"] = [(0.0, 0.45)]
    cells[f"qb_{row}_{column}"] = [(0.0, 0.55)]
    values = clean_figures(run_bench(tmp_path, "slice_read", read_outputs(), cells))
    assert abs(values["least_cell_split_v"] - 0.1 * VDD) < 0.005


@pytest.mark.parametrize("fault", ["still", "absent_output", "absent_cell"])
def test_broken_read_gives_no_valid_figures(tmp_path, fault):
    outputs, cells = read_outputs(), held_cells()
    if fault == "still":
        outputs = read_outputs(bit_delays={(2, 5): None})
    elif fault == "absent_output":
        del outputs["q5"]
    else:
        cells = held_cells(skip={(3, 5)})
    completed = run_bench(tmp_path, "slice_read", outputs, cells)
    assert failed(completed, "t_access_ns") or failed(completed, "least_cell_split_v")
    assert trouble(completed)


# WRITE BENCH
def write_cells(flips=(100.0, 100.0), restores=(300.0, 300.0)):
    """Cell 7_5 written with 1 then 0: both nodes pass half the supply together at the flip."""
    cells = held_cells()
    q, qb = [(0.0, 0)], [(0.0, 1)]
    for k, (flip, restore) in enumerate(zip(flips, restores)):
        if flip is None:
            break
        rising, falling = (q, qb) if k == 0 else (qb, q)
        edge = EDGES[k]
        rising += [(edge + flip - 20, 0), (edge + flip, 0.5), (edge + restore, 0.9), (edge + restore + 20, 1)]
        falling += [(edge + flip - 20, 1), (edge + flip, 0.5), (edge + flip + 20, 0)]
    cells["q_7_5"], cells["qb_7_5"] = q, qb
    return cells


def write_outputs(delay=100.0, bit_delays=None):
    """q starts high and falls at the read of row 7."""
    bit_delays = bit_delays or {}
    outputs = {}
    for bit in range(BITS):
        points = [(0.0, 1)]
        delay_here = bit_delays.get(bit, delay)
        if delay_here is not None:
            ramp(points, EDGES[2] + delay_here, 1, 0)
        outputs[f"q{bit}"] = points
    return outputs


@pytest.mark.parametrize("supply", [VDD, 0.75])
def test_write_and_restore_of_known_delays(tmp_path, supply):
    completed = run_bench(tmp_path, "slice_write", write_outputs(), write_cells(), supply)
    values = clean_figures(completed)
    assert abs(values["t_write_ns"] - 100) < 1
    assert run_cost.parse_record(completed.stdout, "slice_write")[0] > 0
    assert abs(values["t_restore_ns"] - 300) < 1
    assert values["bit_errors"] == 0


@pytest.mark.parametrize("flips, restores", [
    ((150.0, 90.0), (280.0, 420.0)),
    ((90.0, 150.0), (420.0, 280.0)),
])
def test_write_and_restore_are_the_slower_writes(tmp_path, flips, restores):
    completed = run_bench(tmp_path, "slice_write", write_outputs(), write_cells(flips, restores))
    values = clean_figures(completed)
    assert abs(values["t_write_ns"] - 150) < 1
    assert abs(values["t_restore_ns"] - 420) < 1


@pytest.mark.parametrize("bit, delay, errors", [(5, 470.0, 0), (5, 490.0, 1), (0, None, 1)])
def test_read_back_is_judged_after_the_access_time(tmp_path, bit, delay, errors):
    outputs = write_outputs(bit_delays={bit: delay})
    values = clean_figures(run_bench(tmp_path, "slice_write", outputs, write_cells()))
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("fault", ["stuck", "absent"])
def test_broken_write_gives_no_valid_write_time(tmp_path, fault):
    cells = write_cells(flips=(100.0, None)) if fault == "stuck" else held_cells(skip={(7, 5)})
    completed = run_bench(tmp_path, "slice_write", write_outputs(), cells)
    assert failed(completed, "t_write_ns")
    assert trouble(completed)
