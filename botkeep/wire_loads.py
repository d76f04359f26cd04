import argparse
import sys
from pathlib import Path

# LINES
WORDLINES = ("wwl", "rwl")
BITLINES = ("bl", "blb", "rbl")


class LoadError(Exception):
    pass


def add_capacitor(totals, words, path, number, raw):
    """Adds a capacitor line's value to both of its nets; a coupling capacitor loads both."""
    if len(words) != 4:
        raise LoadError(f"{path}:{number}: capacitor line is not NAME NET NET VALUE: {raw}")
    try:
        farads = float(words[3])
    except ValueError:
        raise LoadError(f"{path}:{number}: capacitance {words[3]} is not a number") from None
    if not 0 <= farads < 1e-9:
        raise LoadError(f"{path}:{number}: capacitance {farads} F is out of range")
    for net in words[1:3]:
        totals[net] = totals.get(net, 0.0) + farads


def net_capacitance(path):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"netlist {path} does not exist")
    totals = {}
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split()
        if words and words[0][0] in "cC":
            add_capacitor(totals, words, path, number, raw)
    if not totals:
        raise LoadError(f"netlist {path} holds no capacitor")
    return totals


def subcircuit_capacitance(path, name):
    """net_capacitance of the capacitors between .subckt NAME and its .ends in a netlist of several."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"netlist {path} does not exist")
    totals = {}
    inside = found = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split()
        if words[:2] == [".subckt", name]:
            inside = found = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "cC":
            add_capacitor(totals, words, path, number, raw)
    if not found:
        raise LoadError(f"netlist {path} holds no subcircuit {name}")
    if inside:
        raise LoadError(f"subcircuit {name} in {path} has no .ends")
    return totals


def share_of_a_cell(totals, rows, columns):
    shares = {}
    for prefix, count, crossed in [(line, rows, columns) for line in WORDLINES] + \
                                  [(line, columns, rows) for line in BITLINES]:
        values = []
        for index in range(count):
            net = f"{prefix}{index}"
            if net not in totals:
                raise LoadError(f"the netlist has no capacitance on {net}")
            values.append(totals[net] / crossed)
        # The line of the largest load sets the figure.
        shares[prefix] = max(values)
    return shares


def line_totals(totals, rows, columns):
    """Each wordline's and bitline's whole wire capacitance, in the order of the lines."""
    lines = {}
    for prefix, count in [(line, rows) for line in WORDLINES] + [(line, columns) for line in BITLINES]:
        for index in range(count):
            net = f"{prefix}{index}"
            if net not in totals:
                raise LoadError(f"the netlist has no capacitance on {net}")
            lines[net] = totals[net]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botkeep.wire_loads",
                                     description="Wire capacitance a cell on each line of a tile")
    parser.add_argument("netlist")
    parser.add_argument("--rows", type=int, default=4)
    parser.add_argument("--columns", type=int, default=3)
    parser.add_argument("--nodes", default="strike_q,strike_qb",
                        help="nets whose whole wire capacitance is printed too")
    parser.add_argument("--lines", action="store_true",
                        help="print each line's whole wire capacitance as well")
    arguments = parser.parse_args(argv)
    try:
        totals = net_capacitance(arguments.netlist)
        shares = share_of_a_cell(totals, arguments.rows, arguments.columns)
        lines = line_totals(totals, arguments.rows, arguments.columns) if arguments.lines else {}
        nodes = [node for node in arguments.nodes.split(",") if node]
        for node in nodes:
            if node not in totals:
                raise LoadError(f"the netlist has no capacitance on {node}")
    except (LoadError, OSError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    for prefix, farads in shares.items():
        print(f"{prefix}_ff_per_cell = {farads * 1e15:.3f}")
    for node in nodes:
        print(f"{node}_ff = {totals[node] * 1e15:.3f}")
    for net, farads in lines.items():
        print(f"{net}_ff = {farads * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
