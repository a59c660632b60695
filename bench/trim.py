#!/usr/bin/env python3
"""Trim search at 27 C and 1.8 V, then the residual or the ripple at the corner.

A signoff command bench. One ngspice process in pipe mode holds the corner's
process and mismatch sample from the search to the measurement, and this
script reads each offset difference back and chooses the code between
analyses.

    trim.py offset    dial_ota in static phases: trim_code, then the offset
                      difference with it at the corner (trim_residual_mv)
    trim.py step      dial_ota at the corner: one code's step, the mean over
                      codes 0 to 31 (trim_step_mv), and the untrimmed offset
                      difference; no search
    trim.py ripple    the whole channel: trim_code, then the low range's
                      ripple with that code (trimmed_ripple_mvpp)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"offset": ROOT / "bench" / "trim_ota.sp", "step": ROOT / "bench" / "trim_ota.sp",
         "ripple": ROOT / "bench" / "trim_channel.sp"}
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
KNOWN_CODE = 31
MAGNITUDE_BITS = 5
LARGEST = 2 ** MAGNITUDE_BITS - 1
DONE = "trim_search_done"
ECHO = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|"
                     r"simulation\(s\) aborted", re.IGNORECASE)


class TrimError(Exception):
    pass


# code arithmetic

def find_code(untrimmed, known, known_code=KNOWN_CODE):
    """The signed code that cancels the untrimmed offset difference, from the
    offset difference at code 0 and at a known code. It is clipped to the
    range, and the clip is reported."""
    values = (untrimmed, known)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise TrimError(f"offset differences not finite: {values}")
    if known_code == 0:
        raise TrimError("the known code must not be 0")
    step = (known - untrimmed) / known_code
    if step == 0:
        raise TrimError("the known code does not move the offset difference")
    code = int(math.floor(-untrimmed / step + 0.5))
    clipped = abs(code) > LARGEST
    code = max(-LARGEST, min(LARGEST, code))
    return code, step, clipped


def code_bits(code):
    """Pin levels (0 or 1) of trim0 to trim5 for a signed code; trim5 is the
    sign and set for a negative code."""
    if not isinstance(code, int) or abs(code) > LARGEST:
        raise TrimError(f"code out of range: {code!r}")
    magnitude = abs(code)
    bits = [(magnitude >> k) & 1 for k in range(MAGNITUDE_BITS)]
    bits.append(1 if code < 0 else 0)
    return bits


def read_echoes(lines):
    figures = {}
    for line in lines:
        match = ECHO.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TrimError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise TrimError(f"{match.group(1)}: not finite: {match.group(2)!r}")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def need(figures, name):
    if name not in figures:
        raise TrimError(f"ngspice printed no {name}")
    return figures[name][-1]


# ngspice in pipe mode

class Spice:
    def __init__(self, deck, folder):
        self.log = open(folder / "trim.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise TrimError("ngspice is not on the path") from None
        self.run(["set num_threads=1", f"source {deck}"])

    def run(self, commands):
        """Send commands and return what ngspice printed up to the marker."""
        text = "\n".join(commands + [f"echo {DONE}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError("ngspice exited early; see trim.log") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise TrimError("ngspice exited before the commands ended; see trim.log")
        failures = [line for line in lines if FAILURE.search(line)]
        if failures:
            raise TrimError(f"ngspice: {failures[0].strip()}; see trim.log")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def set_code(spice, code, vdd):
    commands = [f"alter vtrim{k} dc = {bit * vdd}" for k, bit in enumerate(code_bits(code))]
    spice.run(commands)


def reload_at(spice, vdd, temp, extra=()):
    spice.run([f"alterparam vdd = {vdd}", *extra, "reset", f"option temp = {temp}"])


# dial_ota alone

def ota_conditions(spice, vdd, temp):
    """Supply and temperature of dial_ota's deck. Its only uses of vdd are
    sources, so alter and option temp reproduce a separate run at vdd and
    temp, as a reload would, without its cost."""
    spice.run([f"alter vdd dc = {vdd}", f"alter vpre_a dc = {vdd}", f"alter vpre_b dc = {vdd}",
               f"option temp = {temp}"])


def ota_phase(spice, vdd, phase):
    a, b = (0, vdd) if phase == "a" else (vdd, 0)
    lines = spice.run([
        f"alter vrst_a dc = {a}", f"alter vtail_a dc = {a}",
        f"alter vrst_b dc = {b}", f"alter vtail_b dc = {b}",
        "op", "let offset = 1000*(v(inn) - v(vref))", 'echo "offset_mv = $&offset"'])
    return need(read_echoes(lines), "offset_mv")


def ota_difference(spice, vdd, code):
    set_code(spice, code, vdd)
    return ota_phase(spice, vdd, "a") - ota_phase(spice, vdd, "b")


def offset_bench(spice, corner_vdd, corner_temp):
    ota_conditions(spice, SEARCH_VDD, SEARCH_TEMP)
    untrimmed = ota_difference(spice, SEARCH_VDD, 0)
    known = ota_difference(spice, SEARCH_VDD, KNOWN_CODE)
    code, step, clipped = find_code(untrimmed, known)

    ota_conditions(spice, corner_vdd, corner_temp)
    return {
        "trim_code": code,
        "trim_clipped": int(clipped),
        "search_offset_diff_mv": untrimmed,
        "search_step_mv": abs(step),
        "trim_residual_mv": ota_difference(spice, corner_vdd, code),
    }


def step_bench(spice, corner_vdd, corner_temp):
    ota_conditions(spice, corner_vdd, corner_temp)
    untrimmed = ota_difference(spice, corner_vdd, 0)
    known = ota_difference(spice, corner_vdd, KNOWN_CODE)
    return {
        "offset_diff_mv": untrimmed,
        "trim_step_mv": abs(known - untrimmed) / KNOWN_CODE,
    }


# whole channel

def channel_offset(spice, vdd, temp, phase, codes):
    """Input offset of one static phase at each code; a phase change reloads
    the circuit, because the clock level and the nodeset follow it."""
    reload_at(spice, vdd, temp, [f"alterparam phase = {phase}"])
    spice.run(["option noopiter"])
    offsets = []
    for code in codes:
        set_code(spice, code, vdd)
        lines = spice.run(["op", "let offset = 1000*(v(iin) - v(vref))",
                           'echo "offset_mv = $&offset"'])
        offsets.append(need(read_echoes(lines), "offset_mv"))
    return offsets


def ripple_bench(spice, corner_vdd, corner_temp):
    a = channel_offset(spice, SEARCH_VDD, SEARCH_TEMP, 0, [0, KNOWN_CODE])
    b = channel_offset(spice, SEARCH_VDD, SEARCH_TEMP, 1, [0, KNOWN_CODE])
    untrimmed = a[0] - b[0]
    code, step, clipped = find_code(untrimmed, a[1] - b[1])

    reload_at(spice, corner_vdd, corner_temp, ["alterparam phase = 0"])
    set_code(spice, code, corner_vdd)
    lines = spice.run([
        "save v(out)", "tran 10n 24u",
        "meas tran ripple_zero pp v(out) from=8u to=10u",
        "meas tran ripple_full pp v(out) from=22u to=24u",
        "let zero_mv = 1000*ripple_zero", "let full_mv = 1000*ripple_full",
        'echo "zero_mvpp = $&zero_mv"', 'echo "full_mvpp = $&full_mv"'])
    figures = read_echoes(lines)
    return {
        "trim_code": code,
        "trim_clipped": int(clipped),
        "search_offset_diff_mv": untrimmed,
        "search_step_mv": abs(step),
        "trimmed_ripple_mvpp": [need(figures, "zero_mvpp"), need(figures, "full_mvpp")],
    }


BENCHES = {"offset": offset_bench, "step": step_bench, "ripple": ripple_bench}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise TrimError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]), vdd, temp


def write_deck(kind, header, netlist, folder):
    text = DECKS[kind].read_text()
    for key, value in (("header", header), ("netlist", netlist), ("root", ROOT)):
        text = text.replace(f"@{key}@", str(value))
    deck = folder / f"trim_{kind}.sp"
    deck.write_text(text)
    return deck


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} offset|step|ripple", file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        header, netlist, folder, vdd, temp = environment()
        spice = Spice(write_deck(kind, header, netlist, folder), folder)
        try:
            figures = BENCHES[kind](spice, vdd, temp)
        finally:
            spice.close()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
