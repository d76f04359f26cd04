import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from botkeep import run_cost

# STRIKE
TAU = 500e-12
# The whole pulse must sit well inside the first window.
LONGEST_TAU = 100e-9
# The tank is an RC node that decays with the pulse's time constant and drives the strike
# source. Any integration formula moves the same charge out of the tank as into the cell, so
# the injected charge is exact at any step size. Its charge sits far above chgtol, so the
# truncation-error control keeps steps fine while the pulse lasts.
TANK_CAPACITANCE = 1e-9
TANK_VOLTAGE = 1.0

# SEARCH
# Charges are counted in quanta of upper/2^halvings fC, so every value that the control
# script writes with $& (six digits) is an exact integer.
UPPER_FC = 40.0
HALVINGS = 12
WIDENINGS = 2

# WINDOWS
# Near the flip boundary the cell regenerates over tens of microseconds at tt and up to
# milliseconds at ss and 0 C, so the windows grow from 1 us to 16 ms.
FIRST_WINDOW = 1e-6
WINDOW_FACTOR = 4
EXTENSIONS = 7
STEPS_PER_WINDOW = 100
PRINT_STEP = 10e-12
SETTLED_FRACTION = 0.8
CHARGE_TOLERANCE = 0.01
PULSE_POINTS = 10

# The same settings as signoff's own decks; ngspice reads them from the run folder.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

CASES = ("q_high", "q_low", "qb_high", "qb_low")
MIM_MODEL = "cap_mim_m3"

ERROR_PATTERN = re.compile(
    r"error|fatal|abort|timestep too small|singular|can't find|could not find|"
    r"unknown|not found|no such|cannot|failed|undefined",
    re.IGNORECASE,
)
RECORD_PATTERN = re.compile(r"^qcrit: (\w+)(.*)$")
NUMBER_PATTERN = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class QcritError(Exception):
    pass


@dataclass
class Trial:
    units: int
    flipped: bool
    window: float
    difference: float
    delivered_fc: float


@dataclass
class CaseResult:
    name: str
    qcrit_fc: float
    trials: list
    quantum_fc: float


