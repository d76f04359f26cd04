import importlib.util
import subprocess
from pathlib import Path

import pytest

from ngspice_output import clean_figures

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("generate_retention", ROOT / "scripts" / "generate_retention.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

CELL = ROOT / "spice" / "botkeep_bitcell.sp"
FOLDER = ROOT / "benches" / "retention"

# Switched conductances named as the kit's devices, so a deck runs without the kit: off currents
# of 1 nS (PMOS), 0.2 nS (nfet_01v8) and 0.1 nS (nfet_01v8_lvt).
TEST_DEVICES = """
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bchannel s d i = v(s,d)*(1e-9 + 1e-6/(1 + exp((0.375 - v(s,g))/0.02)))
cjunction d b 1f
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bchannel d s i = v(d,s)*(0.2e-9 + 1e-6/(1 + exp((0.375 - v(g,s))/0.02)))
cjunction d b 1f
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bchannel d s i = v(d,s)*(0.1e-9 + 1e-6/(1 + exp((0.375 - v(g,s))/0.02)))
cjunction d b 1f
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
cplates top bottom 10f
.ends
"""


def run_sleep(tmp_path, text, vdd=0.75):
    """A sleep deck with the test devices in place of the kit, run from the project's root."""
    lines = text.splitlines(keepends=True)
    path = tmp_path / "sleep.sp"
    path.write_text(lines[0] + f".param vdd={vdd}\n.temp 25\n" + TEST_DEVICES + "".join(lines[1:]))
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=ROOT)


# RAIL CELL
def test_rail_cell_moves_only_the_supply_terminals():
    text = generator.rail_cell(CELL.read_text())
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(lines) == 9
    for words in lines:
        if "pfet" in " ".join(words):
            assert words[3:5] == ["vcell", "nwell"]
        elif "nfet" in " ".join(words):
            assert words[4] == "psub"
            assert "vdd" not in words
    original = {line.split()[0]: line.split() for line in CELL.read_text().splitlines() if line.startswith("x")}
    for words in lines:
        assert [word for word in words if "=" in word] == [word for word in original[words[0]] if "=" in word]


@pytest.mark.parametrize("change", [
    ("xpull_up_q  q  qb vcell vdd", "xpull_up_q  q  qb vcell vss"),
    ("xpull_up_q  q  qb vcell vdd", "xpull_up_q  q  qb vdd vdd"),
    ("xpull_down_q  q  qb vss vss", "xpull_down_q  q  vdd vss vss"),
    (".ends botkeep_bitcell", ""),
    ("rbl q qb vcell vdd vss", "rbl q qb vdd vss"),
])
def test_garbled_cell_fails(change):
    text = CELL.read_text()
    assert change[0] in text
    with pytest.raises(generator.CellError):
        generator.rail_cell(text.replace(change[0], change[1]))


def test_committed_benches_are_generated():
    assert (FOLDER / "botkeep_bitcell_rails.sp").read_text().endswith(generator.rail_cell(CELL.read_text()))
    for name in generator.ATTEMPTS:
        assert (FOLDER / f"{name}_sleep.sp").read_text() == generator.sleep_deck(name)
        assert (FOLDER / f"{name}_write.sp").read_text() == generator.write_deck(name)


# KNOWN CURRENTS
# With today's rails every cell draws its off pull-up (1 nS) and, through its on pull-up, its off
# pull-down (0.2 nS) from the rail: 900 pA at 0.75 V. The bitlines feed the low side's access
# device (75 pA) and the read stack: 75 pA with qb high, 37.5 pA through two off devices with qb
# low, so 131.25 pA a bit on average.
def test_today_rails_known_currents(tmp_path):
    text = generator.sleep_deck("rails_today")
    rails = FOLDER / "botkeep_bitcell_rails.sp"
    text = text.replace(".include benches/retention/botkeep_bitcell_rails.sp", f".include {rails}")
    text = text.replace(".include benches/bench_io.sp", f".include {ROOT / 'benches' / 'bench_io.sp'}")
    values = clean_figures(run_sleep(tmp_path, text))
    assert values["leak_rail_pa_per_bit"] == pytest.approx(900, rel=0.02)
    assert values["leak_lines_pa_per_bit"] == pytest.approx(131.25, rel=0.02)
    assert values["leak_array_pa_per_bit"] == pytest.approx(1031.25, rel=0.02)
    assert values["rail_sleep_v"] == pytest.approx(0.75, abs=0.001)
    assert values["bit_errors"] == 0
    assert values["least_split_end_v"] == pytest.approx(0.75, abs=0.01)
    assert values["t_wake_rail_ns"] == 0


def test_wrong_data_counts_every_bit(tmp_path):
    text = generator.sleep_deck("rails_today")
    rails = FOLDER / "botkeep_bitcell_rails.sp"
    text = text.replace(".include benches/retention/botkeep_bitcell_rails.sp", f".include {rails}")
    text = text.replace(".include benches/bench_io.sp", f".include {ROOT / 'benches' / 'bench_io.sp'}")
    words = " ".join(str(word) for word in generator.FINAL)
    flipped = " ".join(str(word ^ 0xFFFF) for word in generator.FINAL)
    assert f"set words = ( {words} )" in text
    values = clean_figures(run_sleep(tmp_path, text.replace(f"set words = ( {words} )", f"set words = ( {flipped} )")))
    assert values["bit_errors"] == 32
    assert values["least_split_end_v"] < -0.7
