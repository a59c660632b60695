#!/usr/bin/env python3
"""Check the SPICE netlists of a folder against the project's circuit rules."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

RULES = ("element", "instance", "mosfet", "multiplier", "passive", "wireload", "syntax")

MOSFETS = {
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
}
PASSIVES = {"sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2}
KIT_TERMINALS = {**{name: 4 for name in MOSFETS}, **PASSIVES}
KIT_PREFIX = "sky130_fd_pr__"
MOSFET_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
PASSIVE_PARAMETERS = ("w", "l")
MULTIPLIERS = ("m", "mult")
MAX_WIRE_LOAD = 1e-12

WIRE_LOAD_LABEL = re.compile(r"\*\s*wire\s+loads\s*$", re.IGNORECASE)
INLINE_DOLLAR = re.compile(r"(^|\s)\$(\s|$)")
PARAMETER_KEY = re.compile(r"[a-z_][a-z0-9_]*$", re.IGNORECASE)
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)$",
    re.IGNORECASE,
)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
GROUP_CLOSERS = {"{": "}", "(": ")", "'": "'", '"': '"'}


@dataclass
class Violation:
    path: Path
    line: int
    rule: str
    text: str

    def __str__(self):
        return f"{self.path}:{self.line}: {self.rule}: {self.text}"


@dataclass
class Card:
    line: int
    text: str
    tokens: list = field(default_factory=list)

    @property
    def name(self):
        return self.tokens[0]


@dataclass
class Comment:
    line: int
    text: str


@dataclass
class Subckt:
    name: str
    path: Path
    line: int
    ports: int
    body: list = field(default_factory=list)


@dataclass
class Instance:
    path: Path
    line: int
    name: str
    target: str
    nodes: int


class Unparsed(Exception):
    pass


def parse_value(text):
    """Return a SPICE number in base units, or None if it is not a plain number."""
    match = NUMBER.match(text)
    if not match:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


def strip_inline_comment(text):
    text = text.split(";", 1)[0]
    match = INLINE_DOLLAR.search(text)
    if match:
        text = text[: match.start()]
    return text.strip()


def tokenize(text):
    tokens, current, closers = [], [], []
    for char in text:
        if closers:
            current.append(char)
            if char == closers[-1]:
                closers.pop()
            elif closers[-1] in "})" and char in GROUP_CLOSERS:
                closers.append(GROUP_CLOSERS[char])
            elif closers[-1] in "})" and char in "})":
                raise Unparsed(f"unbalanced '{char}'")
            continue
        if char.isspace():
            if current:
                tokens.append("".join(current))
                current = []
            continue
        if char in "})":
            raise Unparsed(f"unbalanced '{char}'")
        current.append(char)
        if char in GROUP_CLOSERS:
            closers.append(GROUP_CLOSERS[char])
    if closers:
        raise Unparsed(f"missing '{closers[-1]}'")
    if current:
        tokens.append("".join(current))

    # rejoin key = value written with spaces
    merged = []
    for token in tokens:
        if merged and (merged[-1].endswith("=") or token.startswith("=")):
            merged[-1] += token
        else:
            merged.append(token)
    return merged


def split_parameter(token):
    """Return (key, value) for a key=value token, None for a plain token."""
    if token[0] in GROUP_CLOSERS or "=" not in token:
        return None
    key, value = token.split("=", 1)
    if not PARAMETER_KEY.match(key) or not value or value.startswith("="):
        raise Unparsed(f"bad parameter '{token}'")
    return key.lower(), value


def split_arguments(tokens):
    """Split the tokens after a card's name into positional tokens and parameters."""
    positional, parameters = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        pair = split_parameter(token)
        if pair is None:
            if parameters:
                raise Unparsed(f"'{token}' follows the parameters")
            positional.append(token)
            continue
        key, value = pair
        if key in parameters:
            raise Unparsed(f"parameter {key} is given twice")
        parameters[key] = value
    return positional, parameters


def read_items(path, violations):
    """Return the file's cards and comment lines, with '+' lines joined."""
    data = path.read_bytes()
    if b"\0" in data:
        line = data[: data.index(b"\0")].count(b"\n") + 1
        violations.append(Violation(path, line, "syntax", "binary data, not a netlist"))
        return None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        violations.append(Violation(path, line, "syntax", "bytes that are not UTF-8 text"))
        return None

    items, last_card = [], None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            items.append(Comment(number, stripped))
            continue
        if stripped.startswith("+"):
            if last_card is None:
                violations.append(
                    Violation(path, number, "syntax", "continuation line with nothing to continue")
                )
                continue
            last_card.text = f"{last_card.text} {strip_inline_comment(stripped[1:])}".strip()
            continue
        body = strip_inline_comment(stripped)
        if not body:
            continue
        last_card = Card(number, body)
        items.append(last_card)

    for item in items:
        if isinstance(item, Card):
            try:
                item.tokens = tokenize(item.text)
            except Unparsed as error:
                violations.append(Violation(path, item.line, "syntax", f"unparsed line: {error}"))
                item.tokens = []
    return items


