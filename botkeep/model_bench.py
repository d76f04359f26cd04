import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

from botkeep.qcrit import SPICEINIT, QcritError, corner_vdd
from botkeep import run_cost, wire_loads

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


benches = load_script("generate_benches")
netlists = load_script("generate_netlists")

BITS = benches.BITS
WORDS = benches.WORDS
PERIOD = benches.PERIOD
HIGH = benches.HIGH
HOLD = benches.HOLD
EDGE = benches.EDGE
MAX_STEP = benches.MAX_STEP
LEAD = benches.LEAD
# ARRAY
# The control and decoder drive the array that the macro's benches take, extracted or as a
# schematic, so its cells and its wiring load their lines. The column run loads its 16 cells with
# the wire of the array's most loaded line of each kind, read from the same netlist. With the whole
# extracted array in its place, the column run at tt had not reached 1 us after 10 minutes of CPU.
ARRAY_PORTS = ([f"wwl{row}" for row in range(WORDS)] + [f"rwl{row}" for row in range(WORDS)]
               + [f"bl{bit}" for bit in range(BITS)] + [f"blb{bit}" for bit in range(BITS)]
               + [f"rbl{bit}" for bit in range(BITS)] + ["asleep", "vdd", "vss"])

# WAKE-UP
# The model holds the first access after sleep to the wake bench's stated figure.
RULES = {"t_wake_ns": benches.WAKE}

# READ OF THE COMPARISON
# Word 3 holds zeros, so every rbl discharges, and word 12 holds ones. q starts at zero, so the
# second read raises every bit and the third lowers it.
ZERO_WORD, ONE_WORD = 3, 12
READS = (ZERO_WORD, ONE_WORD, ZERO_WORD)
TIMED_READS = (1, 2)
START = 1000.0           # first edge; vact starts charged, so no wake-up is needed
READ_POINTS = 40         # read current table, vss to vdd

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
TABLE_LINE = re.compile(rf"^(read_current|read_gate) ({NUMBER}) ({NUMBER})$")
ERROR_PATTERN = re.compile(r"\berror\b|failed|not available|timestep too small|singular|"
                           r"can't find|could not find|no such|cannot|undefined|aborted",
                           re.IGNORECASE)
OUTPUT_LINE = re.compile(rf"^q ({NUMBER}) ([01xz]{{{BITS}}})$")
EDGE_LINE = re.compile(rf"^edge ({NUMBER}) (read|write) (\d+)$")
MODEL_FIGURE_LINE = re.compile(rf"^figure (\w+) ({NUMBER})$")
MODEL_FIGURES = ("t_rbl_model_ns", "t_write_model_ns", "standby_current_a")


class BenchError(Exception):
    pass


# NGSPICE OUTPUT
def ngspice_figures(output, names):
    """The figures that a deck echoes as 'name = number', each exactly once."""
    for line in output.splitlines():
        if ERROR_PATTERN.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"figure {match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_current_table(output, vdd, name="read_current"):
    """(voltage, current in nA) points of the read stack, rising in voltage from 0 to vdd.

    read_current sweeps rbl with rwl high, read_gate sweeps rwl with rbl at vdd.
    """
    points = []
    for line in output.splitlines():
        if line.startswith(name):
            match = TABLE_LINE.match(line.strip())
            if not match or match[1] != name:
                raise BenchError(f"garbled {name} line: {line}")
            points.append((float(match[2]), float(match[3])))
    if len(points) < 2:
        raise BenchError(f"fewer than two {name} points")
    voltages = [voltage for voltage, _ in points]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise BenchError("read current voltages do not rise")
    if abs(voltages[0]) > 1e-3 * vdd or abs(voltages[-1] - vdd) > 1e-3 * vdd:
        raise BenchError(f"read current spans {voltages[0]} to {voltages[-1]} V, not 0 to {vdd} V")
    for voltage, current in points:
        if voltage > 0.05 * vdd and current <= 0:
            raise BenchError(f"read current {current} nA at {voltage} V flows the wrong way")
    return points


def run_ngspice(text, name, directory):
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True, errors="replace")
    output = completed.stdout + completed.stderr
    (directory / f"{name}.log").write_text(output)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {deck}")
    return output


# ICARUS OUTPUT
def model_access(output, reads=TIMED_READS):
    """Clock edge to the last change of q after each timed read, worst of them, in ns.

    The testbench prints 'edge TIME read|write ADDRESS' at each rising edge and 'q TIME BITS' at
    each change of q.
    """
    edges = []
    changes = []
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("edge"):
            match = EDGE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled edge line: {line}")
            edges.append((float(match[1]), match[2]))
        elif line.startswith("q "):
            match = OUTPUT_LINE.match(line)
            if not match:
                raise BenchError(f"garbled output line: {line}")
            changes.append((float(match[1]), match[2]))
    read_edges = [time for time, kind in edges if kind == "read"]
    if len(read_edges) <= max(reads):
        raise BenchError(f"the model run shows {len(read_edges)} reads")
    edge_times = sorted(time for time, _ in edges)
    worst = None
    for read in reads:
        edge = read_edges[read]
        later = [time for time in edge_times if time > edge]
        end = later[0] if later else float("inf")
        moves = [(time, bits) for time, bits in changes if edge <= time < end]
        if not moves:
            raise BenchError(f"q does not change after the read at {edge} ns")
        if any(set(bits) - {"0", "1"} for _, bits in moves):
            raise BenchError(f"q is unknown after the read at {edge} ns")
        access = moves[-1][0] - edge
        worst = access if worst is None else max(worst, access)
    return worst


