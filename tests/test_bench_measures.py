import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("generate_benches", ROOT / "scripts" / "generate_benches.py")
benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benches)

BITS = benches.BITS
HIGH = benches.HIGH
SAMPLE = benches.SAMPLE
VDD = 0.6
# Slow edges, so that a wrong threshold moves a crossing by several ns.
RAMP = 40.0

FIRST = 0x00FF
SECOND = 0xFF00


# HELPERS
def timeline(*operations):
    line = benches.Timeline()
    line.standby(1000)
    for operation in operations:
        if operation[0] == "write":
            line.write(operation[1], operation[2])
        else:
            line.read(operation[1])
    return line


def ramp(points, middle, start, end, width=RAMP):
    points += [(middle - width / 2, start), (middle + width / 2, end)]


def clock(line, supply):
    return [(time, level * supply) for time, level in line.points["clk"]]


def outputs(line, supply=VDD, access=120.0, driven=None, delays=None, heights=None):
    """q0..q15 taking each read's word at its edge plus an access time.

    driven maps a read to the word on q in place of the expected one, delays maps (read, bit) to
    that bit's access time (None for a bit that never moves), heights maps (read, bit) to the
    fraction of the supply that a rising bit reaches.
    """
    driven = driven or {}
    delays = delays or {}
    heights = heights or {}
    points = {bit: [(0.0, 0.0)] for bit in range(BITS)}
    state = [0] * BITS
    fraction = [0.0] * BITS
    for k, (edge, _, expected, _) in enumerate(line.reads):
        word = driven.get(k, expected)
        if word is None:
            continue
        for bit in range(BITS):
            value = (word >> bit) & 1
            delay = delays.get((k, bit), access)
            if value == state[bit] or delay is None:
                continue
            target = value * heights.get((k, bit), 1.0)
            ramp(points[bit], edge + delay, fraction[bit] * supply, target * supply)
            state[bit] = value
            fraction[bit] = target
    return {f"q{bit}": sorted(points[bit]) for bit in range(BITS)}


def sources(waveforms):
    lines = []
    for node, points in waveforms.items():
        text = " ".join(f"{time:.3f}n {level:.6f}" for time, level in points)
        lines.append(f"v{node} {node} 0 pwl({text})\nr{node} {node} 0 1Meg\n")
    return "".join(lines)


def run_deck(folder, stop, waveforms, measures, supply=VDD, subckts=""):
    deck = (f"* synthetic bench\nvdd vdd 0 {supply}\n{sources(waveforms)}{subckts}"
            f".tran 1n {stop:.0f}n 0 1n\n.control\nset num_threads=1\nrun\n"
            "let level = v(vdd)[length(v(vdd)) - 1]\n"
            f"{measures}.endc\n.end\n")
    path = folder / "bench.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=60)


def figures(completed):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE)}


def trouble(completed):
    """The lines by which ngspice owns up to a failed command or measure."""
    text = completed.stdout + completed.stderr
    return [line for line in text.splitlines() if re.search(r"\berror\b|failed!", line, re.IGNORECASE)]


def clean_figures(completed):
    assert completed.returncode == 0, completed.stderr
    assert trouble(completed) == []
    return figures(completed)


def failed(completed, figure):
    return completed.returncode != 0 or bool(trouble(completed)) or figure not in figures(completed)


def run_reads(folder, line, measures, supply=VDD, **options):
    waveforms = {"clk": clock(line, supply)} | outputs(line, supply, **options)
    return run_deck(folder, line.finish(), waveforms, measures, supply)


