import os
import re
import sys
from pathlib import Path

from botkeep import qcrit, run_cost

# HOLD
# From the written state, ngspice finds the operating point nearest to it. A cell that cannot hold
# at the rail has no such state, so it lands on the other one; the transient then shows that the
# operating point is the settled state and not a balance point that regeneration leaves slowly.
WINDOW = 1e-3
STEPS = 200
HELD_FRACTION = 0.5
# Mismatch can leave a cell able to hold one value and not the other, so each cell is written
# both ways, in two runs of the same sample.
ORDERS = ("data", "complement")

RECORD_PATTERN = re.compile(r"^tile_hold: cell (\S+) (\S+) split (\S+)$")


def build_deck(header, netlist, cell, ports, pairs, vcell, window=WINDOW, unpowered=()):
    """pairs is a list of (high node, low node) in the order of the written data, and unpowered
    the nets of the latches that hold nothing."""
    nodesets = []
    for high, low in pairs:
        nodesets.append(f".nodeset v({high})={vcell!r} v({low})=0")
    nodesets += [f".nodeset v(xtile.{net})=0" for net in unpowered]
    saves = " ".join(f"v({node})" for pair in pairs for node in pair)
    checks = []
    for high, low in pairs:
        checks.append(f"let split = v({high})[points - 1] - v({low})[points - 1]\n"
                      f"echo tile_hold: cell {high} {low} split $&split")
    return f"""* tile hold at a cell rail of {vcell!r} V
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

* SUPPLY AND TILE
* n-wells and bitlines on vdd, wordlines low, pull-up sources on the cells' rail
vsupply vdd 0 {{vdd}}
vrail vcell 0 {vcell!r}
xtile {' '.join(ports)} {cell}

* WRITTEN STATE
{chr(10).join(nodesets)}

.save {saves}
.tran {window / STEPS!r} {window!r} 0 {window / STEPS!r}

.control
set num_threads=1
run
let points = length(time)
{chr(10).join(checks)}
.endc
.end
"""


def storage_pairs(subckts, cell, bitcell, order="data"):
    """(high, low) of every latch in the tile, the struck cell first, neighbours alternating.

    The complement order swaps every pair.
    """
    if order not in ORDERS:
        raise ValueError(f"unknown order {order}")
    others = qcrit.other_storage_nets(subckts, cell, bitcell, "strike_q", "strike_qb")
    pairs = [("strike_q", "strike_qb")]
    for index, (q, qb) in enumerate(others):
        high, low = (q, qb) if index % 2 == 0 else (qb, q)
        pairs.append((f"xtile.{high}", f"xtile.{low}"))
    if order == "complement":
        pairs = [(low, high) for high, low in pairs]
    return pairs


def parse_splits(output, pairs):
    for line in output.splitlines():
        if qcrit.ERROR_PATTERN.search(line) and not line.startswith("tile_hold: "):
            raise qcrit.QcritError(f"ngspice: {line.strip()}")
    found = {}
    for line in output.splitlines():
        if line.startswith("tile_hold"):
            match = RECORD_PATTERN.match(line)
            if not match or not re.fullmatch(qcrit.NUMBER_PATTERN, match.group(3)):
                raise qcrit.QcritError(f"garbled record: {line}")
            found[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [pair for pair in pairs if pair not in found]
    if missing or len(found) != len(pairs):
        raise qcrit.QcritError(f"{len(missing)} of {len(pairs)} cells have no split")
    return [found[pair] for pair in pairs]


def bits_lost(splits, vcell):
    """Cells whose split in the direction of their data ends below half of the rail."""
    return sum(split < HELD_FRACTION * vcell for split in splits)


def run(header, netlist, cell, bitcell, directory, vcell_text, window=WINDOW):
    subckts = qcrit.read_subckts(netlist)
    if cell not in subckts:
        raise qcrit.QcritError(f"netlist {netlist} has no subckt {cell}")
    if "vcell" not in subckts[cell]["ports"]:
        raise qcrit.QcritError(f"tile {cell} has no port vcell")
    if vcell_text is None:
        raise qcrit.QcritError("cell rail is not given (--vcell or SIGNOFF_VCELL)")
    vdd = qcrit.corner_vdd(header)
    vcell = qcrit.read_vcell(vcell_text, vdd)
    ports = qcrit.tile_connections(subckts[cell]["ports"], "strike_q", "strike_qb")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(qcrit.SPICEINIT)
    splits = []
    unpowered = qcrit.unpowered_nets(subckts, cell, bitcell, "strike_q", "strike_qb")
    for order in ORDERS:
        pairs = storage_pairs(subckts, cell, bitcell, order)
        deck_path = directory / f"tile_hold_{order}.sp"
        deck_path.write_text(build_deck(header, netlist, cell, ports, pairs, vcell, window, unpowered))
        completed = qcrit.subprocess.run(["ngspice", "-b", str(deck_path)], cwd=directory,
                                         stdin=qcrit.subprocess.DEVNULL, capture_output=True, text=True,
                                         errors="replace")
        output = completed.stdout + completed.stderr
        (directory / f"tile_hold_{order}.log").write_text(output)
        splits += parse_splits(output, pairs)
        if completed.returncode != 0:
            raise qcrit.QcritError(f"ngspice exited with {completed.returncode} on the {order} order")
    return vcell, splits


def main(argv=None):
    parser = qcrit.tile_parser("python3 -m botkeep.tile_hold", "Cells of a tile that lose their data at a cell rail")
    parser.add_argument("--vcell", default=os.environ.get("SIGNOFF_VCELL"), help="level of the port vcell in V")
    arguments = parser.parse_args(argv)
    qcrit.require_paths(parser, arguments)
    try:
        vcell, splits = run(arguments.header, arguments.netlist, arguments.cell.lower(),
                            arguments.bitcell.lower(), arguments.dir, arguments.vcell)
    except (qcrit.QcritError, OSError, ValueError) as error:
        print(f"tile_hold: {error}", file=sys.stderr)
        return 1
    finally:
        run_cost.print_children_cost(sys.stderr)
    print(f"bits_lost = {bits_lost(splits, vcell)}")
    print(f"bits_checked = {len(splits)}")
    print(f"least_split_v = {min(splits):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
