import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from botkeep import qcrit, run_cost

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The include lines that signoff writes for tt.
KIT_INCLUDES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

CAPACITANCE_FF = 10.0
VDD = 0.6


# HELPERS
def plain_header(folder):
    path = folder / "header.spice"
    path.write_text(f"* test header\n.temp 25\n.param vdd={VDD}\n")
    return path


def run_own_control(folder, case, control, **options):
    """The strike deck on the plain capacitor tile, run with our own control block."""
    netlist = CASES / "qcrit_plain_capacitor_tile.sp"
    subckts = qcrit.read_subckts(netlist)
    ports = qcrit.tile_connections(subckts["botkeep_tile"]["ports"], "strike_q", "strike_qb")
    deck = qcrit.build_deck(case, plain_header(folder), netlist, "botkeep_tile", ports, [], VDD,
                            **options)
    path = folder / f"own_{case}.sp"
    path.write_text(deck[:deck.index(".control")] + control)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, check=True).stdout


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the sky130 kit cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def kit_header(folder):
    kit = kit_folder()
    missing = [name for name in KIT_INCLUDES if not (kit / name).is_file()]
    if missing:
        pytest.fail(f"the sky130 kit is not under {kit}")
    lines = ["* tt vdd=0.6", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in KIT_INCLUDES]
    lines += [".option seed=1 reltol=1e-4", ".temp 25", f".param vdd={VDD}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_command(folder, netlist, header, *options, environment=None):
    environment = {**{name: value for name, value in os.environ.items()
                      if not name.startswith("SIGNOFF_")}, **(environment or {})}
    return subprocess.run(
        [sys.executable, "-m", "botkeep.qcrit", "--netlist", str(netlist), "--header", str(header),
         "--dir", str(folder), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def run(folder, case, netlist, header, **options):
    return qcrit.run_case(case, header, netlist, "botkeep_tile", "botkeep_bitcell", "strike_q",
                          "strike_qb", folder, **options)


# CAPACITOR NODE
@pytest.mark.parametrize("case", ["q_high", "q_low"])
def test_capacitor_node_flips_at_half_supply(tmp_path, case):
    result = run(tmp_path, case, CASES / "qcrit_capacitor_tile.sp", plain_header(tmp_path))
    expected = CAPACITANCE_FF * VDD / 2
    assert abs(result.qcrit_fc - expected) < 0.03 * expected
    assert result.quantum_fc < 0.01
    for trial in result.trials:
        charge = trial.units * result.quantum_fc
        assert abs(trial.delivered_fc - charge) <= 0.01 * charge + 1e-6


@pytest.mark.parametrize("case, start", [("q_high", VDD), ("q_low", 0.0)])
def test_delivered_charge_steps_a_capacitor_by_q_over_c(tmp_path, case, start):
    charge_fc = 2.0
    units = charge_fc / (qcrit.UPPER_FC / 2**qcrit.HALVINGS)
    # Our own control block: one strike, and the node's last voltage.
    control = f""".control
alterparam charge_units={units:g}
reset
tran 10p 20n 0 1n
let last = v(strike_q)[length(time) - 1]
echo step last $&last
.endc
.end
"""
    output = run_own_control(tmp_path, case, control)
    last = float(re.search(r"^step last (\S+)", output, re.MULTILINE).group(1))
    step = abs(last - start)
    assert abs(step - charge_fc / CAPACITANCE_FF) < 0.01 * charge_fc / CAPACITANCE_FF


def test_command_prints_the_figures(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high,q_low")
    assert completed.returncode == 0, completed.stderr
    figures = {}
    for line in completed.stdout.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        figures[name] = float(value)
    assert set(figures) == {"qcrit_q_high_fc", "qcrit_q_low_fc", "qcrit_fc"}
    assert figures["qcrit_fc"] == min(figures["qcrit_q_high_fc"], figures["qcrit_q_low_fc"])
    cpu, peak = run_cost.parse_record(completed.stderr, "stderr")
    assert cpu > 0 and peak > 1000


def test_failed_command_still_prints_its_cost(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_unknown_model_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high")
    assert completed.returncode != 0
    cpu, _ = run_cost.parse_record(completed.stderr, "stderr")
    assert cpu > 0


# TIME CONSTANT
@pytest.mark.parametrize("tau", [250e-12, 750e-12])
def test_pulse_decays_with_its_time_constant(tmp_path, tau):
    charge_fc = 1.0
    units = charge_fc / (qcrit.UPPER_FC / 2**qcrit.HALVINGS)
    # Our own control block: the strike current one and two time constants in.
    control = f""".control
alterparam charge_units={units:g}
reset
tran 1p {10 * tau!r} 0 {tau / 50!r}
meas tran first find i(vprobe) at={tau!r}
meas tran second find i(vprobe) at={2 * tau!r}
echo pulse first $&first second $&second
.endc
.end
"""
    output = run_own_control(tmp_path, "q_low", control, tau=tau)
    first, second = map(float, re.search(r"^pulse first (\S+) second (\S+)", output,
                                         re.MULTILINE).groups())
    expected = charge_fc * 1e-15 / tau * math.exp(-1)
    assert abs(abs(first) - expected) < 0.02 * expected
    assert abs(second / first - math.exp(-1)) < 0.01


def deck_strike(folder):
    deck = (folder / "qcrit_q_high.sp").read_text()
    resistance = float(re.search(r"^rtank tank 0 (\S+)$", deck, re.MULTILINE).group(1))
    gain = re.search(r"^gstrike .* \{charge_fc\*1e-15/\((\S+)\*", deck, re.MULTILINE).group(1)
    altered = re.search(r"^  let gain = charge \* \S+ \* 1e-15 / \((\S+) \* ", deck, re.MULTILINE).group(1)
    assert float(altered) == float(gain)
    return resistance * qcrit.TANK_CAPACITANCE, float(gain)


@pytest.mark.parametrize("options, environment, tau", [
    ((), {}, 500e-12),
    ((), {"SIGNOFF_TAU": "2.5e-10"}, 250e-12),
    (("--tau", "7.5e-10"), {}, 750e-12),
    (("--tau", "7.5e-10"), {"SIGNOFF_TAU": "2.5e-10"}, 750e-12),
])
def test_time_constant_reaches_the_deck(tmp_path, options, environment, tau):
    completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high", "--halvings", "4", *options,
                            environment=environment)
    assert completed.returncode == 0, completed.stderr
    tank_tau, gain_tau = deck_strike(tmp_path)
    assert tank_tau == pytest.approx(tau, rel=1e-9)
    assert gain_tau == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("text", ["250p", "", "tau", "0", "-2.5e-10", "nan", "inf", "1e-6"])
def test_bad_time_constant_fails(tmp_path, text):
    for options, environment in (((), {"SIGNOFF_TAU": text}), ((f"--tau={text}",), {})):
        completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp",
                                plain_header(tmp_path), *options, environment=environment)
        assert completed.returncode != 0
        assert "time constant" in completed.stderr
        assert completed.stdout == ""
        assert not (tmp_path / "qcrit_q_high.sp").exists()


# SMALLEST CASE
@pytest.mark.parametrize("figures, weakest", [
    ({"q_high": 1.5, "q_low": 2.0, "qb_high": 3.0, "qb_low": 4.0}, "q_high"),
    ({"q_high": 4.0, "q_low": 3.0, "qb_high": 2.0, "qb_low": 1.5}, "qb_low"),
])
def test_smallest_case_in_either_order(figures, weakest):
    assert qcrit.smallest(figures) == (weakest, 1.5)


def test_smallest_of_nothing_is_an_error():
    with pytest.raises(qcrit.QcritError):
        qcrit.smallest({})


# FAILURES
def test_missing_netlist_fails(tmp_path):
    completed = run_command(tmp_path, tmp_path / "absent.sp", plain_header(tmp_path))
    assert completed.returncode != 0
    assert "does not exist" in completed.stderr
    assert completed.stdout == ""


def test_garbled_netlist_fails(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_garbled_tile.sp", plain_header(tmp_path))
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_garbled_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no supply here\n.temp 25\n")
    completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp", header)
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_corner_vdd_reads_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert qcrit.corner_vdd(plain_header(tmp_path)) == VDD
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert qcrit.corner_vdd(plain_header(tmp_path)) == VDD


@pytest.mark.parametrize("text, environment, message", [
    (".param vdd=0.6\n.param vdd=0.75\n", None, "2 lines"),
    (".param vdd=high\n", None, "not a number"),
    (".param vdd=0.6\n", "0.75", "differs from SIGNOFF_VDD"),
])
def test_corner_vdd_garbled_or_disagreeing_fails(tmp_path, monkeypatch, text, environment, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if environment:
        monkeypatch.setenv("SIGNOFF_VDD", environment)
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(qcrit.QcritError, match=message):
        qcrit.corner_vdd(header)
    with pytest.raises(qcrit.QcritError, match="does not exist"):
        qcrit.corner_vdd(tmp_path / "absent.spice")


def test_unknown_model_fails(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_unknown_model_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high")
    assert completed.returncode != 0
    assert "ngspice" in completed.stderr
    assert completed.stdout == ""


# Without regeneration a node left near vdd/2 never settles, so its trial is undecided.
@pytest.mark.parametrize("tile, extra, message", [
    ("qcrit_plain_capacitor_tile.sp", (), "undecided"),
    ("qcrit_capacitor_tile.sp", ("--upper", "0.5"), "broken upper bracket"),
    ("qcrit_leaky_tile.sp", (), "broken lower bracket"),
])
def test_search_failure_fails(tmp_path, tile, extra, message):
    completed = run_command(tmp_path, CASES / tile, plain_header(tmp_path), "--cases", "q_high", *extra)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


# KIT
def test_kit_tests_fail_without_pdk_root(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    completed = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp", str(tmp_path / "inner"),
         str(Path(__file__)), "-k", "cells_hold_their_written_state"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert completed.returncode == 1, completed.stdout
    assert "PDK_ROOT is not set" in completed.stdout
    assert re.search(r"\b1 failed\b", completed.stdout)
    assert "skipped" not in completed.stdout and "passed" not in completed.stdout


# OFFSET CELL
OFFSET_SPLIT_FC = 3.0
PULL_DOWN_Q = "xpull_down_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
WEAK_PULL_DOWN_Q = (
    "xpull_down_q  q  qb weak_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
    "xpull_down_q2 weak_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42\n")


def test_weak_pull_down_lowers_the_low_node_charge(tmp_path):
    # The pull-down of q becomes two devices in series, about half its current. It is the one that
    # holds q at 0 against added charge, so q struck while low flips with less charge. With q high
    # it is off until qb has risen, so q struck while high hardly moves, and the gap between the
    # two directions of q closes.
    header = kit_header(tmp_path)
    tile = (ROOT / "spice" / "botkeep_dummy.sp").read_text() + (ROOT / "spice" / "botkeep_tile.sp").read_text()
    nominal = (ROOT / "spice" / "botkeep_bitcell.sp").read_text()
    assert PULL_DOWN_Q in nominal
    figures = {}
    for name, bitcell in (("nominal", nominal), ("offset", nominal.replace(PULL_DOWN_Q, WEAK_PULL_DOWN_Q))):
        folder = tmp_path / name
        folder.mkdir()
        netlist = folder / "cells.spice"
        netlist.write_text(bitcell + tile)
        for case in ("q_high", "q_low"):
            figures[name, case] = run(folder, case, netlist, header, halvings=8).qcrit_fc
    print(figures)
    nominal_gap = figures["nominal", "q_low"] - figures["nominal", "q_high"]
    offset_gap = figures["offset", "q_low"] - figures["offset", "q_high"]
    assert figures["offset", "q_low"] < figures["nominal", "q_low"] - OFFSET_SPLIT_FC
    assert offset_gap < nominal_gap - OFFSET_SPLIT_FC


# FLAT NETLIST
FLAT_TILE = CASES / "qcrit_flat_tile.sp"
FLAT_OTHERS = [("dummy_q_m1_0", "dummy_qb_m1_0"), ("q_0_1", "qb_0_1")]


def flat_others(netlist):
    subckts = qcrit.read_subckts(netlist)
    return qcrit.other_storage_nets(subckts, "botkeep_tile", "botkeep_bitcell", "strike_q",
                                    "strike_qb")


def test_flat_tile_finds_every_other_latch():
    assert flat_others(FLAT_TILE) == FLAT_OTHERS


def test_flat_tile_deck_writes_every_latch(tmp_path):
    subckts = qcrit.read_subckts(FLAT_TILE)
    ports = qcrit.tile_connections(subckts["botkeep_tile"]["ports"], "strike_q", "strike_qb")
    deck = qcrit.build_deck("q_low", plain_header(tmp_path), FLAT_TILE, "botkeep_tile", ports,
                            FLAT_OTHERS, VDD)
    states = dict(re.findall(r"^\.ic v\((\S+)\)=(\S+)$", deck, re.MULTILINE))
    assert states == {"tank": "1.0", "strike_q": "0", "strike_qb": str(VDD),
                      "xtile.dummy_q_m1_0": str(VDD), "xtile.dummy_qb_m1_0": "0",
                      "xtile.q_0_1": "0", "xtile.qb_0_1": str(VDD)}


# A dummy whose pull-ups draw from no port, its sources on a net of their own or its drains apart
# from its nodes as drawn, is unpowered and left out, flat and hierarchical alike.
def test_unpowered_dummy_is_left_out(tmp_path):
    assert flat_others(CASES / "qcrit_flat_unpowered_tile.sp") == [("q_0_1", "qb_0_1")]
    assert flat_others(CASES / "qcrit_flat_dummy_tile.sp") == [("q_0_1", "qb_0_1")]
    twin = tmp_path / "twin.spice"
    twin.write_text((ROOT / "spice" / "botkeep_bitcell.sp").read_text()
                    + (CASES / "qcrit_hierarchical_unpowered_tile.sp").read_text())
    assert flat_others(twin) == [("q_0_1", "qb_0_1")]


# Its nodes and its pull-up sources start at 0 V, and a powered tile has no such nets.
@pytest.mark.parametrize("tile, nets", [
    ("qcrit_flat_unpowered_tile.sp", ["dummy_q_m1_0", "dummy_qb_m1_0", "xdummy_m1_0_source"]),
    ("qcrit_flat_dummy_tile.sp", ["dummy_q_m1_0", "dummy_qb_m1_0"]),
    ("qcrit_flat_tile.sp", []),
])
def test_unpowered_nets_start_at_zero(tmp_path, tile, nets):
    subckts = qcrit.read_subckts(CASES / tile)
    assert qcrit.unpowered_nets(subckts, "botkeep_tile", "botkeep_bitcell", "strike_q", "strike_qb") == nets
    ports = qcrit.tile_connections(subckts["botkeep_tile"]["ports"], "strike_q", "strike_qb")
    deck = qcrit.build_deck("q_low", plain_header(tmp_path), CASES / tile, "botkeep_tile", ports,
                            [("q_0_1", "qb_0_1")], VDD, unpowered=nets)
    assert re.findall(r"^\.nodeset v\(xtile\.(\S+)\)=0$", deck, re.MULTILINE) == nets


def test_unpowered_nets_of_a_hierarchical_tile(tmp_path):
    twin = tmp_path / "twin.spice"
    twin.write_text((ROOT / "spice" / "botkeep_bitcell.sp").read_text()
                    + (CASES / "qcrit_hierarchical_unpowered_tile.sp").read_text())
    subckts = qcrit.read_subckts(twin)
    assert qcrit.unpowered_nets(subckts, "botkeep_tile", "botkeep_bitcell", "strike_q", "strike_qb") == [
        "dummy_q_m1_0", "dummy_qb_m1_0", "dummy_source_m1_0"]


@pytest.mark.parametrize("tile, message", [
    ("qcrit_flat_open_latch_tile.sp", "3 coupling capacitors do not sit on the 2 latches"),
    ("qcrit_flat_unlabelled_tile.sp", "strike_q and strike_qb are not the two nodes of a latch"),
    ("qcrit_flat_unpowered_struck_tile.sp", "the pull-ups of strike_q and strike_qb draw from no port"),
])
def test_garbled_flat_tile_fails(tmp_path, tile, message):
    completed = run_command(tmp_path, CASES / tile, plain_header(tmp_path), "--cases", "q_high")
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


def test_flat_tile_cells_hold_their_written_state(tmp_path):
    header = kit_header(tmp_path)
    subckts = qcrit.read_subckts(FLAT_TILE)
    ports = qcrit.tile_connections(subckts["botkeep_tile"]["ports"], "strike_q", "strike_qb")
    deck = qcrit.build_deck("q_high", header, FLAT_TILE, "botkeep_tile", ports, FLAT_OTHERS, VDD)
    # Our own control block: no strike, and every storage node at the end.
    nodes = [node for pair in FLAT_OTHERS for node in pair]
    control = ".control\ntran 10p 1u 0 10n\n" + "".join(
        f"let last = v(xtile.{node})[length(time) - 1]\necho node {node} $&last\n" for node in nodes)
    deck = deck[:deck.index(".save")] + control + ".endc\n.end\n"
    path = tmp_path / "hold.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, check=True).stdout
    last = {node: float(value) for node, value in re.findall(r"^node (\S+) (\S+)$", output, re.MULTILINE)}
    assert set(last) == set(nodes)
    for index, (q, qb) in enumerate(FLAT_OTHERS):
        high, low = (q, qb) if index % 2 == 0 else (qb, q)
        assert last[high] > 0.95 * VDD and last[low] < 0.05 * VDD


def test_flat_tile_matches_its_hierarchical_twin(tmp_path):
    header = kit_header(tmp_path)
    twin = tmp_path / "twin.spice"
    twin.write_text((ROOT / "spice" / "botkeep_bitcell.sp").read_text()
                    + (CASES / "qcrit_hierarchical_tile.sp").read_text())
    assert flat_others(twin) == FLAT_OTHERS
    results = {}
    for name, netlist in (("flat", FLAT_TILE), ("twin", twin)):
        folder = tmp_path / name
        folder.mkdir()
        results[name] = run(folder, "q_high", netlist, header, halvings=8)
    quantum = results["flat"].quantum_fc
    assert abs(results["flat"].qcrit_fc - results["twin"].qcrit_fc) <= 2 * quantum


# CELL RAIL
# The rail tile flips at half of vcell, so its critical charge is C vcell / 2: 2.0 fC at 0.4 V
# against 3.0 fC on vdd.
@pytest.mark.parametrize("options, environment, vcell", [
    ((), {}, VDD),
    ((), {"SIGNOFF_VCELL": "0.4"}, 0.4),
    (("--vcell", "0.3"), {}, 0.3),
    (("--vcell", "0.3"), {"SIGNOFF_VCELL": "0.4"}, 0.3),
])
def test_cell_rail_sets_the_critical_charge(tmp_path, options, environment, vcell):
    completed = run_command(tmp_path, CASES / "qcrit_rail_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high,q_low", *options, environment=environment)
    assert completed.returncode == 0, completed.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    expected = CAPACITANCE_FF * vcell / 2
    for case in ("q_high", "q_low"):
        assert float(figures[f"qcrit_{case}_fc"]) == pytest.approx(expected, rel=0.03)
    deck = (tmp_path / "qcrit_q_high.sp").read_text()
    assert float(re.search(r"^vrail vcell 0 (\S+)$", deck, re.MULTILINE).group(1)) == vcell
    assert float(re.search(r"^\.ic v\(strike_q\)=(\S+)$", deck, re.MULTILINE).group(1)) == vcell
    assert "\nvsupply vdd 0 {vdd}\n" in deck


def test_cell_rail_reaches_the_tile_port(tmp_path):
    subckts = qcrit.read_subckts(CASES / "qcrit_rail_tile.sp")
    ports = subckts["botkeep_tile"]["ports"]
    connections = qcrit.tile_connections(ports, "strike_q", "strike_qb")
    assert connections[ports.index("vcell")] == "vcell"
    assert connections[ports.index("vdd")] == "vdd"
    assert {connections[ports.index(line)] for line in ("bl0", "blb2", "rbl1")} == {"vdd"}


@pytest.mark.parametrize("text", ["0.4V", "", "rail", "0", "-0.4", "nan", "inf", "0.7"])
def test_bad_cell_rail_fails(tmp_path, text):
    for options, environment in (((), {"SIGNOFF_VCELL": text}), ((f"--vcell={text}",), {})):
        completed = run_command(tmp_path, CASES / "qcrit_rail_tile.sp", plain_header(tmp_path),
                                "--cases", "q_high", *options, environment=environment)
        assert completed.returncode != 0
        assert "cell rail" in completed.stderr
        assert completed.stdout == ""
        assert not (tmp_path / "qcrit_q_high.sp").exists()


def test_cell_rail_on_a_tile_without_the_port_fails(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp", plain_header(tmp_path),
                            "--cases", "q_high", "--vcell", "0.4")
    assert completed.returncode != 0
    assert "no port vcell" in completed.stderr
    assert completed.stdout == ""
