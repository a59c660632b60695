#!/usr/bin/env python3
"""Print the "name = number" figures of a bench's run.log with their units."""

import argparse
import math
import re
import sys
from pathlib import Path

# echo lines only, unless measures are asked for, since a measure's line
# pads its equals sign and carries from= and to= after its value
ECHO = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
MEASURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)\s+from=")

UNITS = {
    "pct": "%",
    "v": "V",
    "mv": "mV",
    "uv": "uV",
    "mvpp": "mV pp",
    "ua": "uA",
    "na": "nA",
    "pa": "pA",
    "ohm": "ohm",
    "kohm": "kohm",
    "mohm": "Mohm",
    "hz": "Hz",
    "khz": "kHz",
    "db": "dB",
    "deg": "deg",
    "ns": "ns",
    "us": "us",
    "pf": "pF",
    "ff": "fF",
}


class FigureError(Exception):
    pass


def read_figures(path, measures=False):
    """Every figure of a run.log as (name, value), in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise FigureError(f"{path} is not text") from None
    figures = []
    for number, line in enumerate(text.splitlines(), 1):
        match = ECHO.match(line) or (measures and MEASURE.match(line))
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite: {field!r}")
        figures.append((name, value))
    if not figures:
        raise FigureError(f"{path} holds no figure")
    return figures


def unit(name):
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    return UNITS.get(suffix, "")


def show(name, value):
    return f"{name} = {value:.3g} {unit(name)}".rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="+", help="run.log of one run")
    parser.add_argument("--need", action="append", default=[], help="a figure that must be there")
    args = parser.parse_args(argv)
    try:
        for log in args.log:
            figures = read_figures(log)
            names = {name for name, _ in figures}
            missing = [name for name in args.need if name not in names]
            if missing:
                raise FigureError(f"{log}: no {', '.join(missing)}")
            for name, value in figures:
                print(show(name, value))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
