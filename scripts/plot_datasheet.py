import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "datasheet"
HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOLERANCE = 1e-9

# PLOT SIZE
# 600 x 400 px at 100 dpi
WIDTH = 6.0
HEIGHT = 4.0
DPI = 100


class ValuesError(Exception):
    pass


@dataclass
class Figure:
    row: str
    corner: str
    parameters: dict
    value: float
    unit: str
    netlist: str


@dataclass
class Sweep:
    row: str
    unit: str
    corners: tuple
    parameter: str
    points: tuple
    source: str


CORNERS = ("tt", "ss", "ff", "sf", "fs")

# SWEEPS
# Each folder is one signoff --out folder that make qcrit-with-mim, qcrit-without-mim,
# qcrit-drawn-without-mim or datasheet-runs wrote.
SWEEPS = {
    "qcrit_with_mim": Sweep("qcrit", "fC", CORNERS, "vdd", (0.6,), "extracted tile"),
    "qcrit_without_mim": Sweep("qcrit", "fC", CORNERS, "vdd", (0.6,),
                               "extracted tile, MIM removed"),
    "qcrit_drawn_without_mim": Sweep("qcrit", "fC", CORNERS, "vdd", (0.6,),
                                     "extracted tile, drawn without MIM"),
    "qcrit_tau": Sweep("qcrit", "fC", ("tt",), "tau", (250e-12, 500e-12, 750e-12),
                       "extracted tile"),
    "qcrit_supply": Sweep("qcrit", "fC", ("tt",), "vdd", (0.5, 0.55, 0.6, 0.65, 0.7, 0.75),
                          "extracted tile"),
    "read_supply": Sweep("read_access", "ns", ("ss",), "vdd", (0.6, 0.65, 0.7, 0.75),
                         "schematic macro"),
    "standby_temperature": Sweep("standby_leakage", "pA", ("ff",), "temp", (0, 25, 50, 70),
                                 "schematic macro"),
}


# VALUES
def number(text, what):
    if not NUMBER.fullmatch(text):
        raise ValuesError(f"{what} {text!r} is not a number")
    return float(text)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} does not exist")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != HEADER:
        raise ValuesError(f"{path}: the first line is not {','.join(HEADER)}")
    figures = []
    for line, fields in enumerate(rows[1:], start=2):
        where = f"{path}, line {line}"
        if len(fields) != len(HEADER):
            raise ValuesError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row, place, value, unit, netlist = fields
        words = place.split()
        if not row or not words or not unit or not netlist:
            raise ValuesError(f"{where}: an empty field in {','.join(fields)}")
        parameters = {}
        for word in words[1:]:
            name, equals, text = word.partition("=")
            if not equals or not name or name in parameters:
                raise ValuesError(f"{where}: garbled place {place!r}")
            parameters[name] = number(text, f"{where}: {name}")
        figures.append(Figure(row, words[0], parameters, number(value, f"{where}: value"), unit,
                              netlist))
    if not figures:
        raise ValuesError(f"{path} holds no figure")
    return figures


def matches(figure, row, corner, parameters):
    if (figure.row, figure.corner) != (row, corner):
        return False
    for name, value in parameters.items():
        if name not in figure.parameters:
            return False
        given = figure.parameters[name]
        if abs(given - value) > TOLERANCE * max(abs(given), abs(value)):
            return False
    return True


def pick(figures, row, corner, unit, **parameters):
    found = [figure for figure in figures if matches(figure, row, corner, parameters)]
    place = " ".join([corner] + [f"{name}={value:g}" for name, value in parameters.items()])
    if not found:
        raise ValuesError(f"no figure of row {row} at {place}")
    if len(found) > 1:
        raise ValuesError(f"{len(found)} figures of row {row} at {place}")
    if found[0].unit != unit:
        raise ValuesError(f"row {row} at {place} is in {found[0].unit}, not {unit}")
    return found[0].value


def sweep_values(folder, name):
    sweep = SWEEPS[name]
    figures = read_values(Path(folder) / name / "spec" / "values.csv")
    return {(corner, point): pick(figures, sweep.row, corner, sweep.unit,
                                  **{sweep.parameter: point})
            for corner in sweep.corners for point in sweep.points}


def run_commit(folder, name):
    path = Path(folder) / name / "commit"
    if not path.is_file():
        raise ValuesError(f"{path} does not exist")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise ValuesError(f"{path}: garbled commit {commit!r}")
    return commit


