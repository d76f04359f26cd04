import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

# LIMITS
# CPU time depends on the machine and its load, so the total is printed beside the aim for a
# 2-core machine and gates nothing. Memory per run hardly moves between machines.
AIM_CORE_MINUTES = 150.0
LIMIT_PEAK_BYTES = 1e9
# Clock ticks and rounding let the runs' sum pass the configuration's own figure by a little.
SUM_TOLERANCE_S = 1.0
SUM_TOLERANCE_SHARE = 0.01

RECORD_PREFIX = "run_cost:"
RECORD_NAMES = ("cpu_s", "peak_kb")
NUMBER_PATTERN = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANCESTORS = 4
# A row of signoff/pending under this key leaves runs over the memory limit open rather than failed.
MEMORY_ROW = "run_memory"

TIME_FIELDS = {
    "user_s": "User time (seconds)",
    "system_s": "System time (seconds)",
    "peak_kb": "Maximum resident set size (kbytes)",
}


class CostError(Exception):
    pass


@dataclass
class Run:
    bench: str
    folder: Path
    cpu_s: float
    peak_kb: float


@dataclass
class Configuration:
    name: str
    runs: list
    cpu_s: float
    peak_kb: float


# PROBE
def process_cost(pid, proc=Path("/proc")):
    """CPU seconds (own and reaped children) and peak resident kB of a process, from /proc."""
    stat = (proc / str(pid) / "stat").read_text()
    # The command name sits in parentheses and may hold spaces.
    fields = stat[stat.rindex(")") + 2:].split()
    ticks = sum(int(fields[index]) for index in (11, 12, 13, 14))
    status = (proc / str(pid) / "status").read_text()
    peak = re.search(r"^VmHWM:\s+(\d+) kB$", status, re.MULTILINE)
    if not peak:
        raise CostError(f"process {pid} has no VmHWM line")
    return ticks / os.sysconf("SC_CLK_TCK"), float(peak.group(1))


def simulator_process(start, name="ngspice", proc=Path("/proc")):
    """The nearest ancestor named name: ngspice's shell command may run through sh."""
    pid = start
    for _ in range(ANCESTORS):
        if not (proc / str(pid)).is_dir():
            break
        if (proc / str(pid) / "comm").read_text().strip() == name:
            return pid
        stat = (proc / str(pid) / "stat").read_text()
        pid = int(stat[stat.rindex(")") + 2:].split()[1])
    raise CostError(f"no {name} among the {ANCESTORS} nearest ancestors of process {start}")


def record(cpu_s, peak_kb):
    return f"{RECORD_PREFIX} cpu_s {cpu_s:.3f} peak_kb {peak_kb:.0f}"


def print_children_cost(stream=sys.stdout):
    """The record of a command bench: its own time with that of every simulator it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(record(cpu, max(own.ru_maxrss, children.ru_maxrss)), file=stream, flush=True)


# READING
def parse_record(text, where):
    lines = [line for line in text.splitlines() if line.startswith(RECORD_PREFIX)]
    if len(lines) != 1:
        raise CostError(f"{where} holds {len(lines)} lines '{RECORD_PREFIX}', not one")
    words = lines[0][len(RECORD_PREFIX):].split()
    if words[0::2] != list(RECORD_NAMES) or len(words) != 2 * len(RECORD_NAMES):
        raise CostError(f"{where}: garbled record '{lines[0]}'")
    values = []
    for text in words[1::2]:
        if not re.fullmatch(NUMBER_PATTERN, text):
            raise CostError(f"{where}: garbled number '{text}' in '{lines[0]}'")
        values.append(float(text))
    return values


def bench_of(folder, top):
    """Bench name of a run folder .../spec/BENCH/POINT, with its fault where a fault's copy ran it."""
    parts = folder.relative_to(top).parts
    if len(parts) < 3 or parts[-3] != "spec":
        raise CostError(f"run folder {folder} is not spec/BENCH/POINT")
    bench = parts[-2]
    if "faults" in parts[:-3]:
        fault = parts[parts.index("faults") + 1]
        bench = f"{bench} (fault {fault})"
    return bench