def model_figures(output, names=MODEL_FIGURES):
    found = {}
    for line in output.splitlines():
        if line.startswith("figure"):
            match = MODEL_FIGURE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"garbled figure line: {line}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the model run printed no {', '.join(missing)}")
    return found


def error_percent(model, transistors):
    if transistors <= 0 or model <= 0:
        raise BenchError(f"access times must be positive: model {model}, transistors {transistors}")
    return abs(model - transistors) / transistors * 100.0


# DECK PIECES
def heading(title, header, netlist, extra=()):
    includes = [header, netlist, ROOT / "benches" / "bench_io.sp", *extra]
    lines = [f"{title}\n"] + [f'.include "{Path(path).resolve()}"\n' for path in includes]
    lines.append("\nvdd vdd 0 {vdd}\n* bench buffers and loads on their own supply\nvbench vbench 0 {vdd}\n")
    return "".join(lines)


def driven(name, points, level="{vdd}"):
    """A bench driver fed by a PWL of (time in ns, 0 or 1)."""
    text = " ".join(f"{time:.1f}n {level if high else 0}" for time, high in points)
    return f"vsource_{name} source_{name} 0 pwl({text})\nxdrive_{name} source_{name} {name} vbench 0 bench_driver\n"


def pulses(edges, rise, fall, width=EDGE, start=0):
    """Levels that rise at edge + rise and fall at edge + fall for each edge."""
    points = [(0.0, start)]
    for edge in edges:
        points += [(edge + rise - width / 2, start), (edge + rise + width / 2, 1 - start),
                   (edge + fall - width / 2, 1 - start), (edge + fall + width / 2, start)]
    return points


