import re
import subprocess
from pathlib import Path

import pytest

from botkeep import model_bench as bench, wire_loads

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "botkeep.sv"
TESTBENCH = ROOT / "model" / "botkeep_tb.sv"
READ_TESTBENCH = ROOT / "model" / "botkeep_read_tb.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
CHECKS = ROOT / "tests" / "cases" / "model_params_checks.txt"


# HELPERS
def simulate(tmp_path, parameters, model=MODEL, testbench=TESTBENCH, extra=()):
    binary = tmp_path / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(testbench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    arguments = ["vvp", "-n", str(binary)]
    if parameters is not None:
        arguments.append(f"+botkeep_params={parameters}")
    return subprocess.run(arguments + list(extra), capture_output=True, text=True, cwd=tmp_path)


def edited(tmp_path, old, new, source=PARAMETERS):
    text = source.read_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def parameter(path, name):
    for line in Path(path).read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} is not in {path}")


def read_run(tmp_path, parameters):
    completed = simulate(tmp_path, parameters, testbench=READ_TESTBENCH,
                         extra=(f"+zero_word={bench.ZERO_WORD}", f"+one_word={bench.ONE_WORD}"))
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return completed.stdout


# TESTBENCH
def test_testbench_passes_on_committed_parameters(tmp_path):
    completed = simulate(tmp_path, PARAMETERS)
    assert completed.returncode == 0, completed.stdout
    assert "botkeep_tb: PASS" in completed.stdout
    assert "ERROR" not in completed.stdout


