import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from ngspice_output import clean_figures, figures, trouble

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("generate_benches", ROOT / "scripts" / "generate_benches.py")
benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benches)

BITS = benches.BITS
WORDS = benches.WORDS
HIGH = benches.HIGH
PERIOD = benches.PERIOD
SAMPLE = benches.SAMPLE
WAKE = benches.WAKE
INITIAL = benches.INITIAL
VDD = 0.6
# Slow edges, so that a wrong threshold moves a crossing by several ns.
RAMP = 40.0

FIRST = 0x00FF
SECOND = 0xFF00


# HELPERS
def timeline(*operations):
    line = benches.Timeline()
    for operation in operations:
        if operation[0] == "write":
            line.write(operation[1], operation[2])
        elif operation[0] == "idle":
            line.idle(*operation[1:])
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
    state = [(benches.INITIAL_OUTPUT >> bit) & 1 for bit in range(BITS)]
    fraction = [float(value) for value in state]
    for bit in range(BITS):
        points[bit] = [(0.0, fraction[bit] * supply)]
    for k, (edge, _, expected, _) in enumerate(line.reads):
        word = driven.get(k, expected)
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


def run_deck(folder, stop, waveforms, measures, supply=VDD, subckts="", tran=None):
    tran = tran or f".tran 1n {stop:.0f}n 0 1n\n"
    deck = (f"* synthetic bench\nvdd vdd 0 {supply}\n{sources(waveforms)}{subckts}"
            f"{tran}.control\nset num_threads=1\nrun\n"
            "let level = v(vdd)[length(v(vdd)) - 1]\n"
            f"{measures}.endc\n.end\n")
    path = folder / "bench.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=120)


def failed(completed, figure):
    return completed.returncode != 0 or bool(trouble(completed)) or figure not in figures(completed)


def run_reads(folder, line, measures, supply=VDD, **options):
    waveforms = {"clk": clock(line, supply)} | outputs(line, supply, **options)
    return run_deck(folder, line.finish(), waveforms, measures, supply)


# TIMELINE
def test_memory_starts_with_the_initial_words():
    line = timeline(("write", 1, FIRST), ("read", 1), ("read", 3))
    assert line.reads[1][2] == INITIAL[3]
    assert line.reads[0][3] == benches.INITIAL_OUTPUT
    assert len(set(INITIAL)) == WORDS
    assert all(bin(word).count("1") == BITS // 2 for word in INITIAL)


def test_idle_cycles_neither_write_nor_read():
    line = timeline(("write", 1, FIRST), ("read", 1), ("idle", True, 2, SECOND), ("idle", False, 3),
                    ("read", 2))
    assert line.memory[2] == INITIAL[2]
    assert [address for _, address, _, _ in line.reads] == [1, 2]
    # the read after idle cycles still starts from the word read before them
    assert line.reads[1][3] == FIRST


def level_at(line, name, time):
    """Input level of the timeline at a time, between its edges."""
    level = 0
    for point, value in line.points[name]:
        if point <= time:
            level = value
    return level


@pytest.mark.parametrize("idles", [1, 2, 3, 10, 40])
def test_idle_cycles_at_any_count_need_no_wake_up(idles):
    line = timeline(("write", 1, FIRST), ("read", 1), *[("idle", True, 2, SECOND)] * idles, ("read", 2))
    assert line.reads[1][0] == line.reads[0][0] + (idles + 1) * PERIOD
    # every idle cycle has its clock edge with ce low, and sleep stays low
    for k in range(1, idles + 1):
        assert level_at(line, "clk", line.reads[0][0] + k * PERIOD + 10) == 1
        assert level_at(line, "ce", line.reads[0][0] + k * PERIOD) == 0
    assert line.points["sleep"] == [(0.0, 0)]


def test_first_edge_waits_for_the_wake_up():
    line = timeline(("write", 1, FIRST))
    assert line.writes[0][0] == benches.START + WAKE - benches.WAKE_MARGIN
    assert level_at(line, "ce", benches.START + benches.EDGE) == 1


def test_idle_cycle_needs_a_running_clock():
    with pytest.raises(ValueError):
        timeline(("idle", True, 2, SECOND))
    line = timeline(("write", 1, FIRST))
    line.stop()
    with pytest.raises(ValueError):
        line.idle(True, 2, SECOND)


def test_bit_checks_without_a_read_are_refused():
    with pytest.raises(ValueError):
        benches.bit_checks(timeline(("write", 1, FIRST)))


def test_idle_window_runs_from_the_sample_to_the_next_access():
    line = timeline(("write", 1, FIRST), ("read", 1), ("idle", True, 2, SECOND), ("idle", True, 2, 0),
                    ("read", 2))
    assert line.idle_windows == [(line.reads[0][0] + SAMPLE, line.reads[1][0], FIRST)]


def edges_between(line, start, stop):
    """Rising clock edges strictly between two times."""
    points = line.points["clk"]
    return [time + benches.EDGE / 2 for (time, before), (end, after) in zip(points, points[1:])
            if before == 0 and after == 1 and end - time == benches.EDGE and start < time + benches.EDGE / 2 < stop]


@pytest.mark.parametrize("clock", ["low", "high", "running"])
def test_sleep_drives_the_clock_and_the_pin(clock):
    line = timeline(("write", 1, FIRST), ("read", 1))
    line.sleep(20_000, clock=clock, moving=(2, SECOND))
    line.read(2)
    entry, exit_time, wake, kind = line.sleeps[0]
    edge = line.reads[1][0]
    assert kind == clock
    assert level_at(line, "sleep", entry + 20) == 1 and level_at(line, "sleep", exit_time + 20) == 0
    middle = (entry + exit_time) / 2
    # ce and we ask for a write to word 2 through the sleep, which must not happen
    assert level_at(line, "ce", middle) == 1 and level_at(line, "we", middle) == 1
    assert line.memory[2] == INITIAL[2]
    assert WAKE - benches.WAKE_MARGIN <= edge - wake
    if clock == "low":
        assert wake == exit_time
        assert all(level_at(line, "clk", time) == 0 for time in range(int(entry), int(edge - 10), 50))
    elif clock == "high":
        # sleep falls with clk still high and ce and we high; the macro wakes when clk falls
        assert wake == exit_time + PERIOD
        assert level_at(line, "clk", middle) == 1 and level_at(line, "clk", exit_time + 20) == 1
        assert level_at(line, "ce", exit_time + 20) == 1 and level_at(line, "we", exit_time + 20) == 1
        assert level_at(line, "clk", wake + 20) == 0
        assert all(level_at(line, "clk", time) == 0 for time in range(int(wake + 20), int(edge - 10), 50))
    else:
        # the clock runs through the sleep and the wake-up, with ce low from the exit on
        assert len(edges_between(line, entry, exit_time)) >= 15
        wake_edges = edges_between(line, exit_time, edge)
        assert wake_edges and all(level_at(line, "ce", time) == 0 for time in wake_edges)
        assert edge - wake < WAKE + PERIOD
    # ce falls a hold time after the last access edge, before sleep acts
    assert level_at(line, "ce", line.reads[0][0] + 2 * HOLD_TIME) == 0


HOLD_TIME = benches.HOLD


def test_sleep_after_a_write_edge_lands_in_its_high_phase():
    line = timeline(("write", 4, FIRST))
    line.sleep(10_000, after_write_edge=True)
    entry = line.sleeps[0][0]
    assert entry == line.writes[0][0] + benches.SLEEP_AFTER_EDGE
    assert level_at(line, "clk", entry + 5) == 1
    with pytest.raises(ValueError):
        timeline(("write", 4, FIRST), ("read", 4)).sleep(10_000, after_write_edge=True)


def test_sleep_after_a_read_edge_acts_when_the_long_high_phase_ends():
    line = timeline(("write", 5, 0xFFFF), ("read", 3))
    line.read(5, high=8_000)
    line.sleep(8_000, after_read_edge=True)
    line.read(3)
    edge = line.reads[1][0]
    entry, exit_time, wake, kind = line.sleeps[0]
    assert entry == edge + benches.SLEEP_AFTER_EDGE
    assert level_at(line, "clk", entry + 5) == 1 and level_at(line, "clk", edge + 7_900) == 1
    # the latch passes sleep when clk falls, and the sleep lasts its duration from there
    assert exit_time == wake == edge + 8_000 + 8_000
    assert kind == "low"
    # q must hold the ones from the end of the long read until the next access
    assert line.idle_windows == [(edge + 8_000 - 20, line.reads[2][0], 0xFFFF)]
    with pytest.raises(ValueError):
        timeline(("read", 5), ("write", 4, FIRST)).sleep(8_000, after_read_edge=True)


def test_sleep_left_inside_a_long_high_phase_wakes_when_clk_falls():
    line = timeline(("write", 1, FIRST), ("read", 1))
    line.sleep(8_000, exit_high=2_000)
    line.read(2)
    entry, exit_time, wake, kind = line.sleeps[0]
    rising = edges_between(line, entry, exit_time)
    assert len(rising) == 1
    assert exit_time == rising[0] + HOLD_TIME
    assert level_at(line, "clk", exit_time + 20) == 1 and level_at(line, "clk", wake - 20) == 1
    assert level_at(line, "clk", wake + 20) == 0
    assert wake == rising[0] + 2_000
    assert line.reads[1][0] == wake + WAKE - benches.WAKE_MARGIN
    for clock, high in (("high", 2_000), ("running", 2_000), ("low", 100)):
        with pytest.raises(ValueError):
            timeline(("write", 1, FIRST)).sleep(8_000, clock=clock, exit_high=high)


@pytest.mark.parametrize("wake_time", [WAKE / 2, WAKE - benches.WAKE_MARGIN])
def test_first_edge_after_a_wake_keeps_the_setup_time(wake_time):
    line = timeline(("write", 1, FIRST), ("read", 1))
    line.sleep(8_000, wake_time=wake_time)
    line.write(2, SECOND)
    wake = line.sleeps[0][2]
    edge = line.writes[1][0]
    assert edge == wake + wake_time
    changes = [time for time, level in line.points["ce"] if time > wake and level == 0]
    assert changes and edge - min(changes) >= PERIOD - HOLD_TIME


def test_unknown_clock_in_sleep_is_refused():
    with pytest.raises(ValueError):
        timeline(("write", 4, FIRST)).sleep(10_000, clock="stopped")


def test_long_read_keeps_clk_high_and_samples_at_its_end():
    line = timeline(("write", 4, FIRST), ("read", 4))
    line.read(4, high=20_000)
    line.read(4)
    edge = line.reads[1][0]
    assert level_at(line, "clk", edge + 19_000) == 1 and level_at(line, "clk", edge + 20_100) == 0
    assert line.samples[1] == edge + 20_000 - 20
    # the next edge keeps a whole low phase after the long high one
    assert line.reads[2][0] == edge + 20_000 + PERIOD - HIGH
    with pytest.raises(ValueError):
        line.read(4, high=100)


def test_pattern_bench_runs_every_case():
    text = benches.pattern_bench()
    assert "idle_output_errors" in text
    assert "least_cell_split_v" in text
    # windows: two idle cycles, three idle cycles, and the four sleeps
    windows = re.search(r"set idle_ends = \( (.*) \)", text).group(1).split()
    assert len(windows) == 6
    assert "vact_before_wake_v" in text
    clk = re.search(r"vsource_clk \S+ 0 pwl\((.*)\)", text).group(1).split()
    levels = [(float(clk[k][:-1]), clk[k + 1]) for k in range(0, len(clk), 2)]
    longest_high = max(levels[k + 1][0] - levels[k][0] for k in range(len(levels) - 1)
                       if levels[k][1] == "{vdd}" and levels[k + 1][1] == "{vdd}")
    assert longest_high > benches.SLEEP - PERIOD
    sleep = re.search(r"vsource_sleep \S+ 0 pwl\((.*)\)", text).group(1).split()
    assert len(sleep) == 2 + 4 * 8
    assert "held_output_errors" in text


def source_points(text, name):
    values = re.search(rf"vsource_{name} \S+ 0 pwl\((.*)\)", text).group(1).split()
    return [(float(values[k][:-1]), values[k + 1] == "{vdd}") for k in range(0, len(values), 2)]


def rising_edges(points):
    return [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:]) if not low and high]