# NETLIST
def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"netlist {path} does not exist")
    subckts = {}
    current = None
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise QcritError(f"netlist {path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise QcritError(f"netlist {path}: .subckt {words[1]} inside {current}")
            if len(words) < 3:
                raise QcritError(f"netlist {path}: .subckt line without ports: {line}")
            current = words[1].lower()
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            subckts[current] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise QcritError(f"netlist {path}: .ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            subckts[current]["instances"].append((keyword, nets[:-1], nets[-1]))
    if current is not None:
        raise QcritError(f"netlist {path}: .subckt {current} has no .ends")
    return subckts


def tile_connections(ports, node_q, node_qb):
    connections = []
    for port in ports:
        if port in (node_q, node_qb):
            connections.append(port)
        elif re.fullmatch(r"[wr]wl\d*", port) or port == "vss":
            connections.append("0")
        elif re.fullmatch(r"(bl|blb|rbl)\d*", port) or port == "vdd":
            connections.append("vdd")
        elif port == "vcell":
            connections.append("vcell")
        else:
            raise QcritError(f"tile port {port} is no wordline, bitline, rail or struck node")
    for node in (node_q, node_qb):
        if node not in ports:
            raise QcritError(f"tile has no port {node}")
    return connections


def storage_nets(subckts, cell, bitcell, node_q, node_qb):
    """The other powered latches as (q, qb) pairs, and the nets of the unpowered ones with their
    pull-up sources."""
    instances = subckts[cell]["instances"]
    models = {model for _, _, model in instances}
    if bitcell in models:
        return bitcell_storage_nets(subckts, cell, bitcell, node_q, node_qb)
    return flat_storage_nets(instances, subckts[cell]["ports"], node_q, node_qb)


def other_storage_nets(subckts, cell, bitcell, node_q, node_qb):
    return storage_nets(subckts, cell, bitcell, node_q, node_qb)[0]


# The unpowered latches have no path to a rail but leakage, so a deck starts them at 0 V; without
# that, the operating point falls back to gmin stepping and loses the written state.
def unpowered_nets(subckts, cell, bitcell, node_q, node_qb):
    return storage_nets(subckts, cell, bitcell, node_q, node_qb)[1]


# A latch whose pull-ups draw from no port of the tile, such as a dummy of the ring, is unpowered
# and holds no data, so it is left out.
def bitcell_storage_nets(subckts, cell, bitcell, node_q, node_qb):
    if bitcell not in subckts:
        raise QcritError(f"tile {cell} holds {bitcell} cells that the netlist lacks")
    bitcell_ports = subckts[bitcell]["ports"]
    if "q" not in bitcell_ports or "qb" not in bitcell_ports:
        raise QcritError(f"bit cell {bitcell} has no ports q and qb")
    if "vcell" not in bitcell_ports:
        raise QcritError(f"bit cell {bitcell} has no port vcell")
    tile_ports = subckts[cell]["ports"]
    pairs = []
    unpowered = set()
    for name, nets, model in subckts[cell]["instances"]:
        if model != bitcell:
            continue
        if len(nets) != len(bitcell_ports):
            raise QcritError(f"instance {name} of {bitcell} has {len(nets)} nets, "
                             f"not {len(bitcell_ports)}")
        q = nets[bitcell_ports.index("q")]
        qb = nets[bitcell_ports.index("qb")]
        supply = nets[bitcell_ports.index("vcell")]
        if supply not in tile_ports:
            if {q, qb} == {node_q, node_qb}:
                raise QcritError(f"the pull-ups of {node_q} and {node_qb} draw from no port")
            unpowered |= {q, qb, supply}
        elif {q, qb} != {node_q, node_qb}:
            pairs.append((q, qb))
    return pairs, sorted(unpowered)


# An extracted tile is flat, so its latches are found as pairs of nets that gate each other's
# pull-downs. Ports are rails and lines, never storage nodes, except the struck pair.
def flat_storage_nets(instances, ports, node_q, node_qb):
    gates = {}
    sources = {}
    capacitors = []
    for name, nets, model in instances:
        if MIM_MODEL in model:
            if len(nets) != 2:
                raise QcritError(f"capacitor {name} has {len(nets)} nets, not 2")
            capacitors.append(frozenset(nets))
        elif "nfet" in model or "pfet" in model:
            if len(nets) != 4:
                raise QcritError(f"transistor {name} has {len(nets)} nets, not 4")
            drain, gate, source, _ = nets
            if "pfet" in model:
                # each net a PMOS joins to another, so a pull-up's node is supplied from a port
                sources.setdefault(drain, set()).add(source)
                sources.setdefault(source, set()).add(drain)
                continue
            for node in (drain, source):
                gates.setdefault(node, set()).add(gate)
    if not gates and not capacitors:
        return [], []
    others = set(ports) - {node_q, node_qb}
    pairs = set()
    for node, gated in gates.items():
        for gate in gated:
            if gate != node and node in gates.get(gate, ()) and not {node, gate} & others:
                pairs.add(frozenset((node, gate)))
    struck = frozenset((node_q, node_qb))
    if struck not in pairs:
        raise QcritError(f"{node_q} and {node_qb} are not the two nodes of a latch")
    nodes = [node for pair in pairs for node in pair]
    shared = sorted({node for node in nodes if nodes.count(node) > 1})
    if shared:
        raise QcritError(f"nets {', '.join(shared)} belong to more than one latch")
    if capacitors and sorted(map(sorted, capacitors)) != sorted(map(sorted, pairs)):
        raise QcritError(f"{len(capacitors)} coupling capacitors do not sit on the "
                         f"{len(pairs)} latches")
    supplied = {node for node, nets in sources.items() if nets & set(ports)}
    powered = {pair for pair in pairs if pair <= supplied}
    if struck not in powered:
        raise QcritError(f"the pull-ups of {node_q} and {node_qb} draw from no port")
    unpowered = {node for pair in pairs - powered for node in pair}
    unpowered |= {net for node in set(unpowered) for net in sources.get(node, ()) if net not in ports}
    return sorted(tuple(sorted(pair)) for pair in powered - {struck}), sorted(unpowered)


# HEADER
def read_vdd(path):
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"header {path} does not exist")
    values = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", path.read_text(errors="replace"),
                        re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise QcritError(f"header {path} holds {len(values)} lines .param vdd=, not one")
    try:
        vdd = float(values[0])
    except ValueError:
        raise QcritError(f"header {path}: vdd {values[0]} is not a number") from None
    if not 0 < vdd < 5:
        raise QcritError(f"header {path}: vdd {vdd} is out of range")
    return vdd


def corner_vdd(path):
    """The header's vdd, which must agree with signoff's SIGNOFF_VDD where that is set."""
    vdd = read_vdd(path)
    expected = os.environ.get("SIGNOFF_VDD")
    if expected and abs(float(expected) - vdd) > 1e-9:
        raise QcritError(f"header vdd {vdd} differs from SIGNOFF_VDD {expected}")
    return vdd


def read_vcell(text, vdd):
    """The level of the cells' rail, vdd when it is not given."""
    if text is None:
        return vdd
    try:
        vcell = float(text)
    except (TypeError, ValueError):
        raise QcritError(f"cell rail {text!r} is not a number in volts") from None
    if not 0 < vcell <= vdd:
        raise QcritError(f"cell rail {vcell!r} V is not between 0 and vdd {vdd!r} V")
    return vcell


def read_tau(text):
    try:
        tau = float(text)
    except (TypeError, ValueError):
        raise QcritError(f"time constant {text!r} is not a number in seconds") from None
    if not 0 < tau <= LONGEST_TAU:
        raise QcritError(f"time constant {tau!r} s is not between 0 and {LONGEST_TAU!r} s")
    return tau


# DECK
def build_deck(case, header, netlist, cell, ports, other_nets, vdd, node_q="strike_q",
               node_qb="strike_qb", upper_fc=UPPER_FC, halvings=HALVINGS, tau=TAU, vcell=None,
               unpowered=()):
    vcell = vdd if vcell is None else vcell
    struck, state = case.split("_")
    struck_node = node_q if struck == "q" else node_qb
    q_high = (struck == "q") == (state == "high")
    start_sign = 1 if q_high else -1
    quantum_fc = upper_fc / 2**halvings
    # A struck high node loses charge, so the current leaves it; a low node gains charge.
    terminals = f"{struck_node} probe" if state == "high" else f"probe {struck_node}"
    gain = f"{{charge_fc*1e-15/({tau!r}*{TANK_VOLTAGE!r})}}"

    # A high node sits on the cells' rail through its pull-up, so it starts there.
    initial = [f"v(tank)={TANK_VOLTAGE!r}",
               f"v({node_q})={vcell if q_high else 0!r}",
               f"v({node_qb})={0 if q_high else vcell!r}"]
    # Other cells alternate so that neighbours hold both states.
    for index, (q, qb) in enumerate(other_nets):
        high = index % 2 == 0
        initial.append(f"v(xtile.{q})={vcell if high else 0!r}")
        initial.append(f"v(xtile.{qb})={0 if high else vcell!r}")
    initial_lines = "\n".join(f".ic {entry}" for entry in initial)
    initial_lines += "".join(f"\n.nodeset v(xtile.{net})=0" for net in unpowered)

    threshold = SETTLED_FRACTION * vcell
    return f"""* qcrit {case}, tau {tau!r} s
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"

.param charge_units=0
.param charge_fc={{charge_units*{quantum_fc!r}}}

* SUPPLY AND TILE
* n-wells and bitlines on vdd, pull-up sources on the cells' rail
vsupply vdd 0 {{vdd}}
vrail vcell 0 {vcell!r}
xtile {' '.join(ports)} {cell}

* STRIKE
ctank tank 0 {TANK_CAPACITANCE!r}
rtank tank 0 {tau / TANK_CAPACITANCE!r}
gstrike {terminals} tank 0 {gain}
vprobe probe 0 0

* WRITTEN STATE
{initial_lines}

.save v({node_q}) v({node_qb}) i(vprobe)

.control
set num_threads=1

* STATE
* Vectors made here live in the const plot and survive each destroy.
let lower = 0
let upper = {2**halvings}
let widenings = 0
let halvings = 0
let stage = 0
let trial = 0
let charge = 0
let window = 0
let max_step = 0
let extension = 0
let decided = 0
let flipped = 0
let end_time = 0
let difference = 0
let delivered = 0
let points = 0
let pulse_points = 0
let failed = 0

* STAGES
* 0 checks that the lower bracket holds, 1 that the upper flips, 2 halves, 3 is done
while stage lt 3
  if stage eq 0
    let charge = lower
  end
  if stage eq 1
    let charge = upper
  end
  if stage eq 2
    let charge = (lower + upper) / 2
  end
  * The strike's gain is altered in place. alterparam with reset gave the same charges to the
  * last digit but read the tile again for every trial, a third of the run's CPU time.
  let gain = charge * {quantum_fc!r} * 1e-15 / ({tau!r} * {TANK_VOLTAGE!r})
  alter gstrike gain = $&gain

  * WINDOWS
  let window = {FIRST_WINDOW!r}
  let extension = 0
  let decided = 0
  while decided eq 0 and extension le {EXTENSIONS}
    let max_step = window / {STEPS_PER_WINDOW}
    let end_time = 0
    let difference = 0
    destroy all
    tran {PRINT_STEP!r} $&window 0 $&max_step
    let points = length(time)
    let end_time = time[points - 1]
    if end_time lt window * 0.999999
      echo qcrit: failed transient stopped at $&end_time of $&window
      let failed = 1
      let decided = 1
    else
      let difference = v({node_q})[points - 1] - v({node_qb})[points - 1]
      if abs(difference) gt {threshold!r}
        let decided = 1
      else
        let extension = extension + 1
        let window = window * {WINDOW_FACTOR}
      end
    end
  end
  if failed eq 1
    break
  end
  if decided eq 0
    echo qcrit: undecided units $&charge difference $&difference
    let failed = 1
    break
  end

  * PULSE RESOLUTION
  let pulse_points = mean(time lt {5 * tau!r}) * points
  if pulse_points lt {PULSE_POINTS}
    echo qcrit: coarse pulse has $&pulse_points points in five time constants
    let failed = 1
    break
  end

  * DELIVERED CHARGE
  let delivered = -1
  let current = i(vprobe)
  let steps = time[1, points - 1] - time[0, points - 2]
  let pairs = current[0, points - 2] + current[1, points - 1]
  let delivered = abs(mean(steps * pairs) * (points - 1) / 2) * 1e15
  let flipped = 0
  if difference * {start_sign} lt 0
    let flipped = 1
  end
  echo qcrit: trial index $&trial units $&charge flipped $&flipped window $&window difference $&difference delivered_fc $&delivered
  let trial = trial + 1

  * BRACKETS
  if stage eq 0
    if flipped eq 1
      echo qcrit: broken lower bracket flips
      let failed = 1
      break
    end
    let stage = 1
  else
    if stage eq 1
      if flipped eq 1
        let stage = 2
      else
        if widenings ge {WIDENINGS}
          echo qcrit: broken upper bracket holds after $&widenings widenings
          let failed = 1
          break
        end
        let lower = upper
        let upper = upper * 2
        let widenings = widenings + 1
      end
    else
      if flipped eq 1
        let upper = charge
      else
        let lower = charge
      end
      let halvings = halvings + 1
      if halvings ge {halvings}
        let stage = 3
      end
    end
  end
end

if failed eq 0
  echo qcrit: done lower $&lower upper $&upper
end
.endc
.end
"""


# NGSPICE
def parse_records(output):
    records = []
    for line in output.splitlines():
        if ERROR_PATTERN.search(line) and not line.startswith("qcrit: "):
            raise QcritError(f"ngspice: {line.strip()}")
        match = RECORD_PATTERN.match(line)
        if match:
            records.append((match.group(1), match.group(2).split()))
        elif line.startswith("qcrit"):
            raise QcritError(f"unparsed record: {line}")
    return records


def parse_fields(words, names):
    if len(words) != 2 * len(names) or words[0::2] != list(names):
        raise QcritError(f"garbled record: {' '.join(words)}")
    values = []
    for text in words[1::2]:
        if not re.fullmatch(NUMBER_PATTERN, text):
            raise QcritError(f"garbled number {text} in record: {' '.join(words)}")
        values.append(float(text))
    return values


def check_search(trials, halvings, lower, upper):
    if not trials or trials[0].units != 0 or trials[0].flipped:
        raise QcritError("the search does not start with a holding lower bracket")
    low, high = 0, 2**halvings
    index = 1
    while index < len(trials) and trials[index].units == high and not trials[index].flipped:
        low, high = high, 2 * high
        index += 1
        if index - 1 > WIDENINGS:
            raise QcritError(f"the search widened its upper bracket more than {WIDENINGS} times")
    if index >= len(trials) or trials[index].units != high or not trials[index].flipped:
        raise QcritError("the search has no flipping upper bracket")
    index += 1
    if len(trials) - index != halvings:
        raise QcritError(f"the search made {len(trials) - index} halvings, not {halvings}")
    for trial in trials[index:]:
        if trial.units != (low + high) // 2 or (low + high) % 2:
            raise QcritError(f"trial at {trial.units} quanta is not the bracket's midpoint")
        if trial.flipped:
            high = trial.units
        else:
            low = trial.units
    if (low, high) != (lower, upper) or high - low != 1:
        raise QcritError(f"the search ends at {low}..{high}, ngspice says {lower}..{upper}")
    return high


def run_ngspice(deck_path, log_path, quantum_fc, halvings=HALVINGS):
    completed = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=Path(deck_path).parent,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               errors="replace")
    output = completed.stdout + completed.stderr
    Path(log_path).write_text(output)
    records = parse_records(output)
    if completed.returncode != 0:
        raise QcritError(f"ngspice exited with {completed.returncode}, see {log_path}")
    trials = []
    bracket = None
    for kind, words in records:
        if kind == "trial":
            index, units, flipped, window, difference, delivered = parse_fields(
                words, ("index", "units", "flipped", "window", "difference", "delivered_fc"))
            if index != len(trials) or units != int(units) or flipped not in (0, 1):
                raise QcritError(f"garbled trial record: {' '.join(words)}")
            trials.append(Trial(int(units), bool(flipped), window, difference, delivered))
        elif kind == "done":
            lower, upper = parse_fields(words, ("lower", "upper"))
            bracket = (int(lower), int(upper))
        else:
            raise QcritError(f"{kind} {' '.join(words)}, see {log_path}")
    if bracket is None:
        raise QcritError(f"ngspice ended without a result, see {log_path}")
    for trial in trials:
        charge = trial.units * quantum_fc
        if abs(trial.delivered_fc - charge) > CHARGE_TOLERANCE * charge + 1e-6:
            raise QcritError(f"delivered {trial.delivered_fc} fC for {charge} fC, see {log_path}")
    upper = check_search(trials, halvings, *bracket)
    return trials, upper


