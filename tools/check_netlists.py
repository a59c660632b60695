#!/usr/bin/env python3
"""Check the SPICE netlists of a folder against the project's circuit rules."""

import argparse
import re
import sys
from pathlib import Path
from types import SimpleNamespace

RULES = ("element", "instance", "multiplier", "mosfet", "wireload", "syntax")

MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
           "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}
KIT_DEVICES = MOSFETS | {"sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
MOSFET_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
MULTIPLIERS = {"m", "mult"}
MAX_WIRE_LOAD = 1e-12

WIRE_LOAD_LABEL = re.compile(r"\*\s*wire\s+loads\s*$", re.IGNORECASE)
INLINE_DOLLAR = re.compile(r"(^|\s)\$(\s|$)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"""(?:\{[^{}]*\}|\([^()]*\)|'[^']*'|"[^"]*"|[^\s{}()'"])+""")
WIRE_LOADS = "* wire loads"


def parse_value(text):
    match = NUMBER.match(text)
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()] if match else None


def strip_inline_comment(text):
    text = text.split(";", 1)[0]
    match = INLINE_DOLLAR.search(text)
    return (text[: match.start()] if match else text).strip()


def parse_card(text):
    """Return a card's name, its positional tokens and its key=value parameters."""
    text = re.sub(r"\s*=\s*", "=", text)
    stray = TOKEN.sub(" ", text).split()
    if stray:
        raise ValueError(f"unbalanced '{stray[0]}'")
    name, *tokens = [token for token in TOKEN.findall(text) if token.lower() != "params:"]
    positional, parameters = [], {}
    for token in tokens:
        if token[0] in "{('\"" or "=" not in token:
            if parameters:
                raise ValueError(f"'{token}' follows the parameters")
            positional.append(token)
            continue
        key, value = token.split("=", 1)
        if not key.isidentifier() or not value:
            raise ValueError(f"bad parameter '{token}'")
        parameters[key.lower()] = value
    return name, positional, parameters


class Checker:
    def __init__(self):
        self.violations = []
        self.subckts = set()
        self.instances = []

    def report(self, path, line, rule, text):
        self.violations.append((str(path), line, rule, text))

    def read_cards(self, path):
        """Return (line, text) for every card and wire-load label, '+' lines joined."""
        try:
            data = path.read_bytes()
        except OSError as error:
            return self.report(path, 0, "syntax", f"cannot read the file: {error.strerror}")
        if b"\0" in data:
            line = data[: data.index(b"\0")].count(b"\n") + 1
            return self.report(path, line, "syntax", "binary data, not a netlist")
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            line = data[: error.start].count(b"\n") + 1
            return self.report(path, line, "syntax", "bytes that are not UTF-8 text")

        cards, last = [], None
        for number, raw in enumerate(text.splitlines(), 1):
            body = strip_inline_comment(raw)
            if WIRE_LOAD_LABEL.match(raw.strip()):
                cards.append((number, WIRE_LOADS))
            elif body.startswith("+") and last:
                last[1] += " " + body[1:]
            elif body and not body.startswith("*"):
                last = [number, body]
                cards.append(last)
        return cards

    def check_file(self, path):
        cards = self.read_cards(path)
        if cards is None:
            return

        subckt = None
        for line, text in cards:
            if text == WIRE_LOADS:
                if subckt:
                    subckt.wire_loads = True
                continue
            try:
                name, positional, parameters = parse_card(text)
            except ValueError as error:
                self.report(path, line, "syntax", f"unparsed line: {error}")
                continue
            keyword, letter = name.lower(), name[0].lower()

            if keyword == ".subckt":
                if subckt or not positional:
                    self.report(path, line, "syntax", "unparsed line: nested or unnamed .subckt")
                    continue
                nodes = {node.lower() for node in positional[1:]}
                subckt = SimpleNamespace(name=positional[0].lower(), line=line, nodes=nodes,
                                         wire_loads=False, capacitors=[])
                self.subckts.add(subckt.name)
            elif keyword == ".ends":
                if subckt is None:
                    self.report(path, line, "syntax", ".ends without .subckt")
                else:
                    self.check_wire_loads(path, subckt)
                    subckt = None
            elif letter == ".":
                pass
            elif not letter.isalpha() or (letter == "x" and not positional):
                self.report(path, line, "syntax", f"unparsed line: '{text}'")
            elif letter == "x":
                target = positional[-1].lower()
                for key in MULTIPLIERS & parameters.keys():
                    self.report(path, line, "multiplier", f"{name} carries {key}={parameters[key]}; "
                                "repeat the instance so that each copy draws its own mismatch")
                if subckt:
                    subckt.nodes.update(node.lower() for node in positional[:-1])
                missing = [key for key in MOSFET_PARAMETERS if key not in parameters]
                if target in MOSFETS and missing:
                    self.report(path, line, "mosfet",
                                f"{name} ({target}) does not give {', '.join(missing)}")
                elif target not in KIT_DEVICES:
                    self.instances.append((path, line, name, target, parameters))
            elif letter == "c" and subckt and subckt.wire_loads:
                subckt.capacitors.append((line, name, positional, parameters))
            elif letter == "c":
                self.report(path, line, "wireload",
                            f"{name} lies outside the '* wire loads' group of a subcircuit")
            else:
                self.report(path, line, "element",
                            f"{name} is not allowed; only X instances and wire-load capacitors are")

        if subckt:
            self.report(path, subckt.line, "syntax", f".subckt {subckt.name} has no .ends")
        elif not any(text.lower().startswith(".subckt") for _, text in cards):
            self.report(path, 1, "syntax", "the file defines no .subckt")

    def check_own_instances(self):
        for path, line, name, target, parameters in self.instances:
            if target not in self.subckts:
                self.report(path, line, "instance", f"{name} names {target}, which is neither "
                            "a kit device nor a subcircuit under the folder")

    def check_wire_loads(self, path, subckt):
        for line, name, positional, parameters in subckt.capacitors:
            if len(positional) != 3 or parameters:
                self.report(path, line, "wireload", f"{name} must be two nodes and a value")
                continue
            value = parse_value(positional[2])
            if value is None or not 0 < value <= MAX_WIRE_LOAD:
                self.report(path, line, "wireload",
                            f"{name} value {positional[2]} is not a number above 0 and at most 1 pF")
            strays = [node for node in positional[:2] if node.lower() not in subckt.nodes]
            if strays:
                self.report(path, line, "wireload",
                            f"{name} connects {', '.join(strays)}, not a node of {subckt.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder whose *.spice files are checked")
    folder = parser.parse_args(argv).folder

    checker = Checker()
    files = sorted(folder.rglob("*.spice")) if folder.is_dir() else []
    if not folder.is_dir():
        checker.report(folder, 0, "syntax", "not a folder" if folder.exists() else "no such folder")
    elif not files:
        checker.report(folder, 0, "syntax", "no .spice file under the folder")
    for path in files:
        checker.check_file(path)
    checker.check_own_instances()

    for violation in sorted(checker.violations):
        print("{}:{}: {}: {}".format(*violation))
    if checker.violations:
        count = len(checker.violations)
        print(f"{count} violation{'s' * (count > 1)} under {folder}", file=sys.stderr)
        return 1
    print(f"{folder}: {len(files)} files, {len(checker.subckts)} subcircuits, every rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