def test_wake_half_bench_gives_its_first_edge_half_the_stated_time():
    text = benches.wake_half_bench()
    sleep = source_points(text, "sleep")
    fall = [(start + end) / 2 for (start, high), (end, low) in zip(sleep, sleep[1:]) if high and not low][-1]
    first = min(edge for edge in rising_edges(source_points(text, "clk")) if edge > fall)
    assert first - fall == pytest.approx(WAKE / 2 - benches.EDGE / 2, abs=0.1)
    assert 'echo "t_wake_ns = 1000"' in text


def test_hold_one_bench_holds_clk_high_for_its_long_read():
    text = benches.hold_one_bench()
    clk = source_points(text, "clk")
    longest = max(end - start for (start, high), (end, _) in zip(clk, clk[1:]) if high)
    assert longest == pytest.approx(benches.HOLD_ONE_HIGH - benches.EDGE, abs=0.1)
    assert "rbl_droop_last20_mv" in text


# WRITTEN START
def array_names():
    return set(re.findall(r"\b(qb?_\d+_\d+)\b", (ROOT / "spice" / "botkeep_array.sp").read_text()))


def test_initial_conditions_name_every_cell_and_keeper():
    text = benches.initial_conditions()
    named = set(re.findall(r"v\(xmacro\.xarray\.(\w+)\)", text))
    assert named == array_names() | {"vcell"}
    assert len(named) == 2 * WORDS * BITS + 1
    assert re.search(r"^xheader_\d+ vcell ", (ROOT / "spice" / "botkeep_array.sp").read_text(), re.MULTILINE)
    assert "q_bar" in (ROOT / "spice" / "botkeep_sense.sp").read_text()
    assert set(re.findall(r"v\(xmacro\.xsense(\d+)\.q_bar\)", text)) == {str(bit) for bit in range(BITS)}


def fake_array(values=None, absent=None, caps=False):
    """xmacro.xarray with every q and qb; values maps (row, bit) to (q, qb) waveforms."""
    values = values or {}
    lines = [".subckt fake_array vdd\n"]
    for row in range(WORDS):
        for bit in range(BITS):
            for side in ("q", "qb"):
                node = f"{side}_{row}_{bit}"
                if node == absent:
                    continue
                if caps:
                    lines.append(f"c{node} {node} 0 1p\nr{node} {node} 0 1G\n")
                    continue
                one = (INITIAL[row] >> bit) & 1
                default = [(0.0, VDD if one == (side == "q") else 0.0)]
                points = values.get((row, bit), {}).get(side, default)
                text = " ".join(f"{time:.3f}n {level:.6f}" for time, level in points)
                lines.append(f"v{node} {node} 0 pwl({text})\n")
    if caps:
        lines.append("cvcell vcell 0 1p\nrvcell vcell 0 1G\n")
    lines.append(".ends\n")
    return "".join(lines)


