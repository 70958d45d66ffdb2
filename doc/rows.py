"""Tables of every row of the specification, from the figures of a sign-off run.

Writes the table between the 'rows' markers of doc/datasheet.md (limit, typical, worst corner, worst mismatch sample,
view and run), the one between the 'corners' markers of README.md (each row at each corner) and the one between its
'codes' markers (each channel column's level, code and capture margin at each corner). Each table says that this
script made it and from which run.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "maarc.limits.toml"
CONFIG = ROOT / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
VIEWS = {
    "model": "model, from block runs with {drawn} extracted",
    "logic_bench": "RTL and model in Icarus, the model from block runs with {drawn} extracted",
    "logic_flow": "routed sequencer and latches, stock OpenROAD flow",
}
# rows of the drawn blocks' own configurations, each on that block alone
BLOCK_ROWS = {"ramp_core": ["ramp_error"], "comparator": ["comparator_delay", "comparator_delay_target"]}


class RowsError(Exception):
    pass


def read_values(folder):
    """Rows of spec/values.csv of one run: name to a list of (where, value, unit, netlist)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RowsError(f"no {path}; run make signoff first")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RowsError(f"{path} has columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise RowsError(f"{path}: {line['row']} at {line['where']} reads {line['value']}") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return rows


def corner_of(where):
    corner = where.split()[0].rstrip(",")
    if corner not in CORNERS:
        raise RowsError(f"'{where}' names no corner")
    return corner


def condition(where):
    """What follows the corner, without the samples' note: 'dv=0.95', 'az=1', 'temp=85' or ''."""
    rest = where.split(None, 1)[1] if " " in where else ""
    return re.sub(r",?\s*(sigma of|every one of|worst of)? ?\d+ samples?.*$", "", rest).strip(" ,")


def text(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    digits = 0 if magnitude >= 100 else 1 if magnitude >= 10 else 2 if magnitude >= 1 else 3
    return f"{value:.{digits}f}"


def join(figure, unit):
    return f"{figure} {unit}" if unit else figure


def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec and "min" in spec:
        bound = f"{spec['min']:g} to {spec['max']:g}"
    else:
        bound = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
    return f"{bound} {unit}".strip()


def own_rows(config):
    """Rows that a configuration adds to the specification's, marked as the project's own."""
    return [dict(spec, own=True) for spec in tomllib.loads((CONFIG / f"{config}.toml").read_text()).get("spec", [])]


def worst_sample(folder, spec):
    """Worst figure over the mismatch samples, read from each sample's logs, with its folder's name."""
    bench, figure = spec["figure"].split(".")
    found = []
    for sample in sorted((folder / "spec" / bench).glob("*_sample_*")):
        values = []
        for log in sorted(sample.glob("*.log")):
            values += re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
        if not values:
            raise RowsError(f"{sample} holds no {figure}")
        found.append((float(values[-1]), sample.name))
    if not found:
        raise RowsError(f"{folder / 'spec' / bench} holds no samples")
    return max(found, key=lambda item: abs(item[0]))


def view(folder, bench):
    """Which cells of a bench the run simulated from their extracted layouts, read from its cells.spice."""
    runs = sorted((folder / "spec" / bench).glob("tt*/cells.spice"))
    if not runs:
        raise RowsError(f"{folder / 'spec' / bench} has no run at tt with a cells.spice")
    used = sorted(re.findall(r"^\* (\w+), extracted by the project", runs[0].read_text(), re.M))
    if bench in VIEWS:
        return VIEWS[bench].format(drawn=", ".join(used))
    if not used:
        return "schematic"
    return f"{', '.join(used)} extracted, the rest schematic"


def gather(runs):
    specs = tomllib.loads(LIMITS.read_text())["spec"] + own_rows("maarc")
    main = read_values(runs / "maarc")
    blocks = {name: read_values(runs / name) for name in BLOCK_ROWS}
    table = []
    for spec in specs:
        name = spec["name"]
        values = main.get(name)
        if not values:
            raise RowsError(f"the run has no figure of {name}")
        bench = spec["figure"].split(".")[0]
        entry = {"spec": spec, "values": values, "view": view(runs / "maarc", bench), "sample": None}
        if spec.get("samples"):
            entry["sample"] = worst_sample(runs / "maarc", spec)
        table.append(entry)
    for config, names in BLOCK_ROWS.items():
        for spec in own_rows(config):
            if spec["name"] not in names:
                continue
            if spec["name"] not in blocks[config]:
                raise RowsError(f"the {config} run has no figure of {spec['name']}")
            table.append({"spec": dict(spec, name=f"{spec['name']} ({config} alone)"), "values": blocks[config][spec["name"]],
                          "view": view(runs / config, spec["figure"].split(".")[0]), "sample": None})
    return table


def datasheet_table(table, run):
    lines = ["| Row | Limit | Typical (tt) | Worst, where | Worst mismatch sample | View |", "|---|---|---|---|---|---|"]
    for entry in table:
        spec, values = entry["spec"], entry["values"]
        unit = spec.get("unit", "")
        at_tt = [(where, value) for where, value, _, _ in values if corner_of(where) == "tt"]
        if len(at_tt) > 3:
            typical = [f"{text(min(v for _, v in at_tt))} to {text(max(v for _, v in at_tt))}"]
        else:
            typical = [f"{text(value)}{(' at ' + condition(where)) if condition(where) else ''}" for where, value in at_tt]
        if "max" in spec and "min" in spec:
            worst = max(values, key=lambda item: abs(item[1]))
        else:
            worst = (max if "max" in spec else min)(values, key=lambda item: item[1])
        sample = "none run"
        if entry["sample"]:
            value, folder = entry["sample"]
            sample = f"{join(text(value), unit)} ({folder.replace('_', ' ')})"
        stretch = " (stretch)" if spec.get("stretch") else " (own)" if spec.get("own") else ""
        where = "one run" if spec["figure"].split(".")[0] in VIEWS and not spec["figure"].startswith("model.") else worst[0]
        lines.append(f"| {spec['name']}{stretch} | {limit_text(spec)} | {join(', '.join(typical), unit)} | "
                     f"{join(text(worst[1]), unit)}, {where} | {sample} | {entry['view']} |")
    lines.append("")
    lines.append(f"Generated by doc/rows.py from {run}.")
    return "\n".join(lines)


def readme_table(table, run):
    lines = ["| Row | Limit | View | tt | ss_cold | ff_hot |", "|---|---|---|---|---|---|"]
    for entry in table:
        spec, values = entry["spec"], entry["values"]
        unit = spec.get("unit", "")
        cells = []
        for corner in CORNERS:
            here = [(condition(where), value) for where, value, _, _ in values if corner_of(where) == corner]
            if not here:
                cells.append("not judged")
                continue
            if len(here) > 3:
                low = min(value for _, value in here)
                high = max(value for _, value in here)
                cells.append(join(f"{text(low)} to {text(high)}", unit))
            else:
                cells.append(join(", ".join(f"{text(value)}{(' (' + what + ')') if what else ''}"
                                            for what, value in here), unit))
        own = " (own)" if spec.get("own") else ""
        lines.append(f"| {spec['name']}{own} | {limit_text(spec)} | {entry['view']} | {' | '.join(cells)} |")
    lines.append("")
    lines.append(f"Generated by doc/rows.py from {run}.")
    return "\n".join(lines)


COLUMN_LINE = re.compile(r"^# r(\d+)_c(\d+): level ([-\d.]+), code (\d+), (.*)$", re.M)
MARGIN = re.compile(r"margin ([\d.]+) clocks")


def channel_columns(folder):
    """Level, and code and margin by corner, of every channel column, from the channel runs' command logs."""
    columns = {}
    for corner in CORNERS:
        path = folder / "spec" / "channel" / corner / "command.log"
        if not path.is_file():
            raise RowsError(f"no {path}")
        found = COLUMN_LINE.findall(path.read_text())
        if not found:
            raise RowsError(f"{path} has no column lines")
        for row, column, level, code, rest in found:
            entry = columns.setdefault((int(row), int(column)), {"level": float(level)})
            margin = MARGIN.search(rest)
            if margin is None and "past the tail's last step" not in rest:
                raise RowsError(f"{path}: no margin for r{row}_c{column}")
            entry[corner] = (int(code), float(margin[1]) if margin else None)
    missing = [f"r{row}_c{column}" for (row, column), entry in columns.items() if set(CORNERS) - set(entry)]
    if missing:
        raise RowsError(f"columns missing at some corner: {', '.join(missing)}")
    return columns


def codes_table(columns, run):
    lines = ["| Row, column | Level (LSB) | Code at tt | Code at ss_cold | Code at ff_hot | Margin at tt (clocks) "
             "| Margin at ss_cold (clocks) | Margin at ff_hot (clocks) |", "|---|---|---|---|---|---|---|---|"]
    for (row, column), entry in sorted(columns.items()):
        codes = [str(entry[corner][0]) for corner in CORNERS]
        margins = ["past the last step" if entry[corner][1] is None else f"{entry[corner][1]:.3f}" for corner in CORNERS]
        lines.append(f"| {row}, {column} | {entry['level']:g} | {' | '.join(codes)} | {' | '.join(margins)} |")
    lines.append("")
    lines.append(f"Generated by doc/rows.py from {run}.")
    return "\n".join(lines)


def replace(path, marker, body):
    content = path.read_text()
    begin, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    if content.count(begin) != 1 or content.count(end) != 1:
        raise RowsError(f"{path.name} needs one '{begin}' and one '{end}'")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{body}\n{end}{tail}")
    print(f"rows: wrote the {marker} table of {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="build/signoff of the run, holding maarc, ramp_core and comparator")
    parser.add_argument("--run", required=True, help="the run named in the tables, e.g. '.ci/run of commit abc1234'")
    args = parser.parse_args(argv)
    try:
        table = gather(args.runs)
        replace(ROOT / "doc" / "datasheet.md", "rows", datasheet_table(table, args.run))
        replace(ROOT / "README.md", "corners", readme_table(table, args.run))
        replace(ROOT / "README.md", "codes", codes_table(channel_columns(args.runs / "maarc"), args.run))
    except RowsError as error:
        raise SystemExit(f"rows: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