def steps(changes, start=0):
    """Levels that change at the given times."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def transient(stop, divisor):
    return f".tran 0.1n {stop:.1f}n 0 {MAX_STEP / divisor:.4g}n uic\n"


def awake(control, asleep=""):
    """Initial conditions of the sleep latch and its outputs with the latched sleep low."""
    return (f"v({asleep}asleep)=0 v({control}asleep_bar)={{vdd}} v({control}sleep_node)=0 "
            f"v({control}sleep_node_bar)={{vdd}}")


def saved(vectors):
    """A .save line, so a run keeps only the vectors that its measures read."""
    return ".save " + " ".join(vectors) + "\n"


def column_loads(netlist):
    """The largest wire capacitance in F of a bl, blb and rbl of the array in netlist, coupling included.

    A schematic array holds no capacitor, as the macro that the model is compared with, and loads
    the column with none; an array with wiring must have it on every line.
    """
    totals = wire_loads.subcircuit_capacitance(netlist, "botkeep_array")
    if not totals:
        return {line: 0.0 for line in wire_loads.BITLINES}
    lines = wire_loads.line_totals(totals, rows=WORDS, columns=BITS)
    return {line: max(farads for net, farads in lines.items() if re.fullmatch(rf"{line}\d+", net))
            for line in wire_loads.BITLINES}


def array(nets):
    """The array instance, with its ports on the given nets."""
    return "xarray " + " ".join(nets.get(port, port) for port in ARRAY_PORTS) + " botkeep_array\n"


def array_state(words):
    """.ic lines for every cell of the array at the given word of each row, and its rail."""
    lines = []
    for row, word in enumerate(words):
        lines.append(benches.written(word, lambda bit, row=row: f"v(xarray.q_{row}_{bit})",
                                     lambda bit, row=row: f"v(xarray.qb_{row}_{bit})"))
    lines.append(".ic v(xarray.vcell)={vdd}\n")
    return "".join(lines)


# READ STACK AND SENSE TRIP
def stack_deck(header, netlist, vdd, active):
    """rbl swept from vss to vdd against one column, row 0 selected and holding a zero.

    The read wordline and the sense inverter sit on vact, which sags below vdd during a read, so
    both take the level that the control block gives them in the same read. A second sweep moves
    rwl with rbl at vdd.
    """
    step = vdd / READ_POINTS
    cells = []
    for row in range(WORDS):
        selected = row == 0
        # row 0 reads a zero (qb high); the others hold alternate data with rwl low
        qb_high = selected or row % 2 == 1
        q, qb = ("0", "vdd") if qb_high else ("vdd", "0")
        cells.append(f"xcell{row} 0 {'rwl' if selected else 0} vdd vdd rbl {q} {qb} vdd vdd 0 botkeep_bitcell\n")
    return "".join([
        heading("Botkeep model: read stack and sense trip", header, netlist),
        "\n* COLUMN\n",
        "vrbl rbl 0 {vdd}\n",
        f"vact vact 0 {active!r}\n",
        f"vrwl rwl 0 {active!r}\n",
        *cells,
        "* precharge off, write drivers off\n",
        "xcolumn vdd 0 0 0 bl blb rbl vact vdd 0 botkeep_column\n",
        "xsense rbl vact 0 0 vact q vdd 0 botkeep_sense\n",
        "xload q vbench 0 bench_load\n",
        saved(("v(rbl)", "v(rwl)", "i(vrbl)", "v(xsense.sensed)")),
        ".control\nset num_threads=1\n",
        f"dc vrbl 0 {vdd!r} {step!r}\n",
        "let read_current = -i(vrbl)*1e9\n",
        "foreach point " + " ".join(str(k) for k in range(READ_POINTS + 1)) + "\n",
        "  let voltage = v(rbl)[$point]\n",
        "  let current = read_current[$point]\n",
        "  echo \"read_current $&voltage $&current\"\n",
        "end\n",
        f"meas dc trip when v(xsense.sensed)={0.5 * active!r} cross=1\n",
        "echo \"v_sense_trip_v = $&trip\"\n",
        "* rwl swept with rbl at vdd\n",
        f"dc vrwl 0 {vdd!r} {step!r}\n",
        "let gate_current = -i(vrbl)*1e9\n",
        "foreach point " + " ".join(str(k) for k in range(READ_POINTS + 1)) + "\n",
        "  let voltage = v(rwl)[$point]\n",
        "  let current = gate_current[$point]\n",
        "  echo \"read_gate $&voltage $&current\"\n",
        "end\n",
        ".endc\n.end\n"])


# CONTROL AND DECODER
FRONT_EDGES = (START, START + PERIOD, START + 2 * PERIOD)   # read, write, read of row 0


def front_deck(header, netlist, divisor):
    """Control and decoder driving the array, 16 columns and 16 sense blocks."""
    read_edge, write_edge, timed_edge = FRONT_EDGES
    clock = pulses(FRONT_EDGES, -EDGE / 2, HIGH - EDGE / 2)
    write_enable = steps([(read_edge + HOLD, 1), (write_edge + HOLD, 0)])
    stop = timed_edge + PERIOD - 50
    lines = [heading("Botkeep model: control and decoder", header, netlist), "\n* INPUTS\n",
             driven("clk", clock), driven("ce", [(0.0, 1)]), driven("we", write_enable),
             driven("low", [(0.0, 0)]),
             "\n* CONTROL AND DECODER\n",
             "xctrl clk ce we low pchb pch wclk wclkb rclk rclkb asleep vact vdd 0 botkeep_ctrl\n",
             "xdecoder pchb pch wclkb rclkb vact low low low low "
             + " ".join(f"wwl{row}" for row in range(WORDS)) + " "
             + " ".join(f"rwl{row}" for row in range(WORDS)) + " vdd 0 botkeep_decoder\n",
             "\n* LOADS\n",
             "* the array, every column and sense block\n",
             array({"vss": "0"})]
    for bit in range(BITS):
        lines.append(f"xcolumn{bit} pchb pch wclk low bl{bit} blb{bit} rbl{bit} vact vdd 0 botkeep_column\n")
        lines.append(f"xsense{bit} rbl{bit} rclk pch asleep vact q{bit} vdd 0 botkeep_sense\n")
        lines.append(f"xload{bit} q{bit} vbench 0 bench_load\n")
    lines.append("\n* STATE\n* vact starts charged and row 0 holds ones; the write stores zeros\n")
    lines.append(".ic v(vact)={vdd} v(xctrl.ce_node)={vdd} " + awake("xctrl.") + "\n")
    lines.append(array_state([0xFFFF] + benches.INITIAL[1:]))
    lines.append(saved(FRONT_VECTORS))
    lines.append(transient(stop, divisor))
    lines.append("".join([
        ".control\nset num_threads=1\nrun\n",
        "let level = v(vdd)[length(v(vdd)) - 1]\n",
        "let half = 0.5*level\n",
        f"meas tran read_edge when v(clk)=half rise=1 td={timed_edge - LEAD:.1f}n\n",
        f"meas tran read_clock when v(rclk)=half rise=1 td={timed_edge - LEAD:.1f}n\n",
        f"meas tran read_clock_bar when v(rclkb)=half fall=1 td={timed_edge - LEAD:.1f}n\n",
        f"meas tran read_wordline when v(rwl0)=half rise=1 td={timed_edge - LEAD:.1f}n\n",
        f"meas tran precharge_off when v(pchb)=half rise=1 td={timed_edge - LEAD:.1f}n\n",
        f"meas tran read_clock_low when v(rclk)=half fall=1 td={timed_edge:.1f}n\n",
        f"meas tran read_wordline_low when v(rwl0)=half fall=1 td={timed_edge:.1f}n\n",
        f"meas tran precharge_on when v(pchb)=half fall=1 td={timed_edge + HIGH - LEAD:.1f}n\n",
        f"meas tran write_edge when v(clk)=half rise=1 td={write_edge - LEAD:.1f}n\n",
        f"meas tran write_clock when v(wclk)=half rise=1 td={write_edge - LEAD:.1f}n\n",
        f"meas tran write_clock_bar when v(wclkb)=half fall=1 td={write_edge - LEAD:.1f}n\n",
        f"meas tran write_wordline when v(wwl0)=half rise=1 td={write_edge - LEAD:.1f}n\n",
        f"meas tran write_wordline_low when v(wwl0)=half fall=1 td={write_edge:.1f}n\n",
        f"meas tran active_read avg v(vact) from={timed_edge:.1f}n to={timed_edge + HIGH / 2:.1f}n\n",
        "let v_active_read_v = active_read\n",
        "* EDGES FOR THE COLUMN\n",
        benches.text_list("offsets", [f"{offset:g}n" for offset in SAMPLE_OFFSETS]),
        f"foreach offset $offsets\n",
        "  meas tran sample when v(clk)=half rise=1 td=" + f"{timed_edge - LEAD:.1f}n\n",
        "  let moment = sample + $offset\n",
        "  meas tran rwl_sample find v(rwl0) at=$&moment\n",
        "  meas tran rclk_sample find v(rclk) at=$&moment\n",
        "  meas tran write_sample when v(clk)=half rise=1 td=" + f"{write_edge - LEAD:.1f}n\n",
        "  let moment = write_sample + $offset\n",
        "  meas tran wwl_sample find v(wwl0) at=$&moment\n",
        "  let offset_ns = $offset*1e9\n",
        "  echo \"edge_sample $&offset_ns $&rwl_sample $&rclk_sample $&wwl_sample\"\n",
        "end\n",
        "let t_clock_to_read_clock_ns = (read_clock - read_edge)*1e9\n",
        "let t_clock_to_read_clock_bar_ns = (read_clock_bar - read_edge)*1e9\n",
        "let t_read_wordline_ns = (read_wordline - read_clock_bar)*1e9\n",
        "let t_clock_to_precharge_off_ns = (precharge_off - read_edge)*1e9\n",
        "let t_read_clock_high_ns = (read_clock_low - read_clock)*1e9\n",
        "let t_read_wordline_high_ns = (read_wordline_low - read_wordline)*1e9\n",
        "let t_precharge_off_ns = (precharge_on - precharge_off)*1e9\n",
        "let t_clock_to_write_clock_ns = (write_clock - write_edge)*1e9\n",
        "let t_clock_to_write_clock_bar_ns = (write_clock_bar - write_edge)*1e9\n",
        "let t_write_wordline_ns = (write_wordline - write_clock_bar)*1e9\n",
        "let t_write_wordline_high_ns = (write_wordline_low - write_wordline)*1e9\n",
        *[f"echo \"{name} = $&{name}\"\n" for name in FRONT_FIGURES],
        ".endc\n.end\n"]))
    return "".join(lines)


FRONT_VECTORS = ("v(vdd)", "v(clk)", "v(rclk)", "v(rclkb)", "v(rwl0)", "v(pchb)", "v(wclk)", "v(wclkb)",
                 "v(wwl0)", "v(vact)")
FRONT_FIGURES = ("t_clock_to_read_clock_ns", "t_clock_to_read_clock_bar_ns", "t_read_wordline_ns",
                 "t_clock_to_precharge_off_ns", "t_read_clock_high_ns", "t_read_wordline_high_ns",
                 "t_precharge_off_ns", "t_clock_to_write_clock_ns", "t_clock_to_write_clock_bar_ns",
                 "t_write_wordline_ns", "t_write_wordline_high_ns", "v_active_read_v")
# rwl and rclk after the timed read edge and wwl after the write edge, in ns, replayed on the
# column's inputs
SAMPLE_OFFSETS = (tuple(0.5 * k for k in range(25)) + tuple(range(13, 21)) + tuple(range(22, 41, 2))
                  + tuple(range(45, 81, 5)) + (90, 100, 120, 150, 200, 250))
SAMPLE_LINE = re.compile(rf"^edge_sample ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$")


def edge_samples(output):
    """(offset in ns, rwl, rclk, wwl) after their edges, one for each of SAMPLE_OFFSETS."""
    samples = []
    for line in output.splitlines():
        if line.startswith("edge_sample"):
            match = SAMPLE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"garbled edge sample: {line}")
            samples.append(tuple(float(match[k]) for k in (1, 2, 3, 4)))
    offsets = [offset for offset, *_ in samples]
    if len(samples) != len(SAMPLE_OFFSETS) or any(abs(found - wanted) > 1e-6
                                                  for found, wanted in zip(offsets, SAMPLE_OFFSETS)):
        raise BenchError(f"{len(samples)} edge samples, not the {len(SAMPLE_OFFSETS)} asked for")
    return [(wanted, *levels) for wanted, (_, *levels) in zip(SAMPLE_OFFSETS, samples)]


# COLUMN, CELLS AND SENSE
# A current source discharges rbl first, with the column in its read state, to give the rbl
# capacitance; then row 1 reads a one, row 0 reads a zero and row 0 is written to one.
CHARGE_START = 300.0
COLUMN_EDGES = (START, START + PERIOD, START + 2 * PERIOD)


def replay(name, samples, column, edges, high_time):
    """A PWL source that repeats a sampled rising edge after each edge and falls after high_time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge + offset, levels[column]) for offset, *levels in samples if offset < high_time]
        points += [(edge + high_time, points[-1][1]), (edge + high_time + EDGE, 0.0)]
    text = " ".join(f"{time:.3f}n {level:.6g}" for time, level in points)
    return f"vreplay_{name} {name} 0 pwl({text})\n"