def test_initial_conditions_write_every_cell(tmp_path):
    # capacitors keep the initial voltages, so a short run reads back what the deck sets
    subckts = (fake_array(caps=True) + ".subckt fake_sense\ncq_bar q_bar 0 1p\nrq_bar q_bar 0 1G\n.ends\n"
               + ".subckt fake_macro vdd\nxarray vdd fake_array\n"
               + "".join(f"xsense{bit} fake_sense\n" for bit in range(BITS)) + ".ends\nxmacro vdd fake_macro\n"
               + "".join(f"cq{bit} q{bit} 0 1p\nrq{bit} q{bit} 0 1G\n" for bit in range(BITS))
               + benches.initial_conditions().replace("{vdd}", str(VDD)))
    measures = (
        "foreach row " + " ".join(str(row) for row in range(WORDS)) + "\n"
        "  foreach bit " + " ".join(str(bit) for bit in range(BITS)) + "\n"
        "    meas tran cell{$row}_$bit find v(xmacro.xarray.q_{$row}_$bit) at=1n\n"
        "    meas tran bar{$row}_$bit find v(xmacro.xarray.qb_{$row}_$bit) at=1n\n"
        "    let value = cell{$row}_$bit\n    let other = bar{$row}_$bit\n"
        "    echo \"cell_{$row}_$bit = $&value\"\n    echo \"bar_{$row}_$bit = $&other\"\n"
        "  end\nend\n"
        "foreach bit " + " ".join(str(bit) for bit in range(BITS)) + "\n"
        "  meas tran output$bit find v(q$bit) at=1n\n"
        "  meas tran keeper$bit find v(xmacro.xsense{$bit}.q_bar) at=1n\n"
        "  let value = output$bit\n  let other = keeper$bit\n"
        "  echo \"output_$bit = $&value\"\n  echo \"keeper_$bit = $&other\"\n"
        "end\n"
        "meas tran rail find v(xmacro.xarray.vcell) at=1n\necho \"rail = $&rail\"\n")
    # the benches run with uic, which takes node voltages from .ic without an operating point
    values = clean_figures(run_deck(tmp_path, 2, {}, measures, subckts=subckts, tran=".tran 0.1n 2n 0 0.1n uic\n"))
    for row in range(WORDS):
        for bit in range(BITS):
            one = (INITIAL[row] >> bit) & 1
            assert abs(values[f"cell_{row}_{bit}"] - VDD * one) < 0.01
            assert abs(values[f"bar_{row}_{bit}"] - VDD * (1 - one)) < 0.01
    for bit in range(BITS):
        one = (benches.INITIAL_OUTPUT >> bit) & 1
        assert abs(values[f"output_{bit}"] - VDD * one) < 0.01
        assert abs(values[f"keeper_{bit}"] - VDD * (1 - one)) < 0.01
    assert abs(values["rail"] - VDD) < 0.01


# The ring's dummies are unpowered, so no bench gives their nodes a state.
def test_no_bench_sets_the_unpowered_ring():
    assert len(re.findall(r"^xdummy_\S+ (?:vss ){5}dummy_q_\S+ dummy_qb_\S+ vcell vdd vss botkeep_dummy$",
                          (ROOT / "spice" / "botkeep_array.sp").read_text(), re.MULTILINE)) == 68
    for name, build in benches.BENCHES.items():
        assert "dummy_" not in build(), name


# LEAST SPLIT
def split_macro(values=None, absent=None):
    return fake_array(values, absent) + ".subckt fake_macro vdd\nxarray vdd fake_array\n.ends\nxmacro vdd fake_macro\n"


def balanced(level_q, level_qb):
    """q and qb written until 90 ns, then at the given levels from 100 ns on."""
    return {"q": [(0.0, VDD), (90.0, VDD), (100.0, level_q)], "qb": [(0.0, 0.0), (90.0, 0.0), (100.0, level_qb)]}


def run_split(folder, times, values=None, absent=None):
    return run_deck(folder, 600, {}, benches.split_checks(times), subckts=split_macro(values, absent))


def test_least_split_of_a_written_array(tmp_path):
    values = clean_figures(run_split(tmp_path, [300.0]))
    assert abs(values["least_cell_split_v"] - VDD) < 1e-3


@pytest.mark.parametrize("cells", [((0, 0), (15, 15)), ((15, 15), (0, 0)), ((3, 12), (12, 3))])
def test_least_split_is_the_smallest_cell(tmp_path, cells):
    small, larger = cells
    values = {small: balanced(0.4, 0.2), larger: balanced(0.45, 0.15)}
    assert abs(clean_figures(run_split(tmp_path, [300.0], values))["least_cell_split_v"] - 0.2) < 1e-3


def test_least_split_takes_the_magnitude(tmp_path):
    # qb above q by 0.25 V is a split of 0.25, not a negative one
    values = {(4, 4): balanced(0.1, 0.35), (5, 5): balanced(0.45, 0.15)}
    assert abs(clean_figures(run_split(tmp_path, [300.0], values))["least_cell_split_v"] - 0.25) < 1e-3


@pytest.mark.parametrize("time, least", [(50.0, VDD), (300.0, 0.1)])
def test_least_split_is_judged_at_its_time(tmp_path, time, least):
    # the cell closes to 0.1 V at 100 ns, so a split judged before then sees the full written state
    values = {(7, 9): balanced(0.35, 0.25)}
    assert abs(clean_figures(run_split(tmp_path, [time], values))["least_cell_split_v"] - least) < 2e-3


@pytest.mark.parametrize("times", [(50.0, 300.0), (300.0, 50.0)])
def test_least_split_over_two_times(tmp_path, times):
    values = {(7, 9): balanced(0.35, 0.25)}
    assert abs(clean_figures(run_split(tmp_path, list(times), values))["least_cell_split_v"] - 0.1) < 2e-3


@pytest.mark.parametrize("absent", ["q_0_0", "qb_9_14", "q_15_15"])
def test_least_split_with_a_missing_cell_fails(tmp_path, absent):
    completed = run_split(tmp_path, [300.0], absent=absent)
    assert failed(completed, "least_cell_split_v")
    assert any(absent in text for text in trouble(completed))


# CELLS THAT LOST THEIR DATA
def flipped(row, bit, split):
    """A cell written at its initial bit until 90 ns, then split the other way by split V from 100 ns."""
    one = (INITIAL[row] >> bit) & 1
    high, low = (VDD, 0.0) if one else (0.0, VDD)
    middle = VDD / 2
    late = (middle - split / 2, middle + split / 2) if one else (middle + split / 2, middle - split / 2)
    return {"q": [(0.0, high), (90.0, high), (100.0, late[0])], "qb": [(0.0, low), (90.0, low), (100.0, late[1])]}


def run_hold(folder, times, words=INITIAL, values=None, absent=None):
    return run_deck(folder, 600, {}, benches.hold_checks(times, words), subckts=split_macro(values, absent))


def test_held_array_loses_nothing(tmp_path):
    values = clean_figures(run_hold(tmp_path, [50.0, 300.0]))
    assert values["cells_lost"] == 0
    assert values["least_held_v"] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("times", [(50.0, 300.0), (300.0, 50.0)])