# BIT CHECKS
def test_right_words_give_no_errors(tmp_path):
    line = timeline(("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 3), ("read", 2))
    values = clean_figures(run_reads(tmp_path, line, benches.bit_checks(line)))
    # the read of the unwritten word is not checked
    assert values["bits_checked"] == 2 * BITS
    assert values["bit_errors"] == 0


@pytest.mark.parametrize("flips, errors", [
    ({0: 1 << 12}, 1),
    ({1: 1 << 3}, 1),
    ({0: 1 << 3}, 1),
    ({0: 0x0005, 1: 0x8000}, 3),
])
def test_wrong_bits_are_counted(tmp_path, flips, errors):
    # read 0 expects FIRST, so bit 12 there rises where 0 is expected and bit 3 stays low where 1 is
    line = timeline(("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 2))
    driven = {k: line.reads[k][2] ^ mask for k, mask in flips.items()}
    values = clean_figures(run_reads(tmp_path, line, benches.bit_checks(line), driven=driven))
    assert values["bits_checked"] == 2 * BITS
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("delay, errors", [(SAMPLE - 10, 0), (SAMPLE + 10, 1), (None, 1)])
def test_bit_is_judged_at_the_sample_time(tmp_path, delay, errors):
    line = timeline(("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 2))
    values = clean_figures(run_reads(tmp_path, line, benches.bit_checks(line), delays={(1, 9): delay}))
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("height, errors", [(0.56, 0), (0.44, 1)])
def test_bit_is_judged_at_half_the_supply(tmp_path, height, errors):
    # 0.44 of 0.75 V is above 0.3 V, so a threshold fixed at half of 0.6 V would pass it
    line = timeline(("write", 1, FIRST), ("read", 1))
    measures = benches.bit_checks(line)
    values = clean_figures(run_reads(tmp_path, line, measures, supply=0.75, heights={(0, 4): height}))
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("broken", [False, True])
def test_missing_output_fails(tmp_path, broken):
    line = timeline(("write", 1, FIRST), ("read", 1))
    waveforms = {"clk": clock(line, VDD)} | outputs(line)
    if broken:
        del waveforms["q5"]
    completed = run_deck(tmp_path, line.finish(), waveforms, benches.bit_checks(line))
    if broken:
        assert any("q5" in text for text in trouble(completed))
    else:
        assert clean_figures(completed)["bit_errors"] == 0


def test_sample_time_keeps_its_digits_on_a_long_timeline():
    line = benches.Timeline()
    line.standby(10_000_000)
    line.write(1, FIRST)
    line.read(1)
    edge = line.reads[0][0]
    times = {float(time) for time in re.findall(r" at=(\S+)n", benches.bit_checks(line))}
    assert times == {edge + SAMPLE}


# ACCESS TIME
ALTERNATING = (("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 2), ("read", 1))


@pytest.mark.parametrize("supply", [VDD, 0.75])
def test_access_time_of_a_known_delay(tmp_path, supply):
    line = timeline(*ALTERNATING)
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line), supply=supply))
    assert abs(values["t_access_ns"] - 120) < 1


@pytest.mark.parametrize("first, second", [(80, 150), (150, 80)])
def test_access_time_is_the_slowest_read(tmp_path, first, second):
    line = timeline(*ALTERNATING)
    delays = {(k, bit): delay for k, delay in ((1, first), (2, second)) for bit in range(BITS)}
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line), delays=delays))
    assert abs(values["t_access_ns"] - 150) < 1


@pytest.mark.parametrize("slow", [0, 7, 8, 15])
def test_access_time_is_the_slowest_bit(tmp_path, slow):
    # in read 1 bits 0 to 7 fall and bits 8 to 15 rise
    line = timeline(*ALTERNATING)
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line), access=80,
                                     delays={(1, slow): 150}))
    assert abs(values["t_access_ns"] - 150) < 1


def test_first_read_is_not_timed(tmp_path):
    # q held nothing known before read 0, so its slow bits do not count
    line = timeline(*ALTERNATING)
    delays = {(0, bit): 300 for bit in range(BITS)}
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line), delays=delays))
    assert abs(values["t_access_ns"] - 120) < 1


def test_steady_bits_are_not_timed(tmp_path):
    line = timeline(("write", 1, FIRST), ("write", 2, 0x0F0F), ("read", 1), ("read", 2))
    waveforms = {"clk": clock(line, VDD)} | outputs(line)
    # bit 0 stays high through read 1 but dips below half the supply 300 ns after its edge
    edge = line.reads[1][0]
    ramp(waveforms["q0"], edge + 300, VDD, 0)
    ramp(waveforms["q0"], edge + 400, 0, VDD)
    waveforms["q0"].sort()
    completed = run_deck(tmp_path, line.finish(), waveforms, benches.access_checks(line))
    assert abs(clean_figures(completed)["t_access_ns"] - 120) < 1