def column_deck(header, netlist, front, samples, trip, test_current_na, divisor, loads):
    """One column of 16 cells with its column block, sense block, bench load and the array's bitline
    wire, loads in F by line.

    rwl and rclk repeat the edges that the control and decoder gave in their own read, and vact
    holds the level that it had there.
    """
    one_edge, zero_edge, write_edge = COLUMN_EDGES
    read_edges = (one_edge, zero_edge)
    every = (CHARGE_START, *COLUMN_EDGES)
    precharge_off = front["t_clock_to_precharge_off_ns"]
    precharge_high = front["t_precharge_off_ns"]
    precharge = pulses(every, precharge_off, precharge_off + precharge_high)
    precharge_bar = pulses(every, precharge_off, precharge_off + precharge_high, start=1)
    read_clock_high = front["t_clock_to_read_clock_ns"] + front["t_read_clock_high_ns"]
    read_wordline_high = (front["t_clock_to_read_clock_bar_ns"] + front["t_read_wordline_ns"]
                          + front["t_read_wordline_high_ns"])
    write_fall = (front["t_clock_to_write_clock_bar_ns"] + front["t_write_wordline_ns"]
                  + front["t_write_wordline_high_ns"])
    write_clock = pulses((write_edge,), front["t_clock_to_write_clock_ns"], write_fall)
    stop = write_edge + PERIOD - 100
    lines = [heading("Botkeep model: column, cells and sense", header, netlist), "\n* INPUTS\n",
             driven("pchb", precharge), driven("pch", precharge_bar), driven("wclk", write_clock),
             replay("rclk", samples, 1, (CHARGE_START, *read_edges), read_clock_high),
             replay("rwl0", samples, 0, (zero_edge,), read_wordline_high),
             replay("rwl1", samples, 0, (one_edge,), read_wordline_high),
             replay("wwl0", samples, 2, (write_edge,), write_fall),
             driven("data", [(0.0, 1)]),
             f"vact vact 0 {front['v_active_read_v']!r}\nvasleep asleep 0 0\n",
             f"* test current for the rbl capacitance, on from {CHARGE_START + precharge_off + 20:.1f} ns"
             " and fading out below 50 mV\n",
             f"vtest_on test_on 0 pwl(0 0 {CHARGE_START + precharge_off + 20:.1f}n 0 "
             f"{CHARGE_START + precharge_off + 21:.1f}n 1 {CHARGE_START + HIGH:.1f}n 1 "
             f"{CHARGE_START + HIGH + 1:.1f}n 0)\n",
             f"btest rbl 0 i = v(test_on)*{test_current_na * 1e-9!r}*min(1, max(0, v(rbl))/0.05)\n",
             "\n* COLUMN\n",
             "xcolumn pchb pch wclk data bl blb rbl vact vdd 0 botkeep_column\n"]
    for row in range(WORDS):
        wordlines = (f"wwl{row}" if row == 0 else "0", f"rwl{row}" if row < 2 else "0")
        lines.append(f"xcell{row} {wordlines[0]} {wordlines[1]} bl blb rbl q_{row} qb_{row} vdd vdd 0 botkeep_bitcell\n")
    lines.append("* the wire of the array's most loaded bitlines\n")
    lines += [f"cwire_{line} {line} 0 {farads!r}\n" for line, farads in loads.items()]
    lines += ["xsense rbl rclk pch asleep vact q vdd 0 botkeep_sense\n", "xload q vbench 0 bench_load\n",
              "\n* STATE\n* row 0 holds a zero, row 1 a one, the others alternate; q starts low\n"]
    states = []
    for row in range(WORDS):
        one = row == 1 or (row > 1 and row % 2 == 0)
        states.append(f"v(q_{row})={'{vdd}' if one else 0} v(qb_{row})={0 if one else '{vdd}'}")
    lines.append(".ic " + " ".join(states) + "\n")
    lines.append(".ic v(q)=0 v(xsense.q_bar)={vdd}\n")
    lines.append(saved(("v(vdd)", "v(rbl)", "v(rclk)", "v(q)", "v(rwl0)", "v(wwl0)", "v(q_0)", "v(qb_0)")))
    lines.append(transient(stop, divisor))
    charge_from = CHARGE_START + precharge_off + 20
    lines.append("".join([
        ".control\nset num_threads=1\nrun\n",
        "let level = v(vdd)[length(v(vdd)) - 1]\n",
        "let half = 0.5*level\n",
        "* RBL CAPACITANCE\n",
        f"meas tran charge_start find v(rbl) at={charge_from + 2:.1f}n\n",
        f"meas tran charge_trip when v(rbl)={trip!r} fall=1 td={charge_from:.1f}n\n",
        f"let c_read_bitline_ff = {test_current_na!r}*1e-9*(charge_trip - {(charge_from + 0.5) * 1e-9!r})"
        f"/(level - {trip!r})*1e15\n",
        "* ONE: read clock to q rising\n",
        f"meas tran one_clock when v(rclk)=half rise=1 td={one_edge:.1f}n\n",
        f"meas tran one_output when v(q)=half rise=1 td={one_edge:.1f}n\n",
        "let t_set_one_ns = (one_output - one_clock)*1e9\n",
        "* ZERO: read wordline to the sense trip, and the trip to q falling\n",
        f"meas tran zero_wordline when v(rwl0)=half rise=1 td={zero_edge:.1f}n\n",
        f"meas tran zero_trip when v(rbl)={trip!r} fall=1 td={zero_edge:.1f}n\n",
        f"meas tran zero_output when v(q)=half fall=1 td={zero_edge:.1f}n\n",
        "let t_sense_zero_ns = (zero_output - zero_trip)*1e9\n",
        "let t_rbl_transistors_ns = (zero_trip - zero_wordline)*1e9\n",
        "* WRITE: write wordline to the crossing of row 0\n",
        f"meas tran write_wordline when v(wwl0)=half rise=1 td={write_edge:.1f}n\n",
        "let split = v(q_0) - v(qb_0)\n",
        f"meas tran write_cross when split=0 cross=1 td={write_edge:.1f}n\n",
        "let t_cell_write_ns = (write_cross - write_wordline)*1e9\n",
        "echo \"charge_start_v = $&charge_start\"\n",
        *[f"echo \"{name} = $&{name}\"\n" for name in COLUMN_FIGURES],
        ".endc\n.end\n"]))
    return "".join(lines)


