import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from botkeep import model_bench as bench
from botkeep import run_cost
from botkeep.qcrit import SPICEINIT, QcritError, corner_vdd

ROOT = bench.ROOT
ROWS, COLUMNS = bench.netlists.ROWS, bench.netlists.COLUMNS
ARRAY = "botkeep_array"
SCHEMATIC = [ROOT / "spice" / "botkeep_array.sp", ROOT / "spice" / "botkeep_bitcell.sp",
             ROOT / "spice" / "botkeep_dummy.sp"]
PERIPHERY = [ROOT / "spice" / "botkeep_column.sp", ROOT / "spice" / "botkeep_sense.sp"]

# READ
# Row 15 is the row farthest from the sense edge. It holds zeros in the odd columns, the far
# column among them, and ones in the even ones, so the neighbours of every rbl hold the other
# value. The other rows hold ones.
READ_ROW = ROWS - 1
ZERO_COLUMNS = tuple(column for column in range(COLUMNS) if column % 2 == 1)
RELEASE = 100.0          # ns, precharge off and the sense node let go
RISE = 150.0             # ns, rwl15's source edge
# An rbl holding a one is judged over the macro's read high phase
WINDOW = bench.HIGH
STOP = RISE + WINDOW + 4 * bench.EDGE
# A zero's rbl falls to the trip within a few ns at ss. The macro benches' 5 ns step moved the
# schematic's time by 4.5% against a fifth of it.
MAX_STEP = 1.0

# PRE-LAYOUT ESTIMATE
# The wire load that the macro's schematic array carried on each line until the array was drawn,
# a cell's share in the extracted tile (fF a cell, Tile and array layout, Extracted capacitance).
# The drawn array is held to the schematic with these loads; the bare schematic is printed too.
ESTIMATE_FF_PER_CELL = {"rwl": 1.451, "rbl": 0.993}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ArrayError(Exception):
    pass


@dataclass
class Read:
    wordline_ns: float
    trips_ns: dict
    worst_column: int
    t_rbl_ns: float
    bit_errors: int
    errors: list