def run_case(case, header, netlist, cell, bitcell, node_q, node_qb, directory,
             upper_fc=UPPER_FC, halvings=HALVINGS, tau=TAU, vcell=None):
    subckts = read_subckts(netlist)
    if cell not in subckts:
        raise QcritError(f"netlist {netlist} has no subckt {cell}")
    ports = tile_connections(subckts[cell]["ports"], node_q, node_qb)
    other_nets, unpowered = storage_nets(subckts, cell, bitcell, node_q, node_qb)
    vdd = read_vdd(header)
    vcell = read_vcell(vcell, vdd)
    if vcell != vdd and "vcell" not in subckts[cell]["ports"]:
        raise QcritError(f"tile {cell} has no port vcell for a cell rail of {vcell!r} V")
    deck = build_deck(case, header, netlist, cell, ports, other_nets, vdd, node_q, node_qb,
                      upper_fc, halvings, tau, vcell, unpowered)
    directory = Path(directory)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck_path = directory / f"qcrit_{case}.sp"
    deck_path.write_text(deck)
    quantum_fc = upper_fc / 2**halvings
    trials, upper = run_ngspice(deck_path, directory / f"qcrit_{case}.log", quantum_fc, halvings)
    # The upper bracket is the smallest charge seen to flip the cell.
    return CaseResult(case, upper * quantum_fc, trials, quantum_fc)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def smallest(figures):
    if not figures:
        raise QcritError("no case to pick from")
    name = min(figures, key=figures.get)
    return name, figures[name]