def test_lost_cells_are_counted_at_their_time(tmp_path, times):
    # two cells flip at 100 ns, by 0.4 and 0.2 V, and a third closes to 0.1 V without flipping
    cells = {(0, 0): flipped(0, 0, 0.4), (15, 15): flipped(15, 15, 0.2), (7, 9): flipped(7, 9, -0.1)}
    values = clean_figures(run_hold(tmp_path, list(times), values=cells))
    late = 1 + times.index(300.0)
    assert values[f"cells_lost_{late}"] == 2
    assert values[f"cells_lost_{3 - late}"] == 0
    assert values["cells_lost"] == 2
    assert values["least_held_v"] == pytest.approx(-0.4, abs=2e-3)


def test_closing_cell_is_held(tmp_path):
    values = clean_figures(run_hold(tmp_path, [300.0], values={(7, 9): flipped(7, 9, -0.1)}))
    assert values["cells_lost"] == 0
    assert values["least_held_v"] == pytest.approx(0.1, abs=2e-3)


def test_cells_are_judged_against_the_given_words(tmp_path):
    # row 4 held at its initial word is lost against that word's complement, in both directions
    words = list(INITIAL)
    words[4] ^= 0xFFFF
    values = clean_figures(run_hold(tmp_path, [300.0], words=words))
    assert values["cells_lost"] == BITS
    assert values["least_held_v"] == pytest.approx(-VDD, abs=1e-3)


@pytest.mark.parametrize("absent", ["q_0_0", "qb_9_14"])
def test_hold_with_a_missing_cell_fails(tmp_path, absent):
    completed = run_hold(tmp_path, [300.0], absent=absent)
    assert failed(completed, "cells_lost")
    assert any(absent in text for text in trouble(completed))


def test_sleep_mismatch_clock_runs_then_parks_high_before_the_wake():
    text = benches.BENCHES["sleep_mismatch"]()
    clk = source_points(text, "clk")
    edges = rising_edges(clk)
    asleep = benches.SLEEP_MISMATCH
    assert min(edges) > asleep
    assert len([edge for edge in edges if edge < asleep + benches.SLEEP_RUNNING]) == benches.SLEEP_RUNNING / PERIOD
    longest = max(end - start for (start, high), (end, _) in zip(clk, clk[1:]) if high)
    assert longest == pytest.approx(benches.SLEEP_PARKED_HIGH - benches.EDGE, abs=0.1)
    parked = next(edge for edge in edges if edge > asleep + benches.SLEEP_RUNNING)
    sleep = source_points(text, "sleep")
    falls = [(start + end) / 2 for (start, high), (end, low) in zip(sleep, sleep[1:]) if high and not low]
    assert len(falls) == 1 and parked < falls[0] < parked + benches.SLEEP_PARKED_HIGH
    assert "cells_lost" in text and "bit_errors" in text


# BIT CHECKS
def test_right_words_give_no_errors(tmp_path):
    line = timeline(("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 3), ("read", 2))
    values = clean_figures(run_reads(tmp_path, line, benches.bit_checks(line)))
    # the read of the unwritten word is checked against its initial word
    assert values["bits_checked"] == 3 * BITS
    assert values["bit_errors"] == 0


@pytest.mark.parametrize("word, errors", [(INITIAL[3], 0), (0x0000, 8), (INITIAL[3] ^ 0x8001, 2)])
def test_unwritten_word_is_checked_against_its_initial_word(tmp_path, word, errors):
    line = timeline(("write", 1, FIRST), ("read", 1), ("read", 3))
    values = clean_figures(run_reads(tmp_path, line, benches.bit_checks(line), driven={1: word}))
    assert values["bit_errors"] == errors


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
        assert failed(completed, "bit_errors")
        assert any("q5" in text for text in trouble(completed))
    else:
        assert clean_figures(completed)["bit_errors"] == 0


def test_sample_time_keeps_its_digits_on_a_long_timeline():
    line = benches.Timeline()
    line.write(9, FIRST)
    line.sleep(10_000_000)
    line.write(1, FIRST)
    line.read(1)
    edge = line.reads[0][0]
    samples = re.search(r"set read_samples = \( (.*) \)", benches.bit_checks(line)).group(1).split()
    assert [float(time[:-1]) for time in samples] == [edge + SAMPLE]


# IDLE CYCLES
IDLE_OPERATIONS = (("write", 1, FIRST), ("write", 2, SECOND), ("read", 1),
                   ("idle", True, 2, 0x1234), ("idle", False, 2), ("read", 2), ("read", 1))


def idle_run(folder, line, excursion=None):
    """q as read, with one bit moved by excursion = (bit, time after the first idle edge, level)."""
    waveforms = {"clk": clock(line, VDD)} | outputs(line)
    if excursion:
        bit, after, level = excursion
        node = f"q{bit}"
        start = line.reads[0][0] + PERIOD + after
        held = VDD * ((FIRST >> bit) & 1)
        waveforms[node] += [(start, held), (start + 20, level), (start + 200, level), (start + 220, held)]
        waveforms[node].sort()
    return run_deck(folder, line.finish(), waveforms, benches.bit_checks(line))


def test_held_output_gives_no_idle_errors(tmp_path):
    line = timeline(*IDLE_OPERATIONS)
    values = clean_figures(idle_run(tmp_path, line))
    assert values["idle_output_errors"] == 0
    assert values["bit_errors"] == 0
    assert values["bits_checked"] == 4 * BITS


@pytest.mark.parametrize("excursion, errors", [
    ((0, 100, 0.2), 1),     # a held one falls below half the supply
    ((12, 1200, 0.4), 1),   # a held zero rises above half the supply, in the second idle cycle
    ((0, 100, 0.4), 0),     # a dip that stays above half the supply
    ((12, 100, 0.2), 0),    # a bump that stays below half the supply
])
def test_output_leaving_its_word_in_idle_cycles_is_counted(tmp_path, excursion, errors):
    line = timeline(*IDLE_OPERATIONS)
    values = clean_figures(idle_run(tmp_path, line, excursion))
    assert values["idle_output_errors"] == errors
    assert values["bit_errors"] == errors


@pytest.mark.parametrize("delay, errors", [(30, 0), (-30, 1)])
def test_idle_window_ends_at_the_next_access(tmp_path, delay, errors):
    # bit 0 falls for the read after the idle cycles, 30 ns after its edge or 30 ns before it
    line = timeline(*IDLE_OPERATIONS)
    waveforms = {"clk": clock(line, VDD)} | outputs(line, delays={(1, 0): delay})
    values = clean_figures(run_deck(tmp_path, line.finish(), waveforms, benches.bit_checks(line)))
    assert values["idle_output_errors"] == errors


def test_idle_check_with_a_missing_output_fails(tmp_path):
    line = timeline(*IDLE_OPERATIONS)
    waveforms = {"clk": clock(line, VDD)} | outputs(line)
    del waveforms["q7"]
    completed = run_deck(tmp_path, line.finish(), waveforms, benches.idle_checks(line))
    assert failed(completed, "idle_output_errors")
    assert any("q7" in text for text in trouble(completed))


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


def test_first_read_is_timed_from_the_initial_output(tmp_path):
    # q starts at INITIAL_OUTPUT, so the bits of the first read that differ from it are timed
    line = timeline(*ALTERNATING)
    delays = {(0, bit): 300 for bit in range(BITS)}
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line), delays=delays))
    assert abs(values["t_access_ns"] - 300) < 1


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


