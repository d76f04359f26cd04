import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from botkeep import run_cost

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_cost"
TOOL = ROOT / "botkeep" / "run_cost.py"


def table_command(*configurations, aim=None, steps=(), extra=()):
    arguments = [sys.executable, "-m", "botkeep.run_cost", "table", *extra]
    for folder, time_report in configurations:
        arguments += ["--config", str(CASES / folder), str(CASES / time_report)]
    for name, time_report in steps:
        arguments += ["--step", name, str(CASES / time_report)]
    if aim is not None:
        arguments += ["--aim-minutes", str(aim)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def rows(output):
    """{(configuration, bench): [runs, CPU minutes, peak MB]} of the printed table."""
    found = {}
    for line in output.splitlines()[1:]:
        match = re.fullmatch(r"(\S+)  +(\S.*?)  +(\d*) *  +(-?[\d.]+)(?:  +(\d+))?", line)
        if match:
            found[match[1], match[2]] = [match[3], float(match[4]), match[5]]
    return found


# KNOWN ANSWER
def test_known_runs_and_configuration():
    completed = table_command(("known", "known.time"))
    assert completed.returncode == 0, completed.stderr
    table = rows(completed.stdout)
    assert table["known", "read"] == ["2", 4.0, "488"]
    assert table["known", "qcrit"] == ["1", 4.0, "195"]
    assert table["known", "read (fault read_stack)"] == ["1", 1.0, "391"]
    assert table["known", "all runs"] == ["4", 9.0, "488"]
    assert table["known", "beside the runs"][1] == 3.0
    assert table["known", "whole configuration"] == ["", 12.0, "625"]
    assert "12.0 core-minutes" in completed.stdout
    assert "known/spec/read/fs" in completed.stdout


def test_configurations_and_steps_add_up():
    completed = table_command(("known", "known.time"), ("known", "known.time"), steps=[("test", "known.time")],
                              aim=36.5)
    assert completed.returncode == 0, completed.stderr
    assert rows(completed.stdout)["test", "step outside signoff"] == ["", 12.0, "625"]
    assert "36.0 core-minutes on this machine, against an aim of 36.5" in completed.stdout


def test_garbled_step_fails():
    completed = table_command(("known", "known.time"), steps=[("test", "garbled.time")])
    assert completed.returncode == 1
    assert "no single number" in completed.stderr


def test_time_report_figures():
    assert run_cost.read_time(CASES / "known.time") == (720.0, 640000.0)


# FAILURES
@pytest.mark.parametrize("folder, time_report, message", [
    ("missing", "known.time", "holds 0 lines 'run_cost:'"),
    ("garbled", "known.time", "garbled number '9O.000'"),
    ("known", "garbled.time", "no single number for 'Maximum resident set size (kbytes)'"),
    ("known", "absent.time", "no time report"),
    ("absent", "known.time", "no run folder"),
])
def test_missing_or_garbled_figure_fails(folder, time_report, message):
    completed = table_command((folder, time_report))
    assert completed.returncode == 1
    assert message in completed.stderr
    assert completed.stdout == ""


# CPU TIME IS PRINTED, NEVER JUDGED
@pytest.mark.parametrize("configurations, aim, total", [
    ([("known", "over.time")], None, "150.0 core-minutes on this machine, against an aim of 150 "),
    ([("known", "known.time"), ("known", "known.time")], 23.5, "24.0 core-minutes on this machine, against an aim of 23.5"),
    ([("known", "known.time")], 12.5, "12.0 core-minutes on this machine, against an aim of 12.5"),
])
def test_total_against_the_aim_is_printed_and_passes(configurations, aim, total):
    completed = table_command(*configurations, aim=aim)
    assert completed.returncode == 0, completed.stderr
    assert total in completed.stdout
    assert "(printed, not judged)" in completed.stdout


def test_two_records_in_one_log_fail(tmp_path):
    log = tmp_path / "spec" / "read" / "ss" / "run.log"
    log.parent.mkdir(parents=True)
    log.with_name("run.log.cmd").write_text("ngspice -b run.sp\n")
    log.write_text(run_cost.record(1, 2) + "\n" + run_cost.record(3, 4) + "\n")
    with pytest.raises(run_cost.CostError, match="holds 2 lines"):
        run_cost.read_runs(tmp_path)


@pytest.mark.parametrize("line", [
    "run_cost: cpu_s 12.5",
    "run_cost: peak_kb 100 cpu_s 12.5",
    "run_cost: cpu_s -12.5 peak_kb 100",
    "run_cost: cpu_s 12.5 peak_kb 1e5 extra 1",
    "run_cost: cpu_s nan peak_kb 100",
])
def test_garbled_records_fail(line):
    with pytest.raises(run_cost.CostError, match="garbled"):
        run_cost.parse_record(f"bit_errors = 0\n{line}\n", "run.log")


def test_runs_beyond_their_configuration_fail():
    runs = [run_cost.Run("read", Path("a"), 100.0, 1000.0), run_cost.Run("read", Path("b"), 100.0, 1000.0)]
    assert run_cost.judge([run_cost.Configuration("macro", runs, 202.0, 1000.0)]) == []
    failures = run_cost.judge([run_cost.Configuration("macro", runs, 190.0, 1000.0)])
    assert len(failures) == 1 and "more than the 190 s" in failures[0]


# PENDING MEMORY ROW
# 4.5e8 bytes puts the read at fs (500000 kB) over the limit and the others under it
@pytest.mark.parametrize("limit, pending, code, message", [
    ("4.5e8", None, 1, "known/spec/read/fs peaked at 488 MB, over 0.45 GB"),
    ("4.5e8", "pending_other", 1, "known/spec/read/fs peaked at 488 MB, over 0.45 GB"),
    ("4.5e8", "pending_memory", 0, "Open under the pending row run_memory: "),
    ("1e9", "pending_memory", 1, "no run passes 1 GB, so the pending row run_memory must go"),
    ("1e9", "absent_pending", 1, "no pending list"),
])
def test_memory_over_the_limit_is_open_only_under_its_row(limit, pending, code, message):
    extra = ["--limit-bytes", limit] + (["--pending", str(CASES / pending)] if pending else [])
    completed = table_command(("known", "known.time"), extra=extra)
    assert completed.returncode == code
    assert message in completed.stdout + completed.stderr
    assert completed.stdout.count("Open under") == (1 if code == 0 else 0)


# LARGEST RUN
PEAKS = [("slice_read", 300000.0), ("pattern", 950000.0), ("qcrit", 500000.0)]


@pytest.mark.parametrize("order", [PEAKS, PEAKS[::-1], PEAKS[1:] + PEAKS[:1]])
def test_largest_run_in_any_order(order):
    runs = [run_cost.Run(bench, Path(bench), 60.0, peak) for bench, peak in order]
    assert run_cost.largest(runs).bench == "pattern"
    assert run_cost.judge([run_cost.Configuration("macro", runs, 200.0, 0.0)]) == []
    heavy = [run_cost.Run(run.bench, run.folder, run.cpu_s, run.peak_kb * (1.0 if run.bench != "qcrit" else 2.0))
             for run in runs]
    failures = run_cost.judge([run_cost.Configuration("macro", heavy, 200.0, 0.0)])
    assert len(failures) == 1 and failures[0].startswith("qcrit peaked at 977 MB")


def test_largest_run_from_the_folders(tmp_path):
    for point, peak in (("fs", 200000), ("ss", 700000), ("tt", 100000)):
        log = tmp_path / "spec" / "read" / point / "run.log"
        log.parent.mkdir(parents=True)
        log.with_name("run.log.cmd").write_text("ngspice -b run.sp\n")
        log.write_text(run_cost.record(10, peak) + "\n")
    assert run_cost.largest(run_cost.read_runs(tmp_path)).folder.name == "ss"


# PROBE
def test_process_figures_from_proc():
    proc = CASES / "proc"
    assert run_cost.simulator_process(4244, proc=proc) == 4242
    cpu, peak = run_cost.process_cost(4242, proc=proc)
    assert cpu == pytest.approx(310 / os.sysconf("SC_CLK_TCK"))
    assert peak == 612345
    with pytest.raises(run_cost.CostError, match="no magic"):
        run_cost.simulator_process(4244, name="magic", proc=proc)


def wait_for(arguments, folder):
    process = subprocess.Popen(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    assert os.waitstatus_to_exitcode(status) == 0, output
    return output, usage.ru_utime + usage.ru_stime, usage.ru_maxrss


def test_probe_in_ngspice_gives_its_cpu_and_peak(tmp_path):
    # A transient of about two seconds, so that clock ticks do not matter, and a vector of 160 MB,
    # far above the probe's own Python. wait4 counts the probe too, which ends after its reading.
    deck = tmp_path / "busy.sp"
    deck.write_text(f"""probe
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 1n 200u
.control
set num_threads=1
run
let big = vector(20000000)
shell {sys.executable} {TOOL} probe
.endc
.end
""")
    output, cpu, peak = wait_for(["stdbuf", "-oL", "ngspice", "-b", deck.name], tmp_path)
    recorded_cpu, recorded_peak = run_cost.parse_record(output, deck)
    assert cpu > 1.0
    assert cpu - 0.5 < recorded_cpu <= cpu
    assert peak > 160000
    assert recorded_peak == pytest.approx(peak, rel=0.03)


def test_command_record_counts_its_children(tmp_path):
    script = ("import subprocess, sys\nfrom botkeep import run_cost\n"
              "subprocess.run([sys.executable, '-c', 'sum(range(30000000)); bytearray(200000000)'], check=True)\n"
              "run_cost.print_children_cost()\n")
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    process = subprocess.Popen([sys.executable, "-c", script], cwd=tmp_path, env=environment,
                               stdout=subprocess.PIPE, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    assert status == 0
    recorded_cpu, recorded_peak = run_cost.parse_record(output, "command")
    assert usage.ru_utime + usage.ru_stime > 0.3
    assert recorded_cpu == pytest.approx(usage.ru_utime + usage.ru_stime, rel=0.05, abs=0.05)
    assert recorded_peak == usage.ru_maxrss
    assert recorded_peak > 200000


# STALE CPU ROW
# known.time gives 12.0 core-minutes; a row run_cpu in the pending list neither opens nor fails anything,
# on either side of the aim
@pytest.mark.parametrize("aim", [11.5, 12.5])
def test_a_cpu_row_in_the_pending_list_changes_nothing(aim):
    completed = table_command(("known", "known.time"), aim=aim,
                              extra=["--limit-bytes", "4.5e8", "--pending", str(CASES / "pending_cpu")])
    assert completed.returncode == 0, completed.stderr
    assert "run_cpu" not in completed.stdout + completed.stderr
    assert completed.stdout.count("Open under the pending row run_memory") == 1


# DECKS
def test_every_signoff_deck_prints_its_record():
    import tomllib
    decks = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        decks += [bench["deck"] for bench in tomllib.loads(config.read_text()).get("bench", []) if "deck" in bench]
    assert decks
    for deck in decks:
        control = (ROOT / deck).read_text().split(".control", 1)[1]
        assert "shell python3 $ROOT/botkeep/run_cost.py probe\n.endc" in control, deck


# COMPARISON
def runs_folder(top, records):
    for point, (cpu, peak) in records.items():
        log = top / "spec" / "read" / point / "run.log"
        log.parent.mkdir(parents=True)
        log.with_name("run.log.cmd").write_text("ngspice -b run.sp\n")
        log.write_text(run_cost.record(cpu, peak) + "\n")
    return top


def compare_command(before, after):
    return subprocess.run([sys.executable, "-m", "botkeep.run_cost", "compare", str(before), str(after)],
                          cwd=ROOT, capture_output=True, text=True)


def test_compare_known_folders(tmp_path):
    before = runs_folder(tmp_path / "schematic", {"ss": (100, 1024000)})
    after = runs_folder(tmp_path / "extracted", {"ss": (150, 1536000)})
    completed = compare_command(before, after)
    assert completed.returncode == 0, completed.stderr
    assert "CPU: 100.0 s against 150.0 s, +50.0 s (+50.0%)" in completed.stdout
    assert "1000 MB against 1500 MB, +500 MB (+50.0%)" in completed.stdout
    reverse = compare_command(after, before)
    assert "CPU: 150.0 s against 100.0 s, -50.0 s (-33.3%)" in reverse.stdout


def test_compare_takes_the_largest_run_and_sums_cpu(tmp_path):
    before = runs_folder(tmp_path / "before", {"ss": (10, 200000), "fs": (30, 100000)})
    after = runs_folder(tmp_path / "after", {"ss": (20, 100000), "fs": (20, 400000)})
    lines = run_cost.compare(run_cost.read_runs(before), run_cost.read_runs(after))
    assert lines[0].startswith("CPU: 40.0 s against 40.0 s, +0.0 s")
    assert "195 MB against 391 MB" in lines[1]


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_compare_fails_on_a_missing_or_garbled_folder(tmp_path, broken):
    good = runs_folder(tmp_path / "good", {"ss": (10, 1000)})
    bad = tmp_path / "bad"
    if broken == "garbled":
        log = bad / "spec" / "read" / "ss" / "run.log"
        log.parent.mkdir(parents=True)
        log.with_name("run.log.cmd").write_text("ngspice -b run.sp\n")
        log.write_text("run_cost: cpu_s ten peak_kb 1000\n")
    for pair in ((good, bad), (bad, good)):
        completed = compare_command(*pair)
        assert completed.returncode == 1 and "run_cost:" in completed.stderr