COLUMN_FIGURES = ("c_read_bitline_ff", "t_set_one_ns", "t_sense_zero_ns", "t_rbl_transistors_ns",
                  "t_cell_write_ns")


# STANDBY
# Nodes that start at 0 V under uic settle over tens of microseconds at ss 0 C, so each clock
# level is held for 50 us before its window.
STANDBY_STOP = 100_000.0


def standby_deck(header, netlist):
    """The periphery in sleep by its pin, vact drained, clk parked low and then high.

    Its lines carry no array, whose capacitance draws nothing once the windows have settled.
    """
    clock = steps([(STANDBY_STOP / 2, 1)])
    lines = [heading("Botkeep model: standby leakage", header, netlist), "\n* INPUTS\n",
             driven("clk", clock), driven("sleep", [(0.0, 1)]), driven("low", [(0.0, 0)]),
             "\n* PERIPHERY\n",
             "vperiphery vdd_periphery 0 {vdd}\n",
             "xctrl clk low low sleep pchb pch wclk wclkb rclk rclkb asleep vact vdd_periphery 0 botkeep_ctrl\n",
             "xdecoder pchb pch wclkb rclkb vact low low low low "
             + " ".join(f"wwl{row}" for row in range(WORDS)) + " "
             + " ".join(f"rwl{row}" for row in range(WORDS)) + " vdd_periphery 0 botkeep_decoder\n"]
    for bit in range(BITS):
        lines.append(f"xcolumn{bit} pchb pch wclk low bl{bit} blb{bit} rbl{bit} vact vdd_periphery 0 botkeep_column\n")
        lines.append(f"xsense{bit} rbl{bit} rclk pch asleep vact q{bit} vdd_periphery 0 botkeep_sense\n")
        lines.append(f"xload{bit} q{bit} vbench 0 bench_load\n")
    lines += ["\n* STATE\n* sleep: vact drained and asleep high, q held alternately\n",
              ".ic v(vact)=0 v(xctrl.ce_node)=0 v(asleep)={vdd} v(xctrl.asleep_bar)=0 v(xctrl.sleep_node)={vdd}"
              " v(xctrl.sleep_node_bar)=0\n",
              ".ic " + " ".join(f"v(q{bit})={'{vdd}' if bit % 2 else 0} v(xsense{bit}.q_bar)={0 if bit % 2 else '{vdd}'}"
                               for bit in range(BITS)) + "\n",
              saved(("i(vperiphery)",)),
              f".tran 1n {STANDBY_STOP:.1f}n 0 {benches.LONG_MAX_STEP:.1f}n uic\n",
              ".control\nset num_threads=1\nrun\n",
              f"meas tran periphery_low avg i(vperiphery) from={STANDBY_STOP / 2 - 1000:.1f}n to={STANDBY_STOP / 2:.1f}n\n",
              f"meas tran periphery_high avg i(vperiphery) from={STANDBY_STOP - 1000:.1f}n to={STANDBY_STOP:.1f}n\n",
              "let periphery = max(-periphery_low, -periphery_high)\n",
              f"let periphery_pa_per_bit = periphery*1e12/{WORDS * BITS}\n",
              "echo \"periphery_pa_per_bit = $&periphery_pa_per_bit\"\n",
              ".endc\n.end\n"]
    return "".join(lines)