# WAVEFORMS
def read_table(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"waveform file {path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ArrayError(f"waveform file {path} holds fewer than two points")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or any(NUMBER.fullmatch(name) for name in names):
        raise ArrayError(f"waveform file {path} has no header of vector names")
    if len(set(names)) != len(names):
        raise ArrayError(f"waveform file {path} names a vector twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ArrayError(f"{path} line {number} holds {len(words)} values, not {len(names)}")
        for name, word in zip(names, words):
            if not NUMBER.fullmatch(word):
                raise ArrayError(f"{path} line {number}: garbled number {word}")
            columns[name].append(float(word))
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ArrayError(f"{path}: time runs backwards")
    return columns


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise ArrayError(f"{moment!r} s lies outside the run, {times[0]!r} to {times[-1]!r} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            before, after = times[index - 1], times[index]
            if after == before:
                return values[index]
            share = (moment - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, direction, start, end=math.inf):
    """The first time in [start, end] at which values pass level going up (rise) or down (fall)."""
    sign = 1 if direction == "rise" else -1
    for index in range(1, len(times)):
        before, after = times[index - 1], times[index]
        if after < start:
            continue
        if before > end:
            break
        low, high = sign * values[index - 1], sign * values[index]
        if low < sign * level <= high:
            moment = before + (after - before) * (sign * level - low) / (high - low)
            if start <= moment <= end:
                return moment
    return None


# MEASURE
def measure(columns, vdd, trip, zero_columns=ZERO_COLUMNS, window=WINDOW * 1e-9, row=READ_ROW):
    """rwl rising through half vdd to each zero's rbl falling to the trip, and the bits misread.

    A zero's rbl that never reaches the trip within the window, or a one's rbl that does, is a bit
    error; a read whose wordline never rises is no read at all. Of equal times the farther column
    is the worst.
    """
    if not 0 < trip < vdd:
        raise ArrayError(f"sense trip {trip!r} V lies outside the rail 0 to {vdd!r} V")
    time = columns.get("time")
    wordline = columns.get(f"v(rwl{row})")
    if time is None or wordline is None:
        raise ArrayError(f"the waveforms lack time or v(rwl{row})")
    rise = crossing(time, wordline, 0.5 * vdd, "rise", time[0])
    if rise is None:
        raise ArrayError(f"rwl{row} never rises through half vdd")
    end = rise + window
    if end > time[-1]:
        raise ArrayError(f"the run stops at {time[-1]!r} s, before the window ends at {end!r} s")
    trips = {}
    errors = []
    for column in range(COLUMNS):
        line = columns.get(f"v(rbl{column})")
        if line is None:
            raise ArrayError(f"the waveforms lack v(rbl{column})")
        start = value_at(time, line, rise)
        fall = crossing(time, line, trip, "fall", rise, end)
        if column in zero_columns:
            if start <= trip or fall is None:
                errors.append(f"rbl{column} holding a zero does not fall to the trip")
            else:
                trips[column] = (fall - rise) * 1e9
        elif start <= trip or fall is not None:
            errors.append(f"rbl{column} holding a one falls to the trip")
    worst = max(trips, key=lambda column: (trips[column], column)) if trips and len(trips) == len(zero_columns) else None
    return Read(rise * 1e9, trips, worst, trips[worst] if worst is not None else None,
                len(errors), errors)


def difference_percent(drawn, schematic):
    if drawn is None or schematic is None or drawn <= 0 or schematic <= 0:
        raise ArrayError(f"times must be positive: drawn {drawn}, schematic {schematic}")
    return abs(drawn - schematic) / schematic * 100.0


# NETLIST
def subckt_nets(paths, name=ARRAY):
    """Every word on the lines of one subcircuit, found in any of the files, in lower case."""
    words = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ArrayError(f"netlist {path} does not exist")
        inside = False
        for line in path.read_text(errors="replace").splitlines():
            fields = line.lower().split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
                if words is not None:
                    raise ArrayError(f"subckt {name} is defined twice")
                inside, words = True, set(fields[2:])
            elif inside and fields[0] == ".ends":
                inside = False
            elif inside:
                words.update(fields[1:] if fields[0] != "+" else fields)
        if inside:
            raise ArrayError(f"subckt {name} in {path} has no .ends")
    if words is None:
        raise ArrayError(f"no netlist defines subckt {name}")
    return words


def storage_state():
    """(net, high) for both nodes of every cell, row 15's zeros and ones elsewhere. The ring's
    dummies are unpowered and hold nothing."""
    state = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = row != READ_ROW or column not in ZERO_COLUMNS
            state += [(f"q_{row}_{column}", one), (f"qb_{row}_{column}", not one)]
    return state


def check_nets(words):
    missing = [net for net, _ in storage_state() if net not in words] + \
        [net for net in ("vcell",) if net not in words]
    if missing:
        raise ArrayError(f"the array lacks {len(missing)} storage nets, first {missing[0]}")


# DECK
def estimated_loads():
    """Capacitors of the pre-layout estimate on the lines that move: rwl15 and every rbl."""
    lines = ["\n* PRE-LAYOUT WIRE ESTIMATE\n",
             f"cwire_rwl{READ_ROW} rwl{READ_ROW} 0 {COLUMNS * ESTIMATE_FF_PER_CELL['rwl']:.3f}f\n"]
    for column in range(COLUMNS):
        lines.append(f"cwire_rbl{column} rbl{column} 0 {ROWS * ESTIMATE_FF_PER_CELL['rbl']:.3f}f\n")
    return "".join(lines)


def ports():
    return (["0"] * ROWS + ["0"] * READ_ROW + [f"rwl{READ_ROW}"] + ["vdd"] * (2 * COLUMNS)
            + [f"rbl{column}" for column in range(COLUMNS)] + ["0", "vdd", "0"])


def array_deck(title, header, netlists, divisor, data, loads=""):
    vectors = [f"v(rwl{READ_ROW})"] + [f"v(rbl{column})" for column in range(COLUMNS)]
    cells = " ".join(f"v(xarray.{net})={{vdd}}" if high else f"v(xarray.{net})=0"
                     for net, high in storage_state())
    lines = [bench.heading(title, header, netlists[0], [*netlists[1:], *PERIPHERY]),
             "\n* INPUTS\n* precharge on, sense node reset, then both let go before rwl rises\n",
             bench.driven("pchb", bench.steps([(RELEASE, 1)])),
             bench.driven("pch", bench.steps([(RELEASE, 0)], start=1)),
             bench.driven(f"rwl{READ_ROW}", bench.steps([(RISE, 1)])),
             "\n* ARRAY\n* other wordlines low, bl and blb on vdd as in a read, awake\n",
             f"xarray {' '.join(ports())} {ARRAY}\n",
             loads,
             "\n* COLUMNS AND SENSE BLOCKS\n* vact on vdd, write drivers and rclk off\n"]
    for column in range(COLUMNS):
        lines.append(f"xcolumn{column} pchb pch 0 0 vdd vdd rbl{column} vdd vdd 0 botkeep_column\n")
        lines.append(f"xsense{column} rbl{column} 0 pch 0 vdd q{column} vdd 0 botkeep_sense\n")
    lines += ["\n* WRITTEN START\n",
              f".ic {cells}\n",
              ".ic v(xarray.vcell)={vdd} "
              + " ".join(f"v(rbl{column})={{vdd}} v(q{column})=0 v(xsense{column}.q_bar)={{vdd}}"
                         for column in range(COLUMNS)) + "\n",
              bench.saved(vectors),
              f".tran 0.1n {STOP:.1f}n 0 {MAX_STEP / divisor:.4g}n uic\n",
              ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n",
              f"wrdata {data} {' '.join(vectors)}\n",
              ".endc\n.end\n"]
    return "".join(lines)


def sense_trip(header, vdd, directory):
    """The model bench's trip: the sense node crossing half its supply, vact on vdd."""
    cells = Path(directory) / "trip_cells.sp"
    cells.write_text("".join(f'.include "{path}"\n' for path in [SCHEMATIC[1], *PERIPHERY]))
    output = bench.run_ngspice(bench.stack_deck(header, cells, vdd, vdd), "trip", directory)
    return bench.ngspice_figures(output, ["v_sense_trip_v"])["v_sense_trip_v"]


def check_output(output):
    for line in output.splitlines():
        if bench.ERROR_PATTERN.search(line):
            raise ArrayError(f"ngspice: {line.strip()}")


def read_array(name, header, netlists, vdd, trip, divisor, directory, loads=""):
    data = f"{name}.dat"
    output = bench.run_ngspice(array_deck(f"Botkeep array read, row {READ_ROW}, {name} array", header,
                                          netlists, divisor, data, loads), name, directory)
    check_output(output)
    return measure(read_table(Path(directory) / data), vdd, trip)


# COMMAND
def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m botkeep.array_read",
                                     description="Read bitline time of the array's farthest row, drawn and schematic")
    return bench.signoff_arguments(parser, argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        return compare(arguments)
    finally:
        run_cost.print_children_cost(sys.stderr)


def compare(arguments):
    try:
        directory = Path(arguments.dir)
        directory.mkdir(parents=True, exist_ok=True)
        (directory / ".spiceinit").write_text(SPICEINIT)
        vdd = corner_vdd(arguments.header)
        arrays = {"drawn": ([arguments.netlist], ""), "schematic": (SCHEMATIC, ""),
                  "estimate": (SCHEMATIC, estimated_loads())}
        for netlists in ([arguments.netlist], SCHEMATIC):
            check_nets(subckt_nets(netlists))
        trip = sense_trip(arguments.header, vdd, directory)
        reads = {name: read_array(name, arguments.header, netlists, vdd, trip, arguments.max_step_divisor,
                                  directory, loads)
                 for name, (netlists, loads) in arrays.items()}
    except (ArrayError, bench.BenchError, QcritError, OSError, ValueError) as error:
        print(f"array_read: {error}", file=sys.stderr)
        return 1
    drawn, schematic, estimate = reads["drawn"], reads["schematic"], reads["estimate"]
    print(f"v_sense_trip_v = {trip:.4f}")
    print(f"bit_errors = {drawn.bit_errors}")
    print(f"bit_errors_schematic = {schematic.bit_errors}")
    print(f"bit_errors_estimate = {estimate.bit_errors}")
    for name, read in reads.items():
        for error in read.errors:
            print(f"array_read: {name} array: {error}", file=sys.stderr)
    if None in (drawn.t_rbl_ns, schematic.t_rbl_ns, estimate.t_rbl_ns):
        print("array_read: a zero's rbl never reached the trip, so there is no read time", file=sys.stderr)
        return 1
    print(f"t_rbl_ns = {drawn.t_rbl_ns:.3f}")
    print(f"t_rbl_column = {drawn.worst_column}")
    print(f"t_rbl_far_ns = {drawn.trips_ns[COLUMNS - 1]:.3f}")
    print(f"t_rbl_schematic_ns = {schematic.t_rbl_ns:.3f}")
    print(f"t_rbl_schematic_column = {schematic.worst_column}")
    print(f"t_rbl_estimate_ns = {estimate.t_rbl_ns:.3f}")
    print(f"t_rbl_difference_pct = {difference_percent(drawn.t_rbl_ns, estimate.t_rbl_ns):.2f}")
    print(f"t_rbl_bare_difference_pct = {difference_percent(drawn.t_rbl_ns, schematic.t_rbl_ns):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