def test_only_the_chosen_reads_are_timed(tmp_path):
    line = timeline(*ALTERNATING)
    delays = {(k, bit): delay for k, delay in ((1, 150), (2, 80)) for bit in range(BITS)}
    measures = benches.access_checks(line, reads={2})
    values = clean_figures(run_reads(tmp_path, line, measures, delays=delays))
    assert abs(values["t_access_ns"] - 80) < 1


@pytest.mark.parametrize("fault", [None, "still", "absent", "clock"])
def test_broken_read_gives_no_valid_access_time(tmp_path, fault):
    # A failed meas leaves the figure at its last value, so ngspice's own messages must show it.
    line = timeline(*ALTERNATING)
    waveforms = {"clk": clock(line, VDD)} | outputs(line, access=80, delays={(2, 3): 150})
    if fault == "still":
        waveforms |= outputs(line, access=80, delays={(2, 3): None})
    elif fault == "absent":
        del waveforms["q3"]
    elif fault == "clock":
        waveforms["clk"] = [(0.0, 0.0)]
    completed = run_deck(tmp_path, line.finish(), waveforms, benches.access_checks(line))
    if fault is None:
        assert abs(clean_figures(completed)["t_access_ns"] - 150) < 1
    else:
        assert failed(completed, "t_access_ns")
        assert any(re.search(r"cross2_q3|edge\d", text) for text in trouble(completed))