# CELLS ON THEIR RAIL
# The cells' rail falls in sleep over milliseconds at ss 0 C, so their share starts from the
# operating point in sleep, as in the standby bench: one header, one follower and their 32 cells.
RAIL_STOP = 2_000.0


def rail_deck(header, netlist):
    """An eighth of the array in sleep from its settled rail, on a supply of its own."""
    lines = [heading("Botkeep model: cells on their rail in sleep", header, netlist), "\n* CELLS\n",
             benches.lone_group(),
             "* gmin below the cells' leakage at every corner\n.option gmin=1e-15\n",
             saved(("i(vcells)", "v(group_vcell)")),
             f".tran 1n {RAIL_STOP:.1f}n 0 {benches.LONG_MAX_STEP:.1f}n\n",
             ".control\nset num_threads=1\nrun\n",
             f"meas tran cells avg i(vcells) from={RAIL_STOP / 2:.1f}n to={RAIL_STOP:.1f}n\n",
             f"meas tran rail find v(group_vcell) at={RAIL_STOP / 2:.1f}n\n",
             "let group_pa = -cells*1e12\n",
             "echo \"group_pa = $&group_pa\"\necho \"vcell_sleep_v = $&rail\"\n",
             ".endc\n.end\n"]
    return "".join(lines)