def test_read_after_idle_cycles_is_timed(tmp_path):
    line = timeline(*IDLE_OPERATIONS)
    delays = {(1, bit): 170 for bit in range(BITS)}
    values = clean_figures(run_reads(tmp_path, line, benches.access_checks(line, reads={1}), delays=delays))
    assert abs(values["t_access_ns"] - 170) < 1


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
        assert any(re.search(r"cross3_q3|q3|edge\d", text) for text in trouble(completed))


@pytest.mark.parametrize("operations, reads", [
    ((("write", 1, 0x0000), ("read", 1)), None),
    ((("write", 1, 0x0000), ("read", 1), ("read", 1)), None),
    ((("write", 1, 0x0000), ("write", 2, 0x0000), ("read", 1), ("read", 2)), None),
    ((("write", 1, FIRST), ("write", 2, FIRST), ("read", 1), ("read", 2)), {1}),
    ((("write", 1, FIRST), ("write", 2, SECOND), ("read", 1), ("read", 2)), {5}),
])
def test_access_time_without_a_changing_bit_is_refused(operations, reads):
    with pytest.raises(ValueError):
        benches.access_checks(timeline(*operations), reads=reads)


# SECOND READ
def second_read_run(folder, peaks, absent=None):
    line = timeline(("write", 3, 0x0000), ("write", 12, 0xFFFF), ("read", 3), ("read", 12), ("read", 3),
                    ("read", 3))
    waveforms = {"clk": clock(line, VDD)} | outputs(line)
    edge = line.reads[3][0]
    for bit, peak in peaks.items():
        ramp(waveforms[f"q{bit}"], edge + 60, 0, peak * VDD)
        ramp(waveforms[f"q{bit}"], edge + 160, peak * VDD, 0)
        waveforms[f"q{bit}"].sort()
    waveforms.pop(absent, None)
    return run_deck(folder, line.finish(), waveforms, benches.second_read_crossings(edge))


@pytest.mark.parametrize("peaks, crossings", [({}, 0), ({4: 0.45}, 0), ({4: 0.55}, 1),
                                              ({0: 0.7, 15: 0.6, 9: 0.3}, 2)])
def test_second_read_crossings_are_counted(tmp_path, peaks, crossings):
    values = clean_figures(second_read_run(tmp_path, peaks))
    assert values["second_read_crossings"] == crossings


def test_second_read_with_a_missing_output_fails(tmp_path):
    completed = second_read_run(tmp_path, {}, absent="q11")
    assert failed(completed, "second_read_crossings")
    assert any("q11" in text for text in trouble(completed))


# PRECHARGE GAP
WORDLINE_LAG = 30.0
SLOW = 60.0