# COMMAND
def tile_parser(prog, description):
    """Options of a command bench on a tile, with signoff's variables as defaults."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default="botkeep_tile")
    parser.add_argument("--bitcell", default="botkeep_bitcell")
    return parser


def require_paths(parser, arguments):
    for name in ("netlist", "header", "dir"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")


def parse_arguments(argv):
    parser = tile_parser("python3 -m botkeep.qcrit", "Critical charge of the struck cell of a tile")
    parser.add_argument("--node-q", default="strike_q")
    parser.add_argument("--node-qb", default="strike_qb")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--upper", type=float, default=UPPER_FC, help="first upper bracket in fC")
    parser.add_argument("--halvings", type=int, default=HALVINGS)
    parser.add_argument("--tau", default=os.environ.get("SIGNOFF_TAU", repr(TAU)),
                        help="time constant of the strike in s")
    parser.add_argument("--vcell", default=os.environ.get("SIGNOFF_VCELL"),
                        help="level of the tile's port vcell in V, vdd when not given")
    arguments = parser.parse_args(argv)
    require_paths(parser, arguments)
    if arguments.upper <= 0 or not 1 <= arguments.halvings <= 16:
        parser.error("--upper must be positive and --halvings between 1 and 16")
    try:
        arguments.tau = read_tau(arguments.tau)
        if arguments.vcell is not None:
            read_vcell(arguments.vcell, float("inf"))
    except QcritError as error:
        parser.error(str(error))
    arguments.cases = arguments.cases.split(",")
    for case in arguments.cases:
        if case not in CASES:
            parser.error(f"unknown case {case}")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        return search(arguments)
    finally:
        run_cost.print_children_cost(sys.stderr)


def search(arguments):
    try:
        corner_vdd(arguments.header)
        Path(arguments.dir).mkdir(parents=True, exist_ok=True)
        figures = {}
        for case in arguments.cases:
            before = children_cpu()
            result = run_case(case, arguments.header, arguments.netlist, arguments.cell.lower(),
                              arguments.bitcell.lower(), arguments.node_q.lower(),
                              arguments.node_qb.lower(), arguments.dir, arguments.upper,
                              arguments.halvings, arguments.tau, arguments.vcell)
            print(f"{case}: {len(result.trials)} trials, longest window "
                  f"{max(trial.window for trial in result.trials):g} s, "
                  f"{children_cpu() - before:.1f} s of CPU", file=sys.stderr)
            figures[case] = result.qcrit_fc
    except (QcritError, OSError, ValueError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    weakest, value = smallest(figures)
    vcell = "vdd" if arguments.vcell is None else f"{float(arguments.vcell):g} V"
    print(f"weakest case: {weakest}, tau {arguments.tau:g} s, cell rail {vcell}", file=sys.stderr)
    for name, figure in figures.items():
        print(f"qcrit_{name}_fc = {figure:.4f}")
    print(f"qcrit_fc = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