def test_missing_parameter_file_fails(tmp_path):
    completed = simulate(tmp_path, tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert "cannot open parameter file" in completed.stdout


def test_no_plusarg_fails(tmp_path):
    completed = simulate(tmp_path, None)
    assert completed.returncode != 0
    assert "no +botkeep_params" in completed.stdout


@pytest.mark.parametrize("old, new, message", [
    ("t_set_one_ns = ", "t_set_one_ns == ", "unparsed line"),
    ("t_set_one_ns = ", "t_set_one_ns = 12x ", "unparsed line"),
    ("t_set_one_ns = ", "t_set_one_ns 12 = ", "unparsed line"),
    ("t_set_one_ns = ", "# t_set_one_ns = ", "is missing"),
    ("t_set_one_ns = ", "t_set_one_ns = -", "is not positive"),
    ("t_set_one_ns = ", "t_set_one_ns = 0 # ", "unparsed line"),
    ("t_set_one_ns = ", "t_set_once_ns = ", "unknown parameter"),
    ("c_read_bitline_ff = ", "c_read_bitline_ff = 0*", "unparsed line"),
    ("read_current = 0.195 ", "read_current = 0.195 -", "is not positive"),
    ("read_current = 0.195 ", "read_current = 0.01 ", "points do not rise"),
    ("read_wordline = ", "read_wordline = x", "unparsed line"),
    ("read_gate = ", "read_gate = 0.1 0 # ", "unparsed line"),
    ("v_read_wordline_v = ", "v_read_wordline_v = -", "is not positive"),
    ("read_current = 0.195 ", "read_current = 0.195", "unparsed line"),
    ("t_wake_ns = ", "t_standby_entry_ns = 40000\nt_wake_ns = ", "unknown parameter t_standby_entry_ns"),
    ("t_wake_ns = ", "idle_limit_cycles = 2\nt_wake_ns = ", "unknown parameter idle_limit_cycles"),
    ("t_wake_ns = ", "# t_wake_ns = ", "t_wake_ns is missing"),
])
def test_garbled_parameter_file_fails(tmp_path, old, new, message):
    completed = simulate(tmp_path, edited(tmp_path, old, new))
    assert completed.returncode != 0
    assert message in completed.stdout


def test_repeated_parameter_fails(tmp_path):
    text = PARAMETERS.read_text() + "t_set_one_ns = 3\n"
    path = tmp_path / "params.txt"
    path.write_text(text)
    completed = simulate(tmp_path, path)
    assert completed.returncode != 0
    assert "given twice" in completed.stdout


# PLANTED BUGS
# Each is a patch applied to a copy of the model, whose first line says that it is a test bug.
def planted(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    copy = tmp_path / "botkeep.sv"
    copy.write_text("// Deliberate test bug: the testbench must fail on this copy.\n" + text.replace(old, new, 1))
    return copy


WINDOW = "if (q[bit_index] !== 1'b1) q[bit_index] <= #(value[CLOCK_TO_READ_CLOCK]) 1'bx;"
LATCH = "if (clk === 1'b0 && asleep !== sleep) begin"
ACCESS = "if (asleep !== 1'b1 && ce !== 1'b0) begin"


@pytest.mark.parametrize("old, new, caught", [
    ("1'b1:    q[bit_index] <= #(one_delay) 1'b1;",
     "1'b1:    q[bit_index] <= #(one_delay) (bit_index != 5);", "expected"),
    ("q[bit_index] <= #(zero_delay) 1'b0;",
     "q[bit_index] <= #(zero_delay) ((bit_index == 3) ? 1'bz : 1'b0);", "unknown or floating"),
    ("memory[a] <= #(write_time) d;", "memory[a] <= #(write_time) {d[15:1], 1'b1};", "expected"),
    # idle cycles write, or edges in sleep act
    (ACCESS, "if (asleep !== 1'b1) begin", "expected"),
    (ACCESS, "if (ce !== 1'b0) begin", "edge in sleep"),
    # sleep passes while clk is high, in both directions
    (LATCH, "if (asleep !== sleep) begin", "sleep rose with clk high: asleep = 1"),
    (LATCH, "if ((clk === 1'b0 || sleep === 1'b1) && asleep !== sleep) begin", "sleep rose with clk high"),
    (LATCH, "if ((clk === 1'b0 || sleep === 1'b0) && asleep !== sleep) begin", "sleep fell with clk high"),
    # the read window missing, on bits that show a one, or closing late
    (WINDOW, "", "inside the read window, not unknown"),
    (WINDOW, WINDOW.replace("if (q[bit_index] !== 1'b1) ", ""), "outside a read's window"),
    ("q[bit_index] <= #(zero_delay) 1'b0;", "q[bit_index] <= #(zero_delay + 1.0) 1'b0;", "at the access time"),
    # an idle rule: a read after more than two idle cycles is refused
    ("bit valid, early;", "bit valid, early;\n  int idle_count = 0;\n"
     "  always @(posedge clk) idle_count = (ce === 1'b0) ? idle_count + 1 : 0;", None),
])
def test_planted_bug_is_caught(tmp_path, old, new, caught):
    if caught is None:
        copy = planted(tmp_path, old, new)
        text = copy.read_text().replace("valid = (ce === 1'b1) &&", "valid = (ce === 1'b1) && idle_count <= 2 &&", 1)
        copy.write_text(text)
        caught = "expected"
    else:
        copy = planted(tmp_path, old, new)
    completed = simulate(tmp_path, PARAMETERS, model=copy)
    assert completed.returncode != 0
    assert caught in completed.stdout


# MODEL EQUATIONS
# model_params_checks.txt has round numbers: a constant 1000 nA against 30 fF gives
# 30 fF x 0.2 V / 1000 nA = 6 ns on rbl, so a zero takes 5 + 4 + 6 + 6 = 21 ns and a one 5 + 12 = 17 ns.
def test_bitline_and_access_equations(tmp_path):
    output = read_run(tmp_path, CHECKS)
    figures = bench.model_figures(output)
    assert figures["t_rbl_model_ns"] == pytest.approx(6.0, abs=1e-3)
    assert figures["t_write_model_ns"] == pytest.approx(5.0 + 5.0 + 20.0, abs=1e-3)
    assert figures["standby_current_a"] == pytest.approx(100e-12 * 256, rel=1e-4)
    assert bench.model_access(output) == pytest.approx(21.0, abs=1e-3)


def test_one_path_sets_access_when_slower(tmp_path):
    output = read_run(tmp_path, edited(tmp_path, "t_set_one_ns = 12", "t_set_one_ns = 22", CHECKS))
    assert bench.model_access(output) == pytest.approx(27.0, abs=1e-3)


def test_rising_wordline_delays_the_discharge(tmp_path):
    # rwl ramps from 0 to 0.65 V over 10 ns from its 50% point and the stack current follows rwl
    # linearly, so the ramp counts for 5 ns of full current and rbl trips at 10 + (6 - 5) = 11 ns.
    lines = [line for line in CHECKS.read_text().splitlines()
             if not line.startswith(("read_wordline", "read_gate"))]
    lines += ["read_gate = 0 0.001"] + [f"read_gate = {0.065 * k:.3f} {1000 * k / 10:.6g}" for k in range(1, 11)]
    lines += [f"read_wordline = {k} {0.065 * k:.3f}" for k in range(11)] + ["read_wordline = 1000 0.65"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    figures = bench.model_figures(read_run(tmp_path, path))
    assert figures["t_rbl_model_ns"] == pytest.approx(11.0, abs=0.02)


def test_bitline_integral_follows_current(tmp_path):
    # I = 5000 V nA from 0.45 to 0.65 V: t = C / k ln(0.65 / 0.45) = 30 / 5000 x 0.3677 us = 2.206 ns
    lines = [line for line in CHECKS.read_text().splitlines() if not line.startswith("read_current")]
    lines += [f"read_current = {0.45 + 0.005 * k:.3f} {5000 * (0.45 + 0.005 * k):.6g}" for k in range(41)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    figures = bench.model_figures(read_run(tmp_path, path))
    assert figures["t_rbl_model_ns"] == pytest.approx(30 / 5000 * 1e3 * 0.367725, rel=2e-3)


# ICARUS OUTPUT
def model_output(changes, edges=((1000, "write"), (2000, "read"), (3000, "read"), (4000, "read"))):
    lines = [f"edge {time:.3f} {kind} 3" for time, kind in edges]
    lines += [f"q {time:.3f} {bits}" for time, bits in changes]
    return "\n".join(sorted(lines, key=lambda line: float(line.split()[1]))) + "\n"


ONES, ZEROS = "1" * 16, "0" * 16


def test_model_access_takes_last_change_of_each_timed_read():
    output = model_output([(2010, ZEROS), (3020, "0" * 8 + "1" * 8), (3035, ONES), (4012, ZEROS)])
    assert bench.model_access(output) == pytest.approx(35.0)


def test_model_access_worst_in_either_order():
    output = model_output([(2010, ZEROS), (3012, ONES), (4020, "1" * 8 + "0" * 8), (4041, ZEROS)])
    assert bench.model_access(output) == pytest.approx(41.0)


def test_model_access_ignores_changes_before_the_edge():
    output = model_output([(2010, ZEROS), (2995, ONES), (3012, ZEROS), (4020, ONES)])
    assert bench.model_access(output) == pytest.approx(20.0)


@pytest.mark.parametrize("changes, message", [
    ([(2010, ZEROS), (3020, ONES)], "does not change"),
    ([(2010, ZEROS), (3020, "x" * 16), (4010, ZEROS)], "unknown"),
    ([(2010, ZEROS), (3020, ONES[:15]), (4010, ZEROS)], "garbled"),
])
def test_model_access_refuses_bad_runs(changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.model_access(model_output(changes))


def test_model_access_needs_every_read():
    output = model_output([(2010, ZEROS), (3020, ONES)], edges=((1000, "write"), (2000, "read"), (3000, "read")))
    with pytest.raises(bench.BenchError, match="reads"):
        bench.model_access(output)


def test_model_figures_refuse_missing_and_garbled():
    with pytest.raises(bench.BenchError, match="printed no"):
        bench.model_figures("figure t_rbl_model_ns 3\nfigure t_write_model_ns 4\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.model_figures("figure t_rbl_model_ns three\n")


# ERROR FIGURE
def test_error_is_absolute_percent_of_the_transistors():
    assert bench.error_percent(110.0, 100.0) == pytest.approx(10.0)
    assert bench.error_percent(90.0, 100.0) == pytest.approx(10.0)
    assert bench.error_percent(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    with pytest.raises(bench.BenchError):
        bench.error_percent(10.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.error_percent(-10.0, 20.0)


# NGSPICE OUTPUT
def test_ngspice_figures_known_answer():
    output = "Circuit: x\nt_set_one_ns = 13.179\nzero_trip = 2.0e-06\nc_read_bitline_ff = 3.3e+01\n"
    assert bench.ngspice_figures(output, ["t_set_one_ns", "c_read_bitline_ff"]) == {
        "t_set_one_ns": 13.179, "c_read_bitline_ff": 33.0}


@pytest.mark.parametrize("output, message", [
    ("t_set_one_ns = 13.1\n", "printed no"),
    ("t_set_one_ns = 13.1\nc_read_bitline_ff = nan\n", "printed no"),
    ("t_set_one_ns = 13.1\nc_read_bitline_ff = 3\nc_read_bitline_ff = 4\n", "twice"),
    ("meas tran zero_trip when v(rbl)=0.4 fall=1 failed!\nt_set_one_ns = 1\nc_read_bitline_ff = 3\n", "failed"),
    ("Error: no such vector rbl\nt_set_one_ns = 1\nc_read_bitline_ff = 3\n", "ngspice"),
])
def test_ngspice_figures_refuse_bad_output(output, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.ngspice_figures(output, ["t_set_one_ns", "c_read_bitline_ff"])


def test_read_current_table_known_answer():
    output = "read_current 0 -1.2\nread_current 0.3 1500\nread_current 0.6 2000\n"
    assert bench.read_current_table(output, 0.6) == [(0.0, -1.2), (0.3, 1500.0), (0.6, 2000.0)]


@pytest.mark.parametrize("output, message", [
    ("read_current 0 0\nread_current 0.3 -1500\nread_current 0.6 -2000\n", "wrong way"),
    ("read_current 0 0\nread_current 0.6 1500\nread_current 0.3 2000\n", "do not rise"),
    ("read_current 0 0\nread_current 0.3 1500\n", "not 0 to"),
    ("read_current 0 0\nread_current 0.3 15OO\nread_current 0.6 2000\n", "garbled"),
    ("read_current 0.6 2000\n", "fewer than two"),
])
def test_read_current_table_refuses_bad_output(output, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_current_table(output, 0.6)


def test_edge_samples_known_answer_and_count():
    lines = [f"edge_sample {offset} {0.01 * offset:g} {0.02 * offset:g} {0.03 * offset:g}" for offset in bench.SAMPLE_OFFSETS]
    samples = bench.edge_samples("\n".join(lines))
    assert samples[bench.SAMPLE_OFFSETS.index(5)] == (5, pytest.approx(0.05), pytest.approx(0.10),
                                                      pytest.approx(0.15))
    with pytest.raises(bench.BenchError, match="edge samples"):
        bench.edge_samples("\n".join(lines[:-1]))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.edge_samples("\n".join(lines + ["edge_sample 3n high 0.1"]))


# WAKE-UP
WAKE_TESTBENCH = ROOT / "tests" / "cases" / "model_wake_tb.sv"
VIOLATION = re.compile(r"ERROR: .*access at \S+ ns, \S+ ns after sleep fell, within the (\d+) ns wake-up")


def test_wake_violations_are_reported_and_give_unknown_q(tmp_path):
    completed = simulate(tmp_path, PARAMETERS, testbench=WAKE_TESTBENCH)
    assert completed.returncode == 0, completed.stdout
    violations = VIOLATION.findall(completed.stdout)
    assert violations == [str(int(parameter(PARAMETERS, "t_wake_ns")))] * 3
    assert completed.stdout.count("caught:") == 5
    assert completed.stdout.count("correct:") == 3
    assert "model_wake_tb: 0 misses" in completed.stdout


def test_wake_time_comes_from_the_file(tmp_path):
    text = re.sub(r"(?m)^t_wake_ns = .*$", "t_wake_ns = 4500", PARAMETERS.read_text())
    path = tmp_path / "params.txt"
    path.write_text(text)
    completed = simulate(tmp_path, path, testbench=WAKE_TESTBENCH)
    assert VIOLATION.findall(completed.stdout) == ["4500"] * 3
    assert "model_wake_tb: 0 misses" in completed.stdout


@pytest.mark.parametrize("old, new, misses", [
    ("end else if ($realtime - wake_start < value[WAKE] - 1.0e-3) begin",
     "end else if (0) begin", 4),
    # the wake-up counted from the pin rather than from the latched sleep
    ("if (sleep === 1'b0) wake_start = $realtime;", "", 2),
])
def test_wake_testbench_sees_a_model_without_the_rule(tmp_path, old, new, misses):
    copy = planted(tmp_path, old, new)
    if not new:
        copy.write_text(copy.read_text().replace("  // ARRAY\n", "  always @(negedge sleep) wake_start = $realtime;\n\n  // ARRAY\n", 1))
    completed = simulate(tmp_path, PARAMETERS, model=copy, testbench=WAKE_TESTBENCH)
    assert f"model_wake_tb: {misses} misses" in completed.stdout


def test_parameter_file_takes_the_wake_bench_figure():
    front = {name: 1.0 + k for k, name in enumerate(bench.FRONT_FIGURES)}
    column = {name: 2.0 + k for k, name in enumerate(bench.COLUMN_FIGURES)}
    stack = [(0.0, 1.0), (0.65, 1000.0)]
    samples = [(0.0, 0.1, 0.2, 0.3), (10.0, 0.6, 0.6, 0.6)]
    text = bench.parameter_text(0.65, "tt", front, samples, column, stack, stack, 0.45, 36.0)
    wakes = [line for line in text.splitlines() if line.startswith("t_wake_ns")]
    assert wakes == [f"t_wake_ns = {bench.benches.WAKE:g}"]
    assert "standby_entry" not in text and "idle_limit" not in text


# DECKS
def every_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    front = {name: 1.0 + k for k, name in enumerate(bench.FRONT_FIGURES)}
    samples = [(offset, 0.3, 0.3, 0.3) for offset in bench.SAMPLE_OFFSETS]
    return {"front": bench.front_deck(header, netlist, 1.0),
            "stack": bench.stack_deck(header, netlist, 0.65, 0.64),
            "column": bench.column_deck(header, netlist, front, samples, 0.45, 1000.0, 1.0,
                                        {"bl": 22e-15, "blb": 21e-15, "rbl": 18e-15}),
            "standby": bench.standby_deck(header, netlist),
            "rail": bench.rail_deck(header, netlist),
            "macro": bench.macro_deck(header, netlist, 1.0)}


VECTOR = re.compile(r"\b[vi]\([\w.$]+\)")


def save_mismatch(deck):
    """Vectors that the control block reads without a save, and saved vectors that it never reads."""
    save_lines = [line for line in deck.splitlines() if line.startswith(".save ")]
    assert len(save_lines) == 1
    saved = set(save_lines[0].split()[1:])
    read = set()
    for vector in VECTOR.findall(deck[deck.index(".control"):]):
        read |= {vector.replace("$bit", str(bit)) for bit in range(bench.BITS)} if "$bit" in vector else {vector}
    assert read
    return read - saved, saved - read


@pytest.mark.parametrize("name", ["front", "stack", "column", "standby", "rail", "macro"])
def test_each_deck_saves_what_its_measures_read(tmp_path, name):
    # An avg of a vector that was not saved reads 0 in ngspice without an error.
    assert save_mismatch(every_deck(tmp_path)[name]) == (set(), set())


def test_save_check_sees_a_missing_and_an_unread_vector(tmp_path):
    deck = every_deck(tmp_path)["macro"]
    assert save_mismatch(deck.replace(" v(q7) ", " ", 1)) == ({"v(q7)"}, set())
    assert save_mismatch(deck.replace(".save ", ".save v(a0) ", 1)) == (set(), {"v(a0)"})


def test_decks_use_the_port_orders(tmp_path):
    decks = every_deck(tmp_path)
    control = [line.split() for deck in decks.values() for line in deck.splitlines() if line.endswith(" botkeep_ctrl")]
    assert control and all(len(line) == 16 and line[4] in ("sleep", "low") for line in control)
    assert all(line[11] == "asleep" for line in control)
    sense = [line.split() for deck in decks.values() for line in deck.splitlines() if line.endswith(" botkeep_sense")]
    assert sense and all(len(line) == 10 and line[4] in ("asleep", "0") for line in sense)
    macro = [line.split() for line in decks["macro"].splitlines() if line.endswith(" botkeep")]
    assert len(macro) == 1 and len(macro[0]) == 1 + 4 + 4 + 2 * bench.BITS + 2 + 1
    assert macro[0][1:5] == ["clk", "ce", "low", "low"] and macro[0][5:9] == [f"a{bit}" for bit in range(4)]


def test_standby_deck_sleeps_by_its_pin(tmp_path):
    deck = every_deck(tmp_path)["standby"]
    control = next(line.split() for line in deck.splitlines() if line.endswith(" botkeep_ctrl"))
    assert control[1:5] == ["clk", "low", "low", "sleep"]
    assert "vsource_sleep source_sleep 0 pwl(0.0n {vdd})" in deck
    assert "v(asleep)={vdd}" in deck and "v(vact)=0" in deck


def test_rail_deck_starts_from_the_settled_sleep(tmp_path):
    deck = every_deck(tmp_path)["rail"]
    tran = next(line for line in deck.splitlines() if line.startswith(".tran "))
    assert not tran.endswith(" uic")
    assert ".option gmin=1e-15" in deck
    # the header is off, and each cell's low node is held for the operating point alone
    header = next(line.split() for line in deck.splitlines() if line.startswith("xgroup_header "))
    assert header[1:5] == ["group_vcell", "vdd_cells", "vdd_cells", "vdd_cells"]
    pinned = re.findall(r"v\((group_q\w*)_(\d+)\)=0", deck)
    assert sorted(int(cell) for _, cell in pinned) == list(range(32))
    assert {side for side, cell in pinned if int(cell) % 2} == {"group_qb"}
    assert {side for side, cell in pinned if int(cell) % 2 == 0} == {"group_q"}


# 100 pA a bit of periphery and 3200 pA for each group of 32 cells: eight groups add 100 pA a bit.
@pytest.mark.parametrize("periphery, group, expected", [(100.0, 3200.0, 200.0), (3200.0, 100.0, 3203.125)])
def test_standby_adds_eight_groups_to_the_periphery(periphery, group, expected):
    assert bench.standby_per_bit(periphery, group) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("periphery, group", [(0.0, 3200.0), (100.0, -5.0)])
def test_standby_without_a_current_fails(periphery, group):
    with pytest.raises(bench.BenchError):
        bench.standby_per_bit(periphery, group)


# COLUMN LOADS
ARRAY_LOADS = ROOT / "tests" / "cases" / "model_array_loads.spice"


def test_column_loads_of_a_known_array():
    loads = bench.column_loads(ARRAY_LOADS)
    assert loads == pytest.approx({"bl": 5e-15, "blb": 4e-15, "rbl": 3e-15}, rel=1e-9)


@pytest.mark.parametrize("first, last, largest", [("9e-15", "1e-15", 11e-15), ("1e-15", "9e-15", 11e-15)])
def test_column_loads_take_the_largest_line_in_either_order(tmp_path, first, last, largest):
    text = ARRAY_LOADS.read_text().replace(".ends botkeep_array",
                                           f"Cfirst rbl0 vss {first}\nClast rbl15 vss {last}\n.ends botkeep_array")
    (tmp_path / "array.spice").write_text(text)
    assert bench.column_loads(tmp_path / "array.spice")["rbl"] == pytest.approx(largest, rel=1e-9)


def test_column_loads_of_a_schematic_array_are_none(tmp_path):
    text = re.sub(r"^C\d+ .*\n", "", ARRAY_LOADS.read_text(), flags=re.MULTILINE)
    (tmp_path / "array.spice").write_text(text)
    assert bench.column_loads(tmp_path / "array.spice") == {"bl": 0.0, "blb": 0.0, "rbl": 0.0}


@pytest.mark.parametrize("old, new, message", [
    ("C61 rbl9 vss 2e-15\n", "", "no capacitance on rbl9"),
    ("C61 rbl9 vss 2e-15", "C61 rbl9 vss 2f-15", "is not a number"),
    (".ends botkeep_array", "", "has no .ends"),
    (".subckt botkeep_array", ".subckt botkeep_other", "no subcircuit botkeep_array"),
])
def test_column_loads_refuse_a_broken_array(tmp_path, old, new, message):
    text = ARRAY_LOADS.read_text()
    assert old in text
    (tmp_path / "array.spice").write_text(text.replace(old, new))
    with pytest.raises(wire_loads.LoadError, match=message):
        bench.column_loads(tmp_path / "array.spice")


def test_column_deck_carries_its_loads(tmp_path):
    deck = every_deck(tmp_path)["column"]
    assert re.findall(r"^cwire_(\w+) (\w+) 0 (\S+)$", deck, re.MULTILINE) == [
        ("bl", "bl", "2.2e-14"), ("blb", "blb", "2.1e-14"), ("rbl", "rbl", "1.8e-14")]


# COMMAND
def test_command_fails_without_its_header(tmp_path):
    assert bench.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "absent.spice"),
                       "--dir", str(tmp_path)]) == 1


def test_failed_ngspice_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        output = bench.run_ngspice("broken deck\nx1 a 0 no_such_cell\n.control\nrun\n.endc\n.end\n", "broken",
                                   tmp_path)
        bench.ngspice_figures(output, ["t_access_ns"])