@pytest.mark.parametrize("operations, reads", [
    ((("write", 1, FIRST), ("read", 1)), None),
    ((("write", 1, FIRST), ("read", 1), ("read", 1)), None),
    ((("write", 1, FIRST), ("write", 2, FIRST), ("read", 1), ("read", 2)), None),
    ((("read", 4), ("read", 5)), None),
    ((("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 2)), {0}),
])
def test_access_time_without_a_changing_bit_is_refused(operations, reads):
    with pytest.raises(ValueError):
        benches.access_checks(timeline(*operations), reads=reads)


# PRECHARGE GAP
WORDLINE_LAG = 30.0
SLOW = 60.0


def macro(line, gaps, supply=VDD, absent=None):
    """xmacro with a write wordline per written address and pchb, gaps in write order."""
    lines = {f"wwl{address}": [(0.0, 0.0)] for _, address, _ in line.writes}
    lines["pchb"] = [(0.0, 0.0)]
    operations = sorted([(edge, "write", address) for edge, address, _ in line.writes]
                        + [(edge, "read", address) for edge, address, _, _ in line.reads])
    gaps = iter(gaps)
    for edge, kind, address in operations:
        ramp(lines["pchb"], edge + 20, 0, supply)
        low = edge + HIGH + WORDLINE_LAG
        if kind == "write":
            ramp(lines[f"wwl{address}"], edge + 40, 0, supply, width=20)
            ramp(lines[f"wwl{address}"], low, supply, 0, width=20)
            low += next(gaps)
        ramp(lines["pchb"], low, supply, 0, width=SLOW)
    lines.pop(absent, None)
    return f".subckt fake_macro vdd\n{sources(lines)}.ends\nxmacro vdd fake_macro\n"


def run_gap(folder, line, gaps, absent=None):
    return run_deck(folder, line.finish(), {"clk": clock(line, VDD)}, benches.precharge_gap(line),
                    subckts=macro(line, gaps, absent=absent))


GAP_OPERATIONS = (("write", 2, FIRST), ("read", 2), ("write", 9, SECOND), ("read", 9))


@pytest.mark.parametrize("gaps, least", [((25,), 25), ((-10,), -10), ((30, 10), 10), ((10, 30), 10)])
def test_precharge_gap_of_known_delays(tmp_path, gaps, least):
    line = timeline(*GAP_OPERATIONS[:2 * len(gaps)])
    values = clean_figures(run_gap(tmp_path, line, gaps))
    assert abs(values["precharge_gap_ns"] - least) < 1


@pytest.mark.parametrize("absent", [None, "wwl9", "pchb"])
def test_missing_macro_node_fails(tmp_path, absent):
    line = timeline(*GAP_OPERATIONS)
    completed = run_gap(tmp_path, line, (30, 10), absent=absent)
    if absent is None:
        assert abs(clean_figures(completed)["precharge_gap_ns"] - 10) < 1
    else:
        assert failed(completed, "precharge_gap_ns")
        assert any(absent in text for text in trouble(completed))


# WRITE TIME AND RESTORE
ROW = 7


def write_timeline():
    # the operations of write_bench
    line = benches.Timeline()
    line.standby(1000)
    line.write(ROW, 0x0000)
    line.write(ROW, 0xFFFF)
    line.write(ROW, 0x0000)
    line.read(ROW)
    return line


def write_measures(line):
    # write_bench types these measures inline, so we cut them out of its deck
    text = benches.write_bench()
    measures = text[text.index("\n* WRITE TIME AND RESTORE\n"):text.index("\n* READ BACK\n")]
    for k, (edge, _, _) in enumerate(line.writes[1:], start=1):
        assert f"meas tran edge{k} when v(clk)=0.5*level rise=1 td={edge - 50:.1f}n\n" in measures
    assert f"v(xmacro.xarray.q_{ROW}_0)" in measures
    return measures


def cells(line, timing, supply=VDD, absent=None):
    """xmacro.xarray with the row's q and qb, timing mapping (write, bit) to (flip, restore)."""
    nodes = {}
    for bit in range(BITS):
        nodes[f"q_{ROW}_{bit}"] = [(0.0, supply)]
        nodes[f"qb_{ROW}_{bit}"] = [(0.0, 0.0)]
    state = 0xFFFF
    for k, (edge, _, data) in enumerate(line.writes):
        for bit in range(BITS):
            value = (data >> bit) & 1
            flip, restore = timing(k, bit)
            if value == (state >> bit) & 1 or flip is None:
                continue
            high, low = (f"q_{ROW}_{bit}", f"qb_{ROW}_{bit}")[::1 if value else -1]
            # both nodes pass half the supply together at the flip
            nodes[high] += [(edge + flip - 20, 0.0), (edge + flip, supply / 2),
                            (edge + restore, 0.9 * supply), (edge + restore + 20, supply)]
            nodes[low] += [(edge + flip - 20, supply), (edge + flip, supply / 2),
                           (edge + flip + 20, 0.0)]
            state ^= 1 << bit
    nodes.pop(absent, None)
    return (f".subckt fake_array vdd\n{sources(nodes)}.ends\n"
            ".subckt fake_macro vdd\nxarray vdd fake_array\n.ends\nxmacro vdd fake_macro\n")


def run_write(folder, timing, absent=None):
    line = write_timeline()
    return run_deck(folder, line.finish(), {"clk": clock(line, VDD)}, write_measures(line),
                    subckts=cells(line, timing, absent=absent))


def test_write_and_restore_of_known_delays(tmp_path):
    # the first write only sets the row up, so its slow flip is not counted
    def timing(k, bit):
        return (400, 450) if k == 0 else (100, 250)
    values = clean_figures(run_write(tmp_path, timing))
    assert abs(values["t_write_ns"] - 100) < 1
    assert abs(values["t_restore_ns"] - 250) < 1


@pytest.mark.parametrize("slow_write, slow_bit", [(1, 0), (1, 15), (2, 0), (2, 15)])
def test_write_and_restore_are_the_slowest(tmp_path, slow_write, slow_bit):
    def timing(k, bit):
        if (k, bit) == (slow_write, slow_bit):
            return 140, 300
        # flip and restore slowest on different cells, so the two figures are taken apart
        if (k, bit) == (3 - slow_write, 15 - slow_bit):
            return 60, 330
        return 60, 180
    values = clean_figures(run_write(tmp_path, timing))
    assert abs(values["t_write_ns"] - 140) < 1
    assert abs(values["t_restore_ns"] - 330) < 1


@pytest.mark.parametrize("fault", [None, "stuck", "absent"])
def test_broken_write_gives_no_valid_write_time(tmp_path, fault):
    def timing(k, bit):
        if fault == "stuck" and (k, bit) == (2, 5):
            return None, None
        return (140, 300) if (k, bit) == (2, 5) else (60, 180)
    completed = run_write(tmp_path, timing, absent=f"qb_{ROW}_5" if fault == "absent" else None)
    if fault is None:
        assert abs(clean_figures(completed)["t_write_ns"] - 140) < 1
    else:
        assert failed(completed, "t_write_ns")
        assert any(re.search(r"(flip|restore|split)\d_5|_5\b", text) for text in trouble(completed))
