import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from botkeep import qcrit, run_cost, tile_hold

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.6


def plain_header(folder):
    path = folder / "header.spice"
    path.write_text(f"* test header\n.temp 25\n.param vdd={VDD}\n")
    return path


def run_command(folder, netlist, *options, environment=None):
    environment = {**{name: value for name, value in os.environ.items()
                      if not name.startswith("SIGNOFF_")}, **(environment or {})}
    return subprocess.run(
        [sys.executable, "-m", "botkeep.tile_hold", "--netlist", str(netlist), "--header",
         str(plain_header(folder)), "--dir", str(folder), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE)}


# KNOWN ANSWERS
# Each latch drives its nodes to vcell or vss through 10 nS. A 1 nA sink on a high node holds it
# 0.1 V below the rail while the rail is above 0.2 V and flips it below.
@pytest.mark.parametrize("vcell", [0.3, 0.45])
def test_held_tile_loses_nothing(tmp_path, vcell):
    values = figures(run_command(tmp_path, CASES / "hold_tile.sp", "--vcell", str(vcell)))
    assert values == {"bits_lost": 0, "bits_checked": 6, "least_split_v": pytest.approx(vcell, abs=1e-3)}


@pytest.mark.parametrize("tile", ["hold_sink_struck_tile.sp", "hold_sink_neighbour_tile.sp"])
def test_sink_is_the_least_split_wherever_it_is(tmp_path, tile):
    values = figures(run_command(tmp_path, CASES / tile, "--vcell", "0.3"))
    assert values["bits_lost"] == 0
    assert values["least_split_v"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("vcell, lost", [(0.3, 0), (0.15, 1)])
def test_rail_level_decides_a_weak_cell(tmp_path, vcell, lost):
    values = figures(run_command(tmp_path, CASES / "hold_sink_struck_tile.sp",
                                 environment={"SIGNOFF_VCELL": str(vcell)}))
    assert values["bits_lost"] == lost


# A sink on a node that is low in the written data shows only in the complement. Flipped, the
# node sits 0.1 V below 0 V against the other node on the rail.
@pytest.mark.parametrize("vcell, lost, least", [(0.3, 0, 0.2), (0.15, 1, -0.25)])
def test_complement_is_held_too(tmp_path, vcell, lost, least):
    values = figures(run_command(tmp_path, CASES / "hold_sink_complement_tile.sp", "--vcell", str(vcell)))
    assert values["bits_lost"] == lost
    assert values["least_split_v"] == pytest.approx(least, abs=0.005)


@pytest.mark.parametrize("order, expected", [
    ("data", [("strike_q", "0.4", "strike_qb", "0"), ("xtile.q_0_0", "0.4", "xtile.qb_0_0", "0"),
              ("xtile.qb_0_2", "0.4", "xtile.q_0_2", "0")]),
    ("complement", [("strike_qb", "0.4", "strike_q", "0"), ("xtile.qb_0_0", "0.4", "xtile.q_0_0", "0"),
                    ("xtile.q_0_2", "0.4", "xtile.qb_0_2", "0")]),
])
def test_deck_writes_every_cell_and_its_rail(tmp_path, order, expected):
    figures(run_command(tmp_path, CASES / "hold_tile.sp", "--vcell", "0.4"))
    deck = (tmp_path / f"tile_hold_{order}.sp").read_text()
    assert "\nvrail vcell 0 0.4\n" in deck and "\nvsupply vdd 0 {vdd}\n" in deck
    nodesets = re.findall(r"^\.nodeset v\((\S+)\)=(\S+) v\((\S+)\)=(\S+)$", deck, re.MULTILINE)
    assert nodesets == expected


def test_bits_lost_counts_splits_below_half_the_rail():
    assert tile_hold.bits_lost([0.4, 0.21, 0.19, -0.3], 0.4) == 2


# FAILURES
@pytest.mark.parametrize("options, environment", [((), {}), ((), {"SIGNOFF_VCELL": ""}),
                                                  (("--vcell", "0.4V"), {}), (("--vcell", "0.9"), {})])
def test_missing_or_garbled_rail_fails(tmp_path, options, environment):
    completed = run_command(tmp_path, CASES / "hold_tile.sp", *options, environment=environment)
    assert completed.returncode != 0
    assert "cell rail" in completed.stderr
    assert completed.stdout == ""
    run_cost.parse_record(completed.stderr, "stderr")


def test_tile_without_its_rail_port_fails(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_capacitor_tile.sp", "--vcell", "0.4")
    assert completed.returncode != 0
    assert "no port vcell" in completed.stderr


def test_unknown_model_fails(tmp_path):
    completed = run_command(tmp_path, CASES / "qcrit_unknown_model_tile.sp", "--vcell", "0.4")
    assert completed.returncode != 0
    assert completed.stdout == ""


@pytest.mark.parametrize("output", [
    "tile_hold: cell strike_q strike_qb split 0.3\n",
    "tile_hold: cell strike_q strike_qb split 0.3\ntile_hold: cell xtile.q_0_0 xtile.qb_0_0 split high\n",
    "tile_hold: cell strike_q strike_qb split 0.3\nError: no such vector v(xtile.q_0_0)\n",
])
def test_missing_or_garbled_split_fails(output):
    pairs = [("strike_q", "strike_qb"), ("xtile.q_0_0", "xtile.qb_0_0")]
    with pytest.raises(qcrit.QcritError):
        tile_hold.parse_splits(output, pairs)


# UNPOWERED LATCHES
# A latch whose pull-ups draw from no port holds nothing: it is neither written nor counted, and
# the deck starts its nets at 0 V.
def test_unpowered_dummy_is_neither_written_nor_counted(tmp_path):
    subckts = qcrit.read_subckts(CASES / "qcrit_flat_unpowered_tile.sp")
    pairs = tile_hold.storage_pairs(subckts, "botkeep_tile", "botkeep_bitcell")
    assert pairs == [("strike_q", "strike_qb"), ("xtile.q_0_1", "xtile.qb_0_1")]
    ports = qcrit.tile_connections(subckts["botkeep_tile"]["ports"], "strike_q", "strike_qb")
    unpowered = qcrit.unpowered_nets(subckts, "botkeep_tile", "botkeep_bitcell", "strike_q", "strike_qb")
    deck = tile_hold.build_deck("header.spice", CASES / "qcrit_flat_unpowered_tile.sp", "botkeep_tile", ports,
                                pairs, 0.4, unpowered=unpowered)
    assert re.findall(r"^\.nodeset v\(xtile\.(dummy\S+|xdummy\S+)\)=(\S+)$", deck, re.MULTILINE) == [
        ("dummy_q_m1_0", "0"), ("dummy_qb_m1_0", "0"), ("xdummy_m1_0_source", "0")]
    assert deck.count("echo tile_hold: cell") == 2