# PLOTS
def new_figure(pyplot, title, footnote):
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.3")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.25)
    return figure, axes


def footnote(folder, names, command, remark=None):
    runs = [f"build/datasheet/{name} on commit {run_commit(folder, name)}" for name in names]
    return "\n".join([f"Run: {command}"] + runs + ([remark] if remark else []))


def plot_corners(pyplot, folder, out):
    series = [("qcrit_with_mim", "with MIM", "tab:blue"),
              ("qcrit_without_mim", "MIM removed from the extraction", "tab:orange"),
              ("qcrit_drawn_without_mim", "drawn without MIM", "tab:green")]
    values = {name: sweep_values(folder, name) for name, _, _ in series}
    figure, axes = new_figure(
        pyplot, "Critical charge by corner, 500 ps, 0.6 V, extracted tile",
        footnote(folder, [name for name, _, _ in series],
                 "make qcrit-with-mim qcrit-without-mim qcrit-drawn-without-mim"))
    positions = range(len(CORNERS))
    width = 0.27
    for index, (name, label, color) in enumerate(series):
        offset = (index - 1) * width
        axes.bar([x + offset for x in positions], [values[name][corner, 0.6] for corner in CORNERS],
                 width, label=label, color=color)
    axes.axhline(8.0, color="tab:red", linewidth=1, linestyle="--", label="guaranteed, 8 fC")
    axes.axhline(2.0, color="0.3", linewidth=1, linestyle=":", label="specification, 2 fC")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_xlabel("corner")
    axes.set_ylabel("critical charge (fC)")
    axes.legend(fontsize=7, loc="upper right", ncols=2)
    axes.set_ylim(0, 1.35 * max(values["qcrit_with_mim"].values()))
    figure.savefig(out / "qcrit_corners.png")


def plot_line(pyplot, folder, out, name, title, xlabel, ylabel, scale=1.0, limit=None,
              limit_label=None, remark=None):
    sweep = SWEEPS[name]
    values = sweep_values(folder, name)
    corner = sweep.corners[0]
    figure, axes = new_figure(pyplot, f"{title}, {sweep.source}",
                              footnote(folder, [name], "make datasheet-runs", remark))
    points = [point * scale for point in sweep.points]
    axes.plot(points, [values[corner, point] for point in sweep.points], marker="o",
              color="tab:blue")
    if limit is not None:
        axes.axhline(limit, color="tab:red", linewidth=1, linestyle="--", label=limit_label)
        axes.legend(fontsize=7)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_ylim(0, 1.2 * max([*values.values(), limit or 0]))
    figure.savefig(out / f"{name}.png")


def plot_all(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    plot_corners(pyplot, folder, out)
    plot_line(pyplot, folder, out, "qcrit_tau", "Critical charge against strike tau, tt, 0.6 V",
              "strike time constant (ps)", "critical charge (fC)", scale=1e12)
    plot_line(pyplot, folder, out, "qcrit_supply", "Critical charge against supply, tt, 500 ps",
              "vdd (V)", "critical charge (fC)", limit=2.0, limit_label="specification, 2 fC")
    plot_line(pyplot, folder, out, "read_supply", "Read access against supply, ss, 0 C",
              "vdd (V)", "read access (ns)", limit=200, limit_label="specification, 200 ns",
              remark="0.55 V is left out: reads fail there (build/datasheet/read_supply_low)")
    plot_line(pyplot, folder, out, "standby_temperature",
              "Standby leakage a bit against temperature, ff, 0.75 V", "temperature (C)",
              "leakage a bit (pA)", limit=500, limit_label="specification, 500 pA")
    pyplot.close("all")


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the sweeps' values.csv")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", help="folder for the PNG files")
    parser.add_argument("--check", nargs="+", choices=sorted(SWEEPS), metavar="SWEEP",
                        help="print these sweeps' figures and fail if any is missing")
    arguments = parser.parse_args(argv)
    if not arguments.check and not arguments.out:
        parser.error("give --check or --out")
    try:
        for name in arguments.check or []:
            sweep = SWEEPS[name]
            for (corner, point), value in sweep_values(arguments.folder, name).items():
                print(f"{name} {corner} {sweep.parameter}={point:g}: {sweep.row} = {value:g} "
                      f"{sweep.unit}")
        if arguments.out:
            plot_all(arguments.folder, arguments.out)
    except (ValuesError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
