#!/usr/bin/env python3
"""Write the datasheet's table of electrical characteristics (doc/characteristics.rst)
from the values and run logs of a signoff run. The table it writes is generated; edit
this script, not the table."""

import argparse
import csv
import json
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tools"))
from figures import FigureError, read_figures  # noqa: E402
from plots import DataError, load_config  # noqa: E402

OFFSET_NAMES = ("input_offset_a_mv", "input_offset_b_mv")

# the main bench's measures of out, used where it prints no out_*_v figure
OUTPUT_MEASURES = [
    ("high_zero", "zero input, high range"),
    ("high_100", "300 nA, high range"),
    ("low_zero", "zero input, low range"),
    ("low_100", "3 uA, low range"),
]


class TableError(Exception):
    pass


def load(config):
    try:
        return load_config(config)
    except DataError as error:
        raise TableError(str(error)) from None


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    return load(config)["spec"]


def load_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {line['row']} at {line['where']}: "
                                 f"not a number: {line['value']!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def load_status(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise TableError(f"{path}: no spec items") from None
    return {item["name"]: item["status"] for item in items}


def run_logs(run, bench, corners):
    """run.log of every run of a bench, keyed by where as values.csv writes it
    (tt, or tt sample 3 for a folder tt_sample_3)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise TableError(f"missing {folder}")
    logs = {}
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        match = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", entry.name)
        corner, sample = match.groups()
        if corner not in corners:
            raise TableError(f"{entry}: {corner} is not a corner of the configuration")
        where = corner if sample is None else f"{corner} sample {sample}"
        logs[where] = entry / "run.log"
    if not logs:
        raise TableError(f"{folder} holds no run")
    return logs


def bench_figures(run, bench, corners):
    """Figures of every run of a bench, measures included: where -> {name: [values]}."""
    found = {}
    for where, log in run_logs(run, bench, corners).items():
        try:
            figures = read_figures(log, measures=True)
        except FigureError as error:
            raise TableError(str(error)) from None
        named = {}
        for name, value in figures:
            named.setdefault(name, []).append(value)
        found[where] = named
    return found


def collect(figures, name, bench):
    """(where, value) of one figure at every run; a run without it fails."""
    values = []
    for where, named in figures.items():
        if name not in named:
            raise TableError(f"{bench} at {where}: no figure {name}")
        values += [(where, value) for value in named[name]]
    return values


def corner_of(where):
    return where.split(" sample ")[0]


def least(values):
    return min(values, key=lambda entry: entry[1])


def greatest(values):
    return max(values, key=lambda entry: entry[1])


def typical(values):
    """The value at tt, or the mean of its samples; None where tt was not run."""
    nominal = [value for where, value in values if where == "tt"]
    if nominal:
        return nominal[0]
    sampled = [value for where, value in values if where.startswith("tt sample ")]
    return statistics.fmean(sampled) if sampled else None


def per_corner(values, reduce):
    """One value for each corner, reduced over its samples."""
    grouped = {}
    for where, value in values:
        grouped.setdefault(corner_of(where), []).append(value)
    return [(corner, reduce(group)) for corner, group in grouped.items()]


def spread(group):
    if len(group) < 2:
        raise TableError(f"a standard deviation needs two samples, got {len(group)}")
    return statistics.stdev(group)


def margin(row, value):
    """Distance of a value inside its limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise TableError(f"row {row['name']} has no limit")


def where_text(row, corners):
    where = row.get("corners", corners)
    if set(where) == set(corners):
        text = "every corner"
    else:
        text = " and ".join([", ".join(where[:-1]), where[-1]] if len(where) > 1 else where)
    if row.get("samples"):
        text = f"{row['samples']} mismatch samples at {text}"
    return text


def conditions(row, corners):
    """The row's own words, then where it runs unless they say so already."""
    place = where_text(row, corners)
    about = row.get("about", "")
    if not about:
        return place
    return about if place in about else f"{about}, {place}"


def number(value):
    return f"{value:.4g}"


def cells(values):
    """Min, typ and max; a lone value stands as typ, or in all three away from tt."""
    typ = typical(values)
    typ_text = number(typ) if typ is not None else "not run at tt"
    if len(values) == 1:
        if values[0][0] == "tt":
            return "", typ_text, ""
        where, value = values[0]
        text = f"{number(value)} ({where})"
        return text, typ_text, text
    low, high = least(values), greatest(values)
    return (f"{number(low[1])} ({low[0]})", typ_text, f"{number(high[1])} ({high[0]})")


def source(figure, netlists, drawn):
    if figure.startswith("model."):
        return "model, from block simulations"
    if "layout" in netlists:
        return "extracted layout"
    if not drawn:
        return "schematic"
    if len(drawn) == 1:
        return f"schematic, {drawn[0]} extracted"
    return f"schematic, {len(drawn)} drawn leaves extracted"


