import argparse
import re
import sys
from pathlib import Path

# REDUCTION
# A coupling capacitor under the threshold goes to ground at both of its nets, so each net keeps
# its whole load and only small couplings lose their Miller effect. vdd and vss are ideal in
# every bench, so a capacitor to either is a load on its other net alone. Capacitors between the
# same two nets are merged.
THRESHOLD_F = 0.1e-15
GROUND = "vss"
QUIET = ("vdd", "vss")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


class ReduceError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    unit = match[2].lower() if match else None
    if not match or unit not in SCALE:
        raise ReduceError(f"garbled capacitance '{text}'")
    value = float(match[1]) * SCALE[unit]
    if value < 0:
        raise ReduceError(f"negative capacitance '{text}'")
    return value


def reduce(text, threshold=THRESHOLD_F):
    """The netlist with small couplings grounded, one capacitor for each pair and each net."""
    lines = text.splitlines()
    opened = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise ReduceError("the netlist holds no single .subckt ... .ends")
    couplings = {}
    grounded = {}
    kept = []
    for line in lines[opened[0] + 1:closed[0]]:
        if not line.startswith(("C", "c")):
            kept.append(line)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ReduceError(f"unread capacitor line '{line}'")
        _, first, second, value = fields
        capacitance = farads(value)
        if first == second:
            continue
        if first not in QUIET and second not in QUIET and capacitance >= threshold:
            pair = tuple(sorted((first, second)))
            couplings[pair] = couplings.get(pair, 0.0) + capacitance
            continue
        for net in (first, second):
            if net not in QUIET:
                grounded[net] = grounded.get(net, 0.0) + capacitance
    if not couplings and not grounded:
        raise ReduceError("the netlist holds no capacitor")
    body = [f"Ccouple{k} {first} {second} {value:.6g}" for k, ((first, second), value)
            in enumerate(sorted(couplings.items()))]
    body += [f"Cground{k} {net} {GROUND} {value:.6g}" for k, (net, value) in enumerate(sorted(grounded.items()))]
    note = (f"* small couplings under {threshold * 1e15:g} fF grounded at both nets by "
            f"botkeep.reduce_extraction")
    return "\n".join(lines[:opened[0] + 1] + [note] + kept + body + lines[closed[0]:]) + "\n"


def load(text):
    """Each net's whole capacitance in farads, with vdd and vss counted as ground."""
    totals = {}
    for line in text.splitlines():
        if line.startswith(("C", "c")):
            _, first, second, value = line.split()
            for net in (first, second):
                if net not in QUIET and first != second:
                    totals[net] = totals.get(net, 0.0) + farads(value)
    return totals


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botkeep.reduce_extraction",
                                     description="Ground the small couplings of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--threshold-ff", type=float, default=THRESHOLD_F * 1e15)
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.netlist)
        if not source.is_file():
            raise ReduceError(f"no netlist {source}")
        text = source.read_text()
        reduced = reduce(text, arguments.threshold_ff * 1e-15)
        before, after = load(text), load(reduced)
        counts = [sum(1 for line in body.splitlines() if line.startswith(("C", "c"))) for body in (text, reduced)]
        Path(arguments.out).write_text(reduced)
    except (ReduceError, OSError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    print(f"{counts[0]} capacitors, {sum(before.values()) * 1e15:.1f} fF on signal nets; "
          f"{counts[1]} after, {sum(after.values()) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