def read_runs(top):
    """Every process that signoff started in a run folder, with its record."""
    top = Path(top)
    if not top.is_dir():
        raise CostError(f"no run folder {top}")
    runs = []
    problems = []
    for command in sorted(top.rglob("*.log.cmd")):
        if "spec" not in command.relative_to(top).parts:
            continue
        log = command.with_name(command.name[:-len(".cmd")])
        try:
            bench = bench_of(command.parent, top)
            if not log.is_file():
                raise CostError(f"{log} is missing")
            cpu, peak = parse_record(log.read_text(errors="replace"), log)
            runs.append(Run(bench, command.parent, cpu, peak))
        except CostError as error:
            problems.append(str(error))
    if problems:
        raise CostError("\n".join(problems))
    if not runs:
        raise CostError(f"{top} holds no run")
    return runs


def read_time(path):
    """CPU seconds and largest peak kB of a command and every descendant, from /usr/bin/time -v."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no time report {path}")
    text = path.read_text(errors="replace")
    values = {}
    for key, label in TIME_FIELDS.items():
        found = re.findall(rf"^\s*{re.escape(label)}: (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER_PATTERN, found[0]):
            raise CostError(f"{path}: no single number for '{label}'")
        values[key] = float(found[0])
    return values["user_s"] + values["system_s"], values["peak_kb"]


# TABLE
def by_bench(runs):
    benches = {}
    for run in runs:
        benches.setdefault(run.bench, []).append(run)
    return benches


def largest(runs):
    return max(runs, key=lambda run: run.peak_kb)


def table(configurations):
    rows = [("Configuration", "Bench", "Runs", "CPU minutes", "Largest peak (MB)")]
    for configuration in configurations:
        if not configuration.runs:
            rows.append((configuration.name, "step outside signoff", "", f"{configuration.cpu_s / 60:.2f}",
                         f"{configuration.peak_kb / 1024:.0f}"))
            continue
        for bench, runs in sorted(by_bench(configuration.runs).items()):
            rows.append((configuration.name, bench, str(len(runs)),
                         f"{sum(run.cpu_s for run in runs) / 60:.2f}",
                         f"{largest(runs).peak_kb / 1024:.0f}"))
        in_runs = sum(run.cpu_s for run in configuration.runs)
        rows.append((configuration.name, "all runs", str(len(configuration.runs)), f"{in_runs / 60:.2f}",
                     f"{largest(configuration.runs).peak_kb / 1024:.0f}"))
        rows.append((configuration.name, "beside the runs", "", f"{(configuration.cpu_s - in_runs) / 60:.2f}", ""))
        rows.append((configuration.name, "whole configuration", "", f"{configuration.cpu_s / 60:.2f}",
                     f"{configuration.peak_kb / 1024:.0f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [text.ljust(width) if column < 2 else text.rjust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def heavy_runs(configurations, limit_bytes=LIMIT_PEAK_BYTES):
    return [run for configuration in configurations for run in configuration.runs
            if run.peak_kb * 1024 > limit_bytes]


def judge(configurations, limit_bytes=LIMIT_PEAK_BYTES, memory_open=False):
    """The failures: a run over the memory limit, runs that outgrow their configuration.

    memory_open stands for a pending row MEMORY_ROW: runs over the limit are then open, and the row must
    stand over at least one. No figure in seconds is judged.
    """
    failures = []
    heavy = heavy_runs(configurations, limit_bytes)
    if not memory_open:
        failures += [f"{run.folder} peaked at {run.peak_kb / 1024:.0f} MB, over {limit_bytes / 1e9:g} GB"
                     for run in heavy]
    elif not heavy:
        failures.append(f"no run passes {limit_bytes / 1e9:g} GB, so the pending row {MEMORY_ROW} must go")
    for configuration in configurations:
        in_runs = sum(run.cpu_s for run in configuration.runs)
        if in_runs > configuration.cpu_s * (1 + SUM_TOLERANCE_SHARE) + SUM_TOLERANCE_S:
            failures.append(f"the runs of {configuration.name} add up to {in_runs:.0f} s of CPU, more than "
                            f"the {configuration.cpu_s:.0f} s of the whole configuration")
    return failures


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no pending list {path}")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


# COMPARISON
def compare(before, after):
    """Lines giving the CPU seconds and largest run of two run folders, and what the second adds."""
    cpu = [sum(run.cpu_s for run in runs) for runs in (before, after)]
    peak = [largest(runs).peak_kb for runs in (before, after)]
    if cpu[0] <= 0 or peak[0] <= 0:
        raise CostError("the first folder's runs hold no CPU time or memory")
    return [f"CPU: {cpu[0]:.1f} s against {cpu[1]:.1f} s, {cpu[1] - cpu[0]:+.1f} s "
            f"({100 * (cpu[1] / cpu[0] - 1):+.1f}%)",
            f"Largest run: {peak[0] / 1024:.0f} MB against {peak[1] / 1024:.0f} MB, "
            f"{(peak[1] - peak[0]) / 1024:+.0f} MB ({100 * (peak[1] / peak[0] - 1):+.1f}%)"]


# COMMAND
def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m botkeep.run_cost",
                                     description="CPU time and peak memory of the sign-off runs")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("probe", help="print the record of the ngspice that runs this as a shell command")
    report = actions.add_parser("table", help="read the runs, print their cost and judge their memory")
    report.add_argument("--config", nargs=2, action="append", required=True, metavar=("RUNS", "TIME"),
                        help="a configuration's signoff folder and its /usr/bin/time -v report")
    report.add_argument("--step", nargs=2, action="append", default=[], metavar=("NAME", "TIME"),
                        help="a CI step outside signoff and its /usr/bin/time -v report")
    report.add_argument("--pending", help="signoff/pending, whose row run_memory leaves heavy runs open")
    report.add_argument("--aim-minutes", type=float, default=AIM_CORE_MINUTES,
                        help="printed beside the total, never judged")
    report.add_argument("--limit-bytes", type=float, default=LIMIT_PEAK_BYTES)
    pair = actions.add_parser("compare", help="the CPU time and memory that one run folder adds to another")
    pair.add_argument("before", help="signoff sim's folder of the first runs")
    pair.add_argument("after", help="signoff sim's folder of the same runs on the other netlist")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    if arguments.action == "probe":
        try:
            print(record(*process_cost(simulator_process(os.getppid()))), flush=True)
        except (CostError, OSError, ValueError, IndexError) as error:
            print(f"run_cost failed: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.action == "compare":
        try:
            lines = compare(read_runs(arguments.before), read_runs(arguments.after))
        except CostError as error:
            print(f"run_cost: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    configurations = []
    problems = []
    for folder, time_report in arguments.config:
        try:
            runs = read_runs(folder)
            cpu, peak = read_time(time_report)
            configurations.append(Configuration(Path(folder).name, runs, cpu, peak))
        except CostError as error:
            problems.append(str(error))
    for name, time_report in arguments.step:
        try:
            configurations.append(Configuration(name, [], *read_time(time_report)))
        except CostError as error:
            problems.append(str(error))
    memory_open = False
    if arguments.pending:
        try:
            memory_open = MEMORY_ROW in pending_keys(arguments.pending)
        except CostError as error:
            problems.append(str(error))
    if problems:
        print("run_cost: figures missing or unread:\n" + "\n".join(problems), file=sys.stderr)
        return 1
    print(table(configurations))
    total = sum(configuration.cpu_s for configuration in configurations)
    runs = [run for configuration in configurations for run in configuration.runs]
    peak = largest(runs)
    print(f"CPU time of every configuration and step: {total / 60:.1f} core-minutes on this machine, "
          f"against an aim of {arguments.aim_minutes:g} on a 2-core machine (printed, not judged)")
    print(f"Largest run: {peak.peak_kb / 1024:.0f} MB in {peak.folder}")
    if memory_open:
        for run in heavy_runs(configurations, arguments.limit_bytes):
            print(f"Open under the pending row {MEMORY_ROW}: {run.folder} peaked at {run.peak_kb / 1024:.0f} MB")
    failures = judge(configurations, arguments.limit_bytes, memory_open)
    for failure in failures:
        print(f"run_cost: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