def macro(line, gaps, supply=VDD, absent=None):
    """xmacro with a write wordline per written address and pchb, gaps in write order."""
    lines = {f"wwl{address}": [(0.0, 0.0)] for _, address, _, _ in line.writes}
    lines["pchb"] = [(0.0, 0.0)]
    operations = sorted([(edge, "write", address) for edge, address, _, _ in line.writes]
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
    line.write(ROW, 0x0000)
    line.write(ROW, 0xFFFF)
    line.write(ROW, 0x0000)
    line.read(ROW)
    return line


def test_write_bench_times_its_last_two_writes():
    line = write_timeline()
    assert benches.write_checks(line, writes=[1, 2]) in benches.write_bench()


def cells(line, timing, supply=VDD, absent=None):
    """xmacro.xarray with the row's q and qb, timing mapping (write, bit) to (flip, restore)."""
    nodes = {}
    state = INITIAL[ROW]
    for bit in range(BITS):
        one = (state >> bit) & 1
        nodes[f"q_{ROW}_{bit}"] = [(0.0, supply * one)]
        nodes[f"qb_{ROW}_{bit}"] = [(0.0, supply * (1 - one))]
    for k, (edge, _, data, _) in enumerate(line.writes):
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
    return run_deck(folder, line.finish(), {"clk": clock(line, VDD)}, benches.write_checks(line, writes=[1, 2]),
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
        assert any(re.search(r"(flip|restore)2_5|_5\)|split|high", text) for text in trouble(completed))


def test_timed_write_must_flip_every_bit():
    line = timeline(("write", ROW, 0x0000), ("write", ROW, 0x00FF))
    with pytest.raises(ValueError):
        benches.write_checks(line, writes=[1])


# STANDBY LEAKAGE
CLOCK_RISE = 600.0
WINDOWS = [("clk_low", 200.0, CLOCK_RISE), ("clk_high", 800.0, 1200.0)]


def leakage_sources(low, high, absent=None):
    """Supply currents in A: low before the clock rises and high after, with spikes outside the windows."""
    def current(name, node, scale):
        spike = 1e-6
        points = [(0, spike), (150, spike), (160, low * scale), (CLOCK_RISE, low * scale),
                  (CLOCK_RISE + 10, spike), (700, spike), (710, high * scale), (1300, high * scale)]
        text = " ".join(f"{time}n {value:.6e}" for time, value in points)
        return f"i{name} {node} 0 pwl({text})\n"
    lines = [current("supply", "vdd", 1.0)]
    for name, node, scale in (("ctrl", "vdd_ctrl", 0.1), ("cells", "vdd_cells", 0.002)):
        if f"v{name}" != absent:
            lines.append(f"v{name} {node} 0 0.75\n" + current(name, node, scale))
    return "".join(lines)


def run_leakage(folder, low, high, absent=None):
    return run_deck(folder, 1300, {}, benches.leakage_checks(WINDOWS), supply=0.75,
                    subckts=leakage_sources(low, high, absent))


@pytest.mark.parametrize("low, high", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_leakage_of_both_clock_levels_and_the_worst(tmp_path, low, high):
    values = clean_figures(run_leakage(tmp_path, low, high))
    assert values["leak_clk_low_pa_per_bit"] == pytest.approx(low * 1e12 / 256, rel=1e-3)
    assert values["leak_clk_high_pa_per_bit"] == pytest.approx(high * 1e12 / 256, rel=1e-3)
    worst = max(low, high)
    assert values["leak_pa_per_bit"] == pytest.approx(worst * 1e12 / 256, rel=1e-3)
    # the split follows the worse window: ctrl a tenth, the array eight groups of 0.2% each
    assert values["leak_ctrl_pa"] == pytest.approx(worst * 0.1e12, rel=1e-3)
    assert values["leak_array_pa"] == pytest.approx(worst * 0.002e12 * 8, rel=1e-3)
    assert values["leak_rest_pa"] == pytest.approx(worst * 1e12 * (1 - 0.1 - 0.016), rel=1e-3)
    for name, current in (("clk_low", low), ("clk_high", high)):
        assert values[f"leak_ctrl_{name}_pa"] == pytest.approx(current * 0.1e12, rel=1e-3)


@pytest.mark.parametrize("absent", ["vctrl", "vcells"])
def test_leakage_with_a_missing_supply_fails(tmp_path, absent):
    completed = run_leakage(tmp_path, 100e-9, 200e-9, absent=absent)
    assert failed(completed, "leak_pa_per_bit")
    assert any(absent in text for text in trouble(completed))


# OUTPUTS HELD
@pytest.mark.parametrize("wrong, errors", [({}, 0), ({(1, 2): 0.2}, 1), ({(0, 3): 0.4, (1, 12): 0.2}, 2)])
def test_outputs_held_at_each_time(tmp_path, wrong, errors):
    # bits 2 and 12 hold ones and bit 3 a zero
    word = 0xF0F7
    times = [200.0, 400.0]
    waveforms = {}
    for bit in range(BITS):
        held = VDD * ((word >> bit) & 1)
        points = [(0.0, held)]
        for (moment, wrong_bit), level in wrong.items():
            if wrong_bit == bit:
                points += [(times[moment] - 20, held), (times[moment] - 10, level),
                           (times[moment] + 10, level), (times[moment] + 20, held)]
        waveforms[f"q{bit}"] = sorted(points)
    values = clean_figures(run_deck(tmp_path, 500, waveforms, benches.output_checks(times, word)))
    assert values["output_errors"] == errors


def test_outputs_held_with_a_missing_output_fails(tmp_path):
    waveforms = {f"q{bit}": [(0.0, VDD)] for bit in range(BITS) if bit != 6}
    completed = run_deck(tmp_path, 500, waveforms, benches.output_checks([200.0], 0xFFFF))
    assert failed(completed, "output_errors")
    assert any("q6" in text for text in trouble(completed))


# POWER
@pytest.mark.parametrize("supply", [0.65, 0.75])
def test_power_of_a_known_current(tmp_path, supply):
    # 1.5 uA inside the window and 10 uA outside it
    load = "iload vdd 0 pwl(0 10u 190n 10u 200n 1.5u 800n 1.5u 810n 10u)\n"
    completed = run_deck(tmp_path, 1000, {}, benches.power_checks(200.0, 800.0), supply=supply, subckts=load)
    assert clean_figures(completed)["power_uw"] == pytest.approx(1.5 * supply, rel=2e-3)


# MAXIMUM STEP
@pytest.mark.parametrize("divisor", [1, 5])
def test_maximum_step_is_divided(tmp_path, divisor):
    # a flat signal lets ngspice take its largest step throughout
    tran = f".param max_step_divisor={divisor}\n" + benches.transient(2000.0, 10.0)
    measures = ("let last = length(time) - 1\nlet steps = time[1,last] - time[0,last - 1]\n"
                "let largest = vecmax(steps)*1e9\necho \"largest_step_ns = $&largest\"\n")
    completed = run_deck(tmp_path, 2000, {"flat": [(0.0, 0.3)]}, measures, tran=tran)
    assert clean_figures(completed)["largest_step_ns"] == pytest.approx(10 / divisor, rel=1e-3)


SETTLED_SLEEP = {"standby", "sleep_hold", "retention", "sleep_mismatch"}


def test_every_bench_names_its_maximum_step_and_the_divisor():
    for name, build in benches.BENCHES.items():
        text = build()
        assert ".param max_step_divisor=1\n" in text, name
        # the sleep benches start from the operating point, the others from their .ic alone
        end = "" if name in SETTLED_SLEEP else " uic"
        assert re.search(rf"^\.tran 1n \S+n 0 \{{\d+\.\dn/max_step_divisor\}}{end}$", text, re.MULTILINE), name


# SAVED VECTORS
def test_saves_expand_bit_and_row_loops():
    vectors = benches.saved_vectors("meas tran a find v(q$bit) at=1n\n"
                                    "let s = v(xmacro.xarray.q_{$row}_$bit) - v(xmacro.wwl$row)\n"
                                    "meas tran b avg i(vctrl) from=1n to=2n\n")
    assert {f"v(q{bit})" for bit in range(BITS)} <= vectors
    assert "v(xmacro.xarray.q_15_0)" in vectors and "v(xmacro.xarray.q_0_15)" in vectors
    assert {f"v(xmacro.wwl{row})" for row in range(WORDS)} <= vectors
    assert {"i(vctrl)", "v(vdd)"} <= vectors
    assert len(vectors) == BITS + WORDS * BITS + WORDS + 2


def test_saves_refuse_a_loop_they_cannot_expand():
    with pytest.raises(ValueError):
        benches.saved_vectors("meas tran a find v(q$word) at=1n\n")


def test_every_bench_saves_what_it_measures():
    for name, build in benches.BENCHES.items():
        text = build()
        control = text[text.index(".control"):]
        saved = set(" ".join(line[6:] if line.startswith(".save ") else line[2:]
                             for line in text.splitlines() if line.startswith((".save ", "+ v(", "+ i("))).split())
        assert benches.saved_vectors(control) == saved, name


# VACT BEFORE WAKE-UP
def sleep_timeline():
    line = timeline(("write", 1, FIRST), ("read", 1))
    line.sleep(8_000)
    line.read(1)
    line.sleep(8_000)
    line.read(1)
    return line


def vact_macro(line, levels, absent=None):
    """xmacro with vact drained to a level in each sleep and back at vdd after it."""
    points = [(0.0, VDD)]
    for (entry, exit_time, _, _), level in zip(line.sleeps, levels):
        ramp(points, entry + 1000, VDD, level, width=500)
        ramp(points, exit_time + 300, level, VDD, width=200)
    nodes = {} if absent == "vact" else {"vact": points}
    return f".subckt fake_macro vdd\n{sources(nodes)}.ends\nxmacro vdd fake_macro\n"


@pytest.mark.parametrize("levels, worst", [((0.02, 0.05), 0.05), ((0.05, 0.02), 0.05), ((0.01, 0.01), 0.01)])
def test_vact_before_wake_is_the_highest(tmp_path, levels, worst):
    line = sleep_timeline()
    completed = run_deck(tmp_path, line.finish(), {}, benches.vact_before_wake(line), subckts=vact_macro(line, levels))
    assert clean_figures(completed)["vact_before_wake_v"] == pytest.approx(worst, abs=1e-3)


def test_vact_before_wake_without_vact_fails(tmp_path):
    line = sleep_timeline()
    completed = run_deck(tmp_path, line.finish(), {}, benches.vact_before_wake(line),
                         subckts=vact_macro(line, (0.02, 0.02), absent="vact"))
    assert failed(completed, "vact_before_wake_v")


# WAKE-UP
def wake_timeline():
    """A wake with clk low, then one from a sleep that falls inside a 2 us high phase."""
    line = timeline(("write", 1, FIRST), ("read", 1))
    line.sleep(8_000)
    line.write(2, SECOND)
    line.sleep(8_000, exit_high=2_000)
    line.write(3, FIRST)
    return line


def latched_falls(line):
    """Where the latched sleep falls in each sleep: the pin's 50% point, or clk's fall after it."""
    return [exit_time + benches.EDGE / 2 if wake == exit_time else wake for _, exit_time, wake, _ in line.sleeps]


def run_wake(folder, line, ready, edge_levels=None, absent=None):
    """sleep and clk from the timeline, vact rising straight to 95% of vdd a time after each latched
    fall, and vcell and every cell node flat at vdd but for the levels given at each first edge."""
    edge_levels = edge_levels or {}
    edges = [edge for edge, *_ in line.writes[1:]]
    waveforms = {"clk": clock(line, VDD), "sleep": [(time, level * VDD) for time, level in line.points["sleep"]]}
    if absent == "sleep":
        waveforms.pop("sleep")
    vact = [(0.0, VDD)]
    for (entry, _, _, _), latched, delay in zip(line.sleeps, latched_falls(line), ready):
        ramp(vact, entry + 1000, VDD, 0.0, width=200)
        vact += [(latched, 0.0), (latched + delay / 0.95, VDD)]
    nodes = {"vact": vact, "vcell": [(0.0, VDD)]}
    for row in range(WORDS):
        for bit in range(BITS):
            one = (INITIAL[row] >> bit) & 1
            nodes[f"q_{row}_{bit}"] = [(0.0, VDD if one else 0.0)]
            nodes[f"qb_{row}_{bit}"] = [(0.0, 0.0 if one else VDD)]
    for (node, wake), level in edge_levels.items():
        nodes[node] = sorted(nodes[node] + [(edges[wake] - 30, nodes[node][-1][1]), (edges[wake] - 20, level),
                                            (edges[wake] + 20, level), (edges[wake] + 30, VDD)])
    nodes.pop(absent, None)
    array = {name: points for name, points in nodes.items() if name != "vact"}
    subckts = (f".subckt fake_array vdd\n{sources(array)}.ends\n"
               f".subckt fake_macro vdd\n{sources({'vact': nodes['vact']} if 'vact' in nodes else {})}"
               "xarray vdd fake_array\n.ends\nxmacro vdd fake_macro\n")
    return run_deck(folder, line.finish(), waveforms, benches.wake_checks(line, edges), subckts=subckts)


@pytest.mark.parametrize("ready, worst", [((600.0, 900.0), 900.0), ((900.0, 600.0), 900.0)])
def test_vact_recovery_counts_from_the_latched_sleep(tmp_path, ready, worst):
    line = wake_timeline()
    values = clean_figures(run_wake(tmp_path, line, ready))
    assert values["t_vact_ready_ns"] == pytest.approx(worst, abs=2)
    # the stated wake-up is printed as set, and the first edges come inside it
    assert values["t_wake_ns"] == WAKE
    assert values["t_first_edge_ns"] == pytest.approx(WAKE - benches.WAKE_MARGIN - benches.EDGE / 2, abs=1)
    # sleep fell 60 ns into the 2 us high phase of the second wake, and latched at clk's fall
    assert values["wake1_latch_delay_ns"] == pytest.approx(0, abs=1)
    assert values["wake2_latch_delay_ns"] == pytest.approx(2_000 - HOLD_TIME - benches.EDGE / 2, abs=1)


@pytest.mark.parametrize("late", [0, 1])
def test_first_edge_is_the_earliest_after_its_latched_sleep(tmp_path, late):
    line = timeline(("write", 1, FIRST), ("read", 1))
    for k, exit_high in enumerate((None, 2_000)):
        line.sleep(8_000, exit_high=exit_high)
        if k == late:
            line.time += 1500
        line.write(2 + k, SECOND)
    values = clean_figures(run_wake(tmp_path, line, (500.0, 500.0)))
    # the other wake's edge comes WAKE_MARGIN inside WAKE after its latched sleep, the pin's at half an
    # edge later than the source and clk's fall at its middle
    other = WAKE - benches.WAKE_MARGIN - (benches.EDGE / 2 if late == 1 else 0)
    assert values["t_first_edge_ns"] == pytest.approx(other, abs=1)


def high_node(row, bit):
    return f"{'q' if (INITIAL[row] >> bit) & 1 else 'qb'}_{row}_{bit}"


@pytest.mark.parametrize("levels, least", [
    ({("vact", 0): 0.30, ("vcell", 1): 0.45}, {1: 0.30, 2: 0.45}),
    ({("vcell", 0): 0.40, (high_node(4, 0), 0): 0.35}, {1: 0.35, 2: VDD}),
    ({(high_node(7, 2), 1): 0.20, (high_node(9, 1), 1): 0.25}, {1: VDD, 2: 0.20}),
    ({(high_node(7, 2), 1): 0.25, (high_node(9, 1), 1): 0.20}, {1: VDD, 2: 0.20}),
])
def test_least_high_node_at_each_first_edge(tmp_path, levels, least):
    values = clean_figures(run_wake(tmp_path, wake_timeline(), (500.0, 500.0), edge_levels=levels))
    for wake, level in least.items():
        assert values[f"wake{wake}_least_high_v"] == pytest.approx(level, abs=2e-3)
    assert values["wake1_vact_v"] == pytest.approx(levels.get(("vact", 0), VDD), abs=2e-3)
    assert values["wake2_vcell_v"] == pytest.approx(levels.get(("vcell", 1), VDD), abs=2e-3)


def test_a_low_node_is_not_taken_for_the_least_high_one(tmp_path):
    # every cell has a node at 0 V, and the high side of cell 0_0 dips only to 0.5 V
    values = clean_figures(run_wake(tmp_path, wake_timeline(), (500.0, 500.0),
                                    edge_levels={(high_node(0, 0), 0): 0.5}))
    assert values["wake1_least_high_v"] == pytest.approx(0.5, abs=2e-3)


def test_wake_checks_need_a_first_edge_for_each_sleep():
    with pytest.raises(ValueError):
        benches.wake_checks(wake_timeline(), [1000.0])


@pytest.mark.parametrize("absent", ["vact", "sleep", "vcell", "qb_3_5"])
def test_wake_with_a_missing_node_fails(tmp_path, absent):
    completed = run_wake(tmp_path, wake_timeline(), (600.0, 600.0), absent=absent)
    assert completed.returncode != 0 or trouble(completed)
    assert any(absent in text for text in trouble(completed))


# READ BITLINE DROOP
WINDOW_START = 100.0
WINDOW_STOP = 30_100.0


def run_droop(folder, droops, last=None, absent=None):
    """Each rbl falls by its droop over the first 5 us of the window, and by its last fall over the
    last 20 us."""
    last = last or {}
    nodes = {}
    start = WINDOW_STOP - benches.DROOP_WINDOW
    for bit in range(BITS):
        if f"rbl{bit}" == absent:
            continue
        low = VDD - droops.get(bit, 0.0)
        nodes[f"rbl{bit}"] = [(0.0, VDD), (WINDOW_START, VDD), (5_000.0, low), (start, low),
                              (WINDOW_STOP, low - last.get(bit, 0.0)), (WINDOW_STOP + 500, VDD)]
    return run_deck(folder, WINDOW_STOP + 1000, {}, benches.droop_checks(WINDOW_START, WINDOW_STOP),
                    subckts=f".subckt fake_macro vdd\n{sources(nodes)}.ends\nxmacro vdd fake_macro\n",
                    tran=f".tran 1n {WINDOW_STOP + 1000:.0f}n 0 20n\n")


@pytest.mark.parametrize("droops, worst", [({}, 0.0), ({3: 0.002, 12: 0.004}, 4.0), ({3: 0.004, 12: 0.002}, 4.0)])
def test_droop_is_the_largest_fall(tmp_path, droops, worst):
    values = clean_figures(run_droop(tmp_path, droops))
    assert values["rbl_droop_mv"] == pytest.approx(worst, abs=0.05)
    assert values["rbl_droop_last20_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("last, worst", [({}, 0.0), ({2: 0.001, 9: 0.003}, 3.0), ({2: 0.003, 9: 0.001}, 3.0)])
def test_droop_over_the_last_stretch_is_the_largest_late_fall(tmp_path, last, worst):
    # bit 5 fell by 10 mV early and then levelled off, which the late figure must not count
    values = clean_figures(run_droop(tmp_path, {5: 0.010}, last=last))
    assert values["rbl_droop_last20_mv"] == pytest.approx(worst, abs=0.05)
    assert values["rbl_droop_mv"] == pytest.approx(max(10.0, worst), abs=0.05)


def test_droop_window_shorter_than_its_last_stretch_is_refused():
    with pytest.raises(ValueError):
        benches.droop_checks(100.0, 100.0 + benches.DROOP_WINDOW / 2)


def test_droop_with_a_missing_bitline_fails(tmp_path):
    completed = run_droop(tmp_path, {}, absent="rbl7")
    assert failed(completed, "rbl_droop_mv")
    assert any("rbl7" in text for text in trouble(completed))


# SETTLED SLEEP
def pinned_nodes(text):
    """The cell nodes and levels that a deck's .ic lines name in the array."""
    return dict(re.findall(r"v\(xmacro\.xarray\.(\w+)\)=(\S+)", text))


@pytest.mark.parametrize("name", sorted(SETTLED_SLEEP))
def test_sleep_benches_pin_only_each_low_node(name):
    text = benches.BENCHES[name]()
    pinned = pinned_nodes(text)
    expected = {}
    words = benches.CHECKERBOARD if name == "sleep_mismatch" else INITIAL
    for row, word in enumerate(words):
        for bit in range(BITS):
            expected[f"{'qb' if (word >> bit) & 1 else 'q'}_{row}_{bit}"] = "0"
    assert pinned == expected
    assert " uic\n" not in text
    assert re.search(r"^vsource_sleep source_sleep 0 pwl\(0\.0n \{vdd\}", text, re.MULTILINE)


def test_settled_sleep_refuses_a_deck_without_its_written_start():
    with pytest.raises(ValueError):
        benches.settled_sleep("* deck\n.tran 1n 2n 0 1n uic\n", 0)


def settled_macro():
    """Every cell node on 1G to a rail divided from vdd by 1 Meg each way, so a free node settles there."""
    lines = [".subckt fake_array vdd\nrtop vdd vcell 1Meg\nrbottom vcell 0 1Meg\n"]
    for row in range(WORDS):
        for bit in range(BITS):
            for side in ("q", "qb"):
                node = f"{side}_{row}_{bit}"
                lines.append(f"r{node} {node} vcell 1G\nc{node} {node} 0 1p\n")
    lines.append(".ends\n.subckt fake_sense\ncq_bar q_bar 0 1p\nrq_bar q_bar 0 1G\n.ends\n"
                 ".subckt fake_ctrl\n" + "".join(f"c{node} {node} 0 1p\nr{node} {node} 0 1G\n"
                                                 for node in ("asleep_bar", "sleep_node", "sleep_node_bar", "ce_node"))
                 + ".ends\n.subckt fake_macro vdd\nxarray vdd fake_array\nxctrl fake_ctrl\ncasleep asleep 0 1p\n"
                 "rasleep asleep 0 1G\n" + "".join(f"xsense{bit} fake_sense\n" for bit in range(BITS))
                 + ".ends\nxmacro vdd fake_macro\n"
                 + "".join(f"cq{bit} q{bit} 0 1p\nrq{bit} q{bit} 0 1G\n" for bit in range(BITS)))
    return "".join(lines)


def test_settled_sleep_start_puts_the_high_nodes_on_the_rail(tmp_path):
    subckts = settled_macro() + benches.settled_sleep_start(0xFFFF).replace("{vdd}", str(VDD))
    measures = (
        "foreach row " + " ".join(str(row) for row in range(WORDS)) + "\n"
        "  foreach bit " + " ".join(str(bit) for bit in range(BITS)) + "\n"
        "    meas tran cell{$row}_$bit find v(xmacro.xarray.q_{$row}_$bit) at=0\n"
        "    meas tran bar{$row}_$bit find v(xmacro.xarray.qb_{$row}_$bit) at=0\n"
        "    let value = cell{$row}_$bit\n    let other = bar{$row}_$bit\n"
        "    echo \"cell_{$row}_$bit = $&value\"\n    echo \"bar_{$row}_$bit = $&other\"\n"
        "  end\nend\n"
        "meas tran output find v(q3) at=0\necho \"output = $&output\"\n")
    values = clean_figures(run_deck(tmp_path, 2, {}, measures, subckts=subckts, tran=".tran 0.1n 2n 0 0.1n\n"))
    # a free node sits on the rail, which the pinned nodes pull below half of vdd
    rail = max(values[f"{side}_{row}_{bit}"] for side in ("cell", "bar") for row in range(WORDS) for bit in range(BITS))
    assert 0.05 < rail < VDD / 2
    for row in range(WORDS):
        for bit in range(BITS):
            one = (INITIAL[row] >> bit) & 1
            high, low = ("cell", "bar") if one else ("bar", "cell")
            assert values[f"{low}_{row}_{bit}"] == pytest.approx(0, abs=1e-3)
            assert values[f"{high}_{row}_{bit}"] == pytest.approx(rail, abs=1e-3)
    assert values["output"] == pytest.approx(VDD, abs=1e-3)


def run_rail(folder, points, absent=False):
    nodes = {} if absent else {"vcell": points}
    return run_deck(folder, 1000, {}, benches.rail_level_checks([100.0, 900.0]),
                    subckts=(".subckt fake_array vdd\n" + sources(nodes) + ".ends\n"
                             ".subckt fake_macro vdd\nxarray vdd fake_array\n.ends\nxmacro vdd fake_macro\n"))


@pytest.mark.parametrize("first, last", [(0.53, 0.51), (0.41, 0.43)])
def test_rail_level_and_its_drift(tmp_path, first, last):
    values = clean_figures(run_rail(tmp_path, [(0.0, VDD), (50.0, first), (100.0, first), (900.0, last)]))
    assert values["vcell_sleep_v"] == pytest.approx(first, abs=1e-4)
    assert values["vcell_drift_mv"] == pytest.approx((last - first) * 1e3, abs=0.1)


def test_rail_level_without_the_rail_fails(tmp_path):
    completed = run_rail(tmp_path, [], absent=True)
    assert failed(completed, "vcell_sleep_v")


def test_sleep_hold_reads_every_word_after_the_wake_up():
    text = benches.sleep_hold_bench()
    words = re.search(r"^set read_words = \( (.*) \)$", text, re.MULTILINE)[1].split()
    assert [int(word) for word in words] == INITIAL
    samples = [float(sample[:-1]) for sample in re.search(r"^set read_samples = \( (.*) \)$", text,
                                                           re.MULTILINE)[1].split()]
    assert min(samples) > benches.SLEEP_HOLD + WAKE


def test_retention_settles_at_the_held_supply_and_reads_every_word_at_vdd():
    text = benches.retention_bench()
    assert re.search(r"^vdd vdd 0 pwl\(0 \{vhold\} (\S+)n \{vhold\} (\S+)n \{vdd\}\)$", text, re.MULTILINE)
    ramp_end = benches.RETENTION + benches.RAMP
    # the latches that the operating point holds sit at the held supply
    start = text.split("* SETTLED SLEEP START", 1)[1].split("* SAVED VECTORS", 1)[0]
    assert "{vhold}" in start and "{vdd}" not in start
    words = re.search(r"^set read_words = \( (.*) \)$", text, re.MULTILINE)[1].split()
    assert [int(word) for word in words] == INITIAL
    samples = [float(sample[:-1]) for sample in re.search(r"^set read_samples = \( (.*) \)$", text,
                                                           re.MULTILINE)[1].split()]
    assert min(samples) > ramp_end + WAKE
    # the rail is read while the supply is held
    times = re.findall(r"^meas tran vcell_(?:first|last) find \S+ at=(\S+)n$", text, re.MULTILINE)
    assert [float(time) for time in times] == [benches.SETTLE, benches.RETENTION]
