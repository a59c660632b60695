#!/usr/bin/env python3
"""Write the datasheet's table of electrical characteristics (doc/characteristics.rst)
from the values of a signoff run. The table it writes is generated; edit this
script, not the table."""

import argparse
import csv
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import DataError, load_config  # noqa: E402


class TableError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    try:
        return load_config(config)["spec"]
    except DataError as error:
        raise TableError(str(error)) from None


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


def margin(row, value):
    """Distance of a value inside its limits; the worst has the least."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, values):
    if not values:
        raise TableError(f"row {row['name']} has no value")
    return min(values, key=lambda entry: margin(row, entry[1]))


def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def no_typical(found):
    if any(where.startswith("tt sample") for where, _, _ in found):
        return "samples only"
    return "not run at tt"


def source(row, netlists):
    if row["figure"].startswith("model."):
        return "model, from block simulations"
    if "layout" in netlists:
        return "extracted layout"
    return "schematic, dial_inpair extracted"


def table(configs, runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Typical (tt)", "     - Worst", "     - Where",
             "     - Source", "     - Status"]
    for config, run in zip(configs, runs):
        values = load_values(Path(run) / "spec" / "values.csv")
        status = load_status(Path(run) / "report.json")
        for row in load_rows(config):
            name = row["name"]
            unit = row.get("unit", "")
            found = values.get(name, [])
            if row.get("stretch"):
                judged = "met" if found and all(margin(row, v) >= 0 for _, v, _ in found) else "missed"
                verdict = f"stretch, {judged}" if found else "stretch, not measured"
            elif name in status:
                verdict = {"pass": "met", "fail": "missed"}.get(status[name], status[name])
            else:
                raise TableError(f"{run}: no status for row {name}")
            typical = [value for where, value, _ in found if where == "tt"]
            if found:
                where, value, _ = worst(row, found)
                worst_text = f"{value:.4g}"
            else:
                where, worst_text = "", "not measured"
            lines += [f"   * - {name}", f"     - {limit_text(row, unit)}",
                      f"     - {typical[0]:.4g}" if typical else f"     - {no_typical(found)}",
                      f"     - {worst_text}", f"     - {where}",
                      f"     - {source(row, {netlist for _, _, netlist in found})}",
                      f"     - {verdict}"]
    return "\n".join(lines) + "\n"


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
    head = (f".. generated by doc/characteristics.py from {args.label}; do not edit\n\n")
    Path(args.out).write_text(head + body)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