def standby_per_bit(periphery_pa_per_bit, group_pa):
    """Standby a bit: the periphery's, and the array's as eight groups of 32 cells."""
    if periphery_pa_per_bit <= 0 or group_pa <= 0:
        raise BenchError(f"standby currents must be positive: periphery {periphery_pa_per_bit} pA a bit, "
                         f"group {group_pa} pA")
    return periphery_pa_per_bit + group_pa * netlists.RAIL_COPIES / (WORDS * BITS)


# WHOLE MACRO
def macro_timeline():
    """Input levels of the comparison: ce high from the start, reads of READS one period apart."""
    edges = [START + PERIOD * k for k in range(len(READS))]
    clock = pulses(edges, -EDGE / 2, HIGH - EDGE / 2)
    addresses = {bit: steps([(edge - PERIOD + HOLD if k else 100.0, (READS[k] >> bit) & 1)
                             for k, edge in enumerate(edges)]) for bit in range(4)}
    return edges, clock, addresses


def macro_deck(header, netlist, divisor):
    edges, clock, addresses = macro_timeline()
    stop = edges[-1] + HIGH
    lines = [heading("Botkeep model: whole-macro read", header, netlist, (ROOT / "spice" / "botkeep.sp",)),
             "\n* INPUTS\n", driven("clk", clock), driven("ce", [(0.0, 1)]), driven("low", [(0.0, 0)])]
    for bit in range(4):
        lines.append(driven(f"a{bit}", addresses[bit]))
    pins = " ".join(["clk", "ce", "low", "low"] + [f"a{bit}" for bit in range(4)] + ["low"] * BITS
                    + [f"q{bit}" for bit in range(BITS)])
    lines += ["\n* MACRO\n", f"xmacro {pins} vdd 0 botkeep\n", "\n* LOADS\n"]
    lines += [f"xload{bit} q{bit} vbench 0 bench_load\n" for bit in range(BITS)]
    lines.append("\n* WRITTEN START\n* vact starts charged, so the first edge needs no wake-up\n")
    lines.append(".ic v(xmacro.vact)={vdd} v(xmacro.xctrl.ce_node)={vdd} " + awake("xmacro.xctrl.", "xmacro.")
                 + "\n")
    lines.append(f".ic {benches.CELL_RAIL}={{vdd}}\n")
    for row in range(WORDS):
        word = {ZERO_WORD: 0x0000, ONE_WORD: 0xFFFF}.get(row, benches.INITIAL[row])
        lines.append(benches.written(word, lambda bit, row=row: benches.cell_node(row, bit),
                                     lambda bit, row=row: benches.cell_node(row, bit, "qb")))
    lines.append(benches.written(0, lambda bit: f"v(q{bit})", lambda bit: f"v(xmacro.xsense{bit}.q_bar)"))
    lines.append(saved(["v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]))
    lines.append(transient(stop, divisor))
    timed = [edges[k] for k in TIMED_READS]
    lines.append("".join([
        ".control\nset num_threads=1\nrun\n",
        "let level = v(vdd)[length(v(vdd)) - 1]\n",
        "let half = 0.5*level\n",
        "let t_access_ns = 0\n",
        benches.text_list("starts", [f"{edge - LEAD:.1f}n" for edge in timed]),
        benches.text_list("directions", ["rise" if READS[k] == ONE_WORD else "fall" for k in TIMED_READS]),
        "foreach read 1 2\n",
        "  meas tran edge{$read} when v(clk)=half rise=1 td=$starts[$read]\n",
        "  " + benches.BIT_LOOP,
        "    meas tran cross{$read}_q$bit when v(q$bit)=half $directions[$read]=1 td=$starts[$read]\n",
        "    let access = (cross{$read}_q$bit - edge{$read})*1e9\n",
        "    if access > t_access_ns\n      let t_access_ns = access\n    end\n",
        "  end\nend\n",
        "echo \"t_access_ns = $&t_access_ns\"\n",
        ".endc\n.end\n"]))
    return "".join(lines)


# MODEL RUN
def parameter_text(vdd, corner, front, samples, column, stack, gate, trip, leakage):
    lines = [f"# Botkeep block parameters at corner {corner}, written by python3 -m botkeep.model_bench\n",
             f"vdd_v = {vdd!r}\n", f"v_read_wordline_v = {front['v_active_read_v']:.6g}\n"]
    for name in ("t_clock_to_read_clock_ns", "t_clock_to_read_clock_bar_ns", "t_read_wordline_ns",
                 "t_clock_to_write_clock_bar_ns", "t_write_wordline_ns"):
        lines.append(f"{name} = {front[name]:.6g}\n")
    for name in ("c_read_bitline_ff", "t_sense_zero_ns", "t_set_one_ns", "t_cell_write_ns"):
        lines.append(f"{name} = {column[name]:.6g}\n")
    lines.append(f"v_sense_trip_v = {trip:.6g}\n")
    lines.append(f"leakage_pa_per_bit = {leakage:.6g}\n")
    for name, value in RULES.items():
        lines.append(f"{name} = {value:.6g}\n")
    lines.append("# read current of the selected cell against rbl, rwl at v_read_wordline_v: volts, nA\n")
    for voltage, current in stack:
        if current > 0:
            lines.append(f"read_current = {voltage:.6g} {current:.6g}\n")
    lines.append("# read current against rwl, rbl at vdd: volts, nA\n")
    for voltage, current in gate:
        if current > 0:
            lines.append(f"read_gate = {voltage:.6g} {current:.6g}\n")
    lines.append("# rwl after it crosses 50%: ns, volts\n")
    middle = front["t_clock_to_read_clock_bar_ns"] + front["t_read_wordline_ns"]
    for offset, rwl, _, _ in samples:
        lines.append(f"read_wordline = {offset - middle:.6g} {rwl:.6g}\n")
    return "".join(lines)


def run_model(parameters, directory):
    directory = Path(directory)
    binary = directory.resolve() / "model_read.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "botkeep.sv"),
                               str(ROOT / "model" / "botkeep_read_tb.sv")],
                              capture_output=True, text=True, errors="replace")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    completed = subprocess.run(["vvp", "-n", str(binary), f"+botkeep_params={Path(parameters).resolve()}",
                                f"+zero_word={ZERO_WORD}", f"+one_word={ONE_WORD}"],
                               capture_output=True, text=True, errors="replace", cwd=directory)
    output = completed.stdout + completed.stderr
    (directory / "model_read.log").write_text(output)
    if completed.returncode != 0 or re.search(r"FATAL|ERROR", output):
        raise BenchError(f"vvp failed with {completed.returncode}, see {directory / 'model_read.log'}")
    return output


# COMMAND
def signoff_arguments(parser, argv):
    """The run folder, header, netlist and step divisor of a command bench, from signoff's variables."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--max-step-divisor", type=float,
                        default=float(os.environ.get("SIGNOFF_MAX_STEP_DIVISOR", "1")))
    arguments = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    if arguments.max_step_divisor <= 0:
        parser.error("--max-step-divisor must be positive")
    return arguments


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m botkeep.model_bench",
                                     description="Model read access against the whole macro on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    return signoff_arguments(parser, argv)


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
        header, netlist, divisor = arguments.header, arguments.netlist, arguments.max_step_divisor

        # BLOCKS
        output = run_ngspice(front_deck(header, netlist, divisor), "front", directory)
        front = ngspice_figures(output, FRONT_FIGURES)
        samples = edge_samples(output)
        output = run_ngspice(stack_deck(header, netlist, vdd, front["v_active_read_v"]), "stack", directory)
        stack = read_current_table(output, vdd)
        gate = read_current_table(output, vdd, "read_gate")
        trip = ngspice_figures(output, ["v_sense_trip_v"])["v_sense_trip_v"]
        if not 0 < trip < vdd:
            raise BenchError(f"sense trip {trip} V lies outside the rail")
        test_current = min(current for voltage, current in stack if voltage >= trip)
        loads = column_loads(netlist)
        column = ngspice_figures(
            run_ngspice(column_deck(header, netlist, front, samples, trip, test_current, divisor, loads),
                        "column", directory),
            COLUMN_FIGURES)
        periphery = ngspice_figures(run_ngspice(standby_deck(header, netlist), "standby", directory),
                                    ["periphery_pa_per_bit"])["periphery_pa_per_bit"]
        group = ngspice_figures(run_ngspice(rail_deck(header, netlist), "rail", directory),
                                ["group_pa"])["group_pa"]
        leakage = standby_per_bit(periphery, group)
        for name, value in {**front, **column, "leakage_pa_per_bit": leakage}.items():
            if value <= 0:
                raise BenchError(f"block figure {name} = {value} is not positive")

        # MODEL
        parameters = directory / "botkeep_params.txt"
        parameters.write_text(parameter_text(vdd, arguments.corner, front, samples, column, stack, gate,
                                             trip, leakage))
        model_output = run_model(parameters, directory)
        model = model_access(model_output)
        figures = model_figures(model_output)

        # TRANSISTORS
        transistors = ngspice_figures(run_ngspice(macro_deck(header, netlist, divisor), "macro", directory),
                                      ["t_access_ns"])["t_access_ns"]
        error = error_percent(model, transistors)
    except (BenchError, QcritError, OSError, ValueError, wire_loads.LoadError) as error_text:
        print(f"model_bench: {error_text}", file=sys.stderr)
        return 1
    print(f"t_access_model_ns = {model:.3f}")
    print(f"t_access_transistors_ns = {transistors:.3f}")
    print(f"read_error_pct = {error:.2f}")
    print(f"t_rbl_model_ns = {figures['t_rbl_model_ns']:.3f}")
    print(f"t_rbl_column_ns = {column['t_rbl_transistors_ns']:.3f}")
    print(f"c_rbl_ff = {column['c_read_bitline_ff']:.3f}")
    for line, farads in loads.items():
        print(f"c_wire_{line}_ff = {farads * 1e15:.3f}")
    print(f"v_sense_trip_v = {trip:.4f}")
    print(f"t_write_model_ns = {figures['t_write_model_ns']:.3f}")
    print(f"standby_pa_per_bit_model = {figures['standby_current_a'] / (WORDS * BITS) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