def include_target(argument, path, folder):
    name = argument.strip("'\"")
    candidates = [Path(name)] if Path(name).is_absolute() else [path.parent / name, Path(name)]
    root = folder.resolve()
    for candidate in candidates:
        resolved = candidate.resolve()
        if resolved.is_file() and resolved.suffix == ".spice" and resolved.is_relative_to(root):
            return resolved
    return None


class Checker:
    def __init__(self, folder):
        self.folder = folder
        self.violations = []
        self.definitions = {}
        self.instances = []

    def report(self, path, line, rule, text):
        self.violations.append(Violation(path, line, rule, text))

    def check_folder(self):
        if not self.folder.exists():
            self.report(self.folder, 0, "syntax", "no such folder")
            return
        if not self.folder.is_dir():
            self.report(self.folder, 0, "syntax", "not a folder")
            return
        files = sorted(self.folder.rglob("*.spice"))
        if not files:
            self.report(self.folder, 0, "syntax", "no .spice file under the folder")
            return
        for path in files:
            self.check_file(path)
        self.check_instances()
        return files

    def check_file(self, path):
        items = read_items(path, self.violations)
        if items is None:
            return
        subckt, defined = None, 0
        for item in items:
            if isinstance(item, Comment):
                if subckt:
                    subckt.body.append(item)
                continue
            if not item.tokens:
                continue
            keyword = item.name.lower()
            if keyword.startswith("."):
                subckt, opened = self.check_control(path, item, keyword, subckt)
                defined += opened
                continue
            if not item.name[0].isalpha():
                self.report(path, item.line, "syntax", f"unparsed line '{item.text}'")
                continue
            if subckt is None:
                self.report(path, item.line, "element", f"{item.name} lies outside any .subckt body")
                continue
            subckt.body.append(item)
            self.check_element(path, item, subckt.body)
        if subckt:
            self.report(path, subckt.line, "syntax", f".subckt {subckt.name} has no .ends")
        elif defined == 0 and not any(
            v.path == path and v.rule == "syntax" for v in self.violations
        ):
            self.report(path, 1, "syntax", "the file defines no .subckt")

    def check_control(self, path, card, keyword, subckt):
        """Handle a dot card; return the open subcircuit and whether one was opened."""
        if keyword == ".subckt":
            if subckt:
                self.report(path, card.line, "syntax",
                            f"nested .subckt inside {subckt.name} is not supported")
                return subckt, 0
            return self.open_subckt(path, card), 1

        if keyword == ".ends":
            if subckt is None:
                self.report(path, card.line, "syntax", ".ends without .subckt")
                return None, 0
            if len(card.tokens) > 1 and card.tokens[1].lower() != subckt.name:
                self.report(path, card.line, "syntax",
                            f".ends {card.tokens[1]} does not close .subckt {subckt.name}")
            self.check_wire_loads(path, subckt)
            return None, 0

        if keyword == ".param":
            if subckt is None:
                self.report(path, card.line, "syntax",
                            ".param is allowed only inside a .subckt body; at file level it "
                            "would be global in every deck that includes the file")
            else:
                subckt.body.append(card)
                self.parse_parameters(path, card)
            return subckt, 0

        if keyword in (".include", ".inc"):
            if subckt:
                self.report(path, card.line, "syntax",
                            ".include is allowed only at file level, never inside a .subckt body")
            elif len(card.tokens) != 2:
                self.report(path, card.line, "syntax", ".include takes exactly one file name")
            elif include_target(card.tokens[1], path, self.folder) is None:
                self.report(path, card.line, "syntax",
                            f".include {card.tokens[1]} is not a .spice file under {self.folder}")
            return subckt, 0

        if keyword == ".lib":
            self.report(path, card.line, "syntax",
                        ".lib is not allowed here; the sign-off header loads the kit's models")
        elif keyword == ".end":
            self.report(path, card.line, "syntax", ".end would end every deck that includes the file")
        else:
            self.report(path, card.line, "syntax",
                        f"{card.name} is not allowed here (allowed: .subckt, .ends, .param, .include)")
        return subckt, 0

    def open_subckt(self, path, card):
        if len(card.tokens) < 2:
            self.report(path, card.line, "syntax", ".subckt without a name")
            name = ""
        else:
            name = card.tokens[1].lower()
        try:
            ports, _ = split_arguments(card.tokens[2:])
        except Unparsed as error:
            self.report(path, card.line, "syntax", f"unparsed .subckt line: {error}")
            ports = []
        subckt = Subckt(name, path, card.line, len(ports))
        if not name:
            return subckt

        if name.startswith(KIT_PREFIX):
            self.report(path, card.line, "instance",
                        f".subckt {card.tokens[1]} takes a name reserved for the kit's devices")
        elif name in self.definitions:
            first = self.definitions[name]
            self.report(path, card.line, "syntax",
                        f".subckt {card.tokens[1]} is already defined at {first.path}:{first.line}")
        else:
            self.definitions[name] = subckt
        return subckt

    def parse_parameters(self, path, card):
        try:
            return split_arguments(card.tokens[1:])
        except Unparsed as error:
            self.report(path, card.line, "syntax", f"unparsed line: {error}")
            return None

    def check_element(self, path, card, body):
        letter = card.name[0].lower()
        if letter not in "xc":
            self.report(path, card.line, "element",
                        f"{letter.upper()} element {card.name} is not allowed; only X instances "
                        "and wire-load capacitors are")
            return

        for other in body[:-1]:
            if isinstance(other, Card) and other.name.lower() == card.name.lower():
                self.report(path, card.line, "syntax",
                            f"{card.name} repeats the name of the element at line {other.line}")
                break

        arguments = self.parse_parameters(path, card)
        if arguments is None:
            return
        positional, parameters = arguments
        for key in MULTIPLIERS:
            if key in parameters:
                self.report(path, card.line, "multiplier",
                            f"{card.name} carries {key}={parameters[key]}; repeat the instance "
                            "so that each copy draws its own mismatch")
        if letter == "x":
            self.check_instance(path, card, positional, parameters)

    def check_instance(self, path, card, positional, parameters):
        if not positional:
            self.report(path, card.line, "syntax", f"unparsed line: {card.name} names no subcircuit")
            return
        target, nodes = positional[-1].lower(), len(positional) - 1

        if target in KIT_TERMINALS:
            if nodes != KIT_TERMINALS[target]:
                self.report(path, card.line, "instance",
                            f"{card.name} connects {nodes} nodes; {positional[-1]} has "
                            f"{KIT_TERMINALS[target]} terminals")
            if target in MOSFETS:
                required, rule = MOSFET_PARAMETERS, "mosfet"
            else:
                required, rule = PASSIVE_PARAMETERS, "passive"
            missing = [key for key in required if key not in parameters]
            if missing:
                self.report(path, card.line, rule,
                            f"{card.name} ({positional[-1]}) does not give {', '.join(missing)}")
            return

        self.instances.append(Instance(path, card.line, card.name, target, nodes))

    def check_instances(self):
        for instance in self.instances:
            definition = self.definitions.get(instance.target)
            if definition is None:
                self.report(instance.path, instance.line, "instance",
                            f"{instance.name} names {instance.target}, which is neither a "
                            "subcircuit under the folder nor an allowed kit device")
            elif instance.nodes != definition.ports:
                self.report(instance.path, instance.line, "instance",
                            f"{instance.name} connects {instance.nodes} nodes; "
                            f"{instance.target} has {definition.ports} ports")

    def check_wire_loads(self, path, subckt):
        labels = [
            index for index, item in enumerate(subckt.body)
            if isinstance(item, Comment)
            and WIRE_LOAD_LABEL.match(strip_inline_comment(item.text))
        ]
        start = labels[0] if labels else len(subckt.body)
        for index in labels[1:]:
            self.report(path, subckt.body[index].line, "wireload",
                        f"second '* wire loads' label in {subckt.name}; the group must be one")

        for index, item in enumerate(subckt.body):
            if not isinstance(item, Card):
                continue
            capacitor = item.name[0].lower() == "c"
            if index < start:
                if capacitor:
                    self.report(path, item.line, "wireload",
                                f"{item.name} lies outside the wire-load group, which follows "
                                f"'* wire loads' at the end of {subckt.name}")
                continue
            if not capacitor:
                self.report(path, item.line, "wireload",
                            f"{item.name} follows '* wire loads'; only wire-load capacitors "
                            "may stand between the label and .ends")
                continue
            self.check_wire_load(path, item)

    def check_wire_load(self, path, card):
        try:
            positional, parameters = split_arguments(card.tokens[1:])
        except Unparsed:
            return
        extra = [key for key in parameters if key not in MULTIPLIERS]
        if len(positional) != 3 or extra:
            self.report(path, card.line, "wireload",
                        f"{card.name} must be two nodes and a value, and nothing else")
            return
        value = parse_value(positional[2])
        if value is None:
            self.report(path, card.line, "wireload",
                        f"{card.name} value {positional[2]} is not a plain number")
        elif not 0 < value <= MAX_WIRE_LOAD:
            self.report(path, card.line, "wireload",
                        f"{card.name} value {positional[2]} is not above 0 and at most 1 pF")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder whose *.spice files are checked")
    arguments = parser.parse_args(argv)

    checker = Checker(arguments.folder)
    files = checker.check_folder()
    violations = sorted(checker.violations, key=lambda v: (str(v.path), v.line))
    for violation in violations:
        print(violation)
    if violations:
        sys.stdout.flush()
        count = len(violations)
        print(f"{count} violation{'s' if count > 1 else ''} under {arguments.folder}", file=sys.stderr)
        return 1
    print(f"{arguments.folder}: {len(files)} files, {len(checker.definitions)} subcircuits, "
          "every rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