def verdict(row, found, status, run):
    name = row["name"]
    if row.get("stretch"):
        if not found:
            return "stretch, not measured"
        judged = "met" if all(margin(row, value) >= 0 for _, value, _ in found) else "missed"
        return f"stretch, {judged}"
    if name not in status:
        raise TableError(f"{run}: no status for row {name}")
    return {"pass": "met", "fail": "missed"}.get(status[name], status[name])


def drawn_cells(loaded):
    """The leaves that a channel configuration simulates from their layout."""
    return [cell["name"] for cell in loaded.get("cell", []) if cell.get("layout")]


def spec_lines(config, run, corners):
    values = load_values(Path(run) / "spec" / "values.csv")
    status = load_status(Path(run) / "report.json")
    drawn = drawn_cells(load(config))
    lines = []
    for row in load_rows(config):
        found = values.get(row["name"], [])
        about = conditions(row, corners)
        if found:
            low, typ, high = cells([(where, value) for where, value, _ in found])
        else:
            low, typ, high = "", "not measured", ""
        lines.append([row["name"], about, low, typ, high, row.get("unit", ""), limit_text(row),
                      source(row["figure"], {netlist for _, _, netlist in found}, drawn),
                      verdict(row, found, status, run)])
    return lines, values


def bench_source(rows, values, bench, drawn):
    netlists = {netlist for row in rows if row["figure"].startswith(f"{bench}.")
                for _, _, netlist in values.get(row["name"], [])}
    if not netlists:
        raise TableError(f"no row of the {bench} bench has a value to name its netlist")
    return source(f"{bench}.", netlists, drawn)


def main_lines(run, corners, origin):
    figures = bench_figures(run, "main", corners)
    lines = [
        ["Transimpedance, high range", "zero to 300 nA, clock running",
         *cells(collect(figures, "gain_high_mohm", "main")), "Mohm", origin],
        ["Transimpedance, low range", "zero to 3 uA, clock running",
         *cells(collect(figures, "gain_low_kohm", "main")), "kohm", origin],
    ]
    printed = sorted({name for named in figures.values() for name in named
                      if re.fullmatch(r"out_\w+_v", name)})
    levels = ([(name, "as the main bench prints it") for name in printed] if printed
              else OUTPUT_MEASURES)
    for name, condition in levels:
        lines.append([f"Output level ({name})", f"{condition}, clock running",
                      *cells(collect(figures, name, "main")), "V", origin])
    return lines


def offset_lines(run, corners, origin):
    figures = bench_figures(run, "ratio", corners)
    phases = {name: collect(figures, name, "ratio") for name in OFFSET_NAMES}
    every = phases[OFFSET_NAMES[0]] + phases[OFFSET_NAMES[1]]
    runs = [corner_of(where) for where in figures]
    count = max(runs.count(corner) for corner in set(runs))
    condition = f"v(iin) less v(vref), zero input, high range, both static phases, {count} samples a corner"
    systematic = per_corner(every, statistics.fmean)
    spreads = [dict(per_corner(values, spread)) for values in phases.values()]
    sigma = [(corner, max(each[corner] for each in spreads)) for corner, _ in systematic]
    return [
        ["Input offset", condition, *cells(every), "mV", origin],
        ["Input offset, mean of the samples", condition, *cells(systematic), "mV", origin],
        ["Input offset, standard deviation of the samples",
         f"{condition}, the larger phase", *cells(sigma), "mV", origin],
    ]


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out


def table(configs, runs):
    spec_header = ["Row", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source", "Status"]
    other_header = ["Figure", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Source"]
    spec, other = [], []
    for config, run in zip(configs, runs):
        loaded = load(config)
        corners = [corner["name"] for corner in loaded["corner"]]
        if not corners:
            raise TableError(f"{config} names no corner")
        lines, values = spec_lines(config, run, corners)
        spec += lines
        benches = {bench["name"] for bench in loaded["bench"]}
        drawn = drawn_cells(loaded)
        if "main" in benches:
            other += main_lines(run, corners, bench_source(loaded["spec"], values, "main", drawn))
        if "ratio" in benches:
            other += offset_lines(run, corners, bench_source(loaded["spec"], values, "ratio", drawn))
    text = list_table(spec_header, spec)
    if other:
        text += [""] + list_table(other_header, other)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--run", action="append", required=True, help="build/signoff/NAME of the run")
    parser.add_argument("--label", required=True, help="the run that made the values")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)
    if len(args.config) != len(args.run):
        print("characteristics.py: give one --run for each --config", file=sys.stderr)
        return 1
    try:
        body = table(args.config, args.run)
    except TableError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    head = f".. generated by doc/characteristics.py from {args.label}; do not edit\n\n"
    Path(args.out).write_text(head + body)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
