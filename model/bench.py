#!/usr/bin/env python3
"""The model bench: simulates each block alone at the corner, feeds the model,
and compares its noise with the whole channel's own .noise at that corner.

It runs as a signoff command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_TEMP, and prints its figures as "name = value". It
writes model_noise.csv in SIGNOFF_DIR for the datasheet's plot.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dial_model  # noqa: E402
from dial_model import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CLOCK_HZ = 1e6
CYCLING = 1.0
PHASES = {"a": 0, "b": 1}
RANGES = {"high": 1, "low": 0}
ECHO = re.compile(r"^([a-z_0-9]+) = (\S+)$")
PLACEHOLDER = re.compile(r"@([a-z_]+)@")


# simulation

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def fill_deck(text, values):
    def replace(match):
        if match.group(1) not in values:
            raise ModelError(f"no value for @{match.group(1)}@")
        return str(values[match.group(1)])
    return PLACEHOLDER.sub(replace, text)


def read_echoes(text):
    figures = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            figures[match.group(1)] = parse_number(match.group(2), match.group(1))
    return figures


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}: not finite: {text!r}")
    return value


def run_deck(name, values, folder):
    text = fill_deck((DECKS / f"{name}.sp").read_text(), values)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the path") from None
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise ModelError(f"{name}: ngspice failed ({detail}); see {log}")
    return read_echoes(result.stdout)


def need(figures, key, deck):
    if key not in figures:
        raise ModelError(f"{deck}: no {key} in its output")
    return figures[key]


# result files

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames; a complex
    vector takes two columns under one name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing result {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the {len(names)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value that is not finite")
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def read_raw(path):
    """An ASCII rawfile of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing result {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path}: not an ngspice ASCII rawfile") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise ModelError(f"{path}: {len(numbers)} values, expected {points * (count + 1)}")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ModelError(f"{path}: a value that is not a number") from None
    return {name: data[:, k] for k, name in enumerate(names)}


def at(f, values, frequency):
    return float(np.interp(math.log(frequency), np.log(f), values))


def pair_devices(netlist):
    """Instances of the input pairs in dial_inpair: pfet_01v8 with a gate on
    inp or inn."""
    devices = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "dial_inpair"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" \
                and words[2] in ("inp", "inn"):
            devices.append(words[0].lower())
    if not devices:
        raise ModelError(f"{netlist}: no pair device in dial_inpair")
    return devices


def pair_noise(raw, devices):
    """Output noise of the pair devices at vota, split into 1/f and the rest."""
    flicker = 0.0
    white = 0.0
    for device in devices:
        prefix = f"onoise.m.xota.xin.{device}.msky130_fd_pr__pfet_01v8"
        if prefix not in raw or prefix + ".1overf" not in raw:
            raise ModelError(f"no noise vector {prefix}")
        flicker = flicker + raw[prefix + ".1overf"]
        white = white + raw[prefix] - raw[prefix + ".1overf"]
    return flicker, white


# the corner's blocks

def simulate_blocks(env, folder):
    netlist = env["SIGNOFF_NETLIST"]
    paths = {"header": env["SIGNOFF_HEADER"], "netlist": netlist}

    bias = run_deck("bias", paths, folder)
    pbias_v = need(bias, "pbias_v", "bias")
    bias_supply = read_table(folder / "bias_supply.txt")
    bias_noise = read_table(folder / "bias_noise.txt")
    f = bias_supply["frequency"]

    feedback = run_deck("feedback", paths, folder)
    feedback_blocks = {}
    for range_name, level in RANGES.items():
        table = read_table(folder / f"feedback_ac_{level}.txt")
        check_grid(f, table["frequency"], "feedback")
        omega = 2 * math.pi * 10e3
        feedback_blocks[range_name] = {
            "r_f": need(feedback, f"r_f_{level}", "feedback"),
            "r_switch": need(feedback, f"r_switch_{level}", "feedback"),
            "c_f": at(f, table["y_feedback"].imag, 10e3) / omega,
            "c_shunt": at(f, table["y_shunt"].imag, 10e3) / omega,
        }
    c_load = feedback_blocks["high"]["c_f"]

    ota = run_deck("ota", {**paths, "pbias_v": pbias_v, "c_load": c_load}, folder)
    devices = pair_devices(netlist)
    ota_blocks = {}
    for phase, level in PHASES.items():
        gain = read_table(folder / f"ota_gain_{level}.txt")["v(vota)"]
        supply = read_table(folder / f"ota_supply_{level}.txt")["v(vota)"]
        bias_in = read_table(folder / f"ota_bias_{level}.txt")["v(vota)"]
        admittance = read_table(folder / f"ota_admittance_{level}.txt")
        check_grid(f, admittance["frequency"], "ota")
        raw = read_raw(folder / f"ota_noise_{level}.raw")
        check_grid(f, raw["frequency"], "ota noise")
        referred = raw["inoise_spectrum"] / raw["onoise_spectrum"]
        flicker, white = pair_noise(raw, devices)
        ota_blocks[phase] = {
            "gain": gain, "supply": supply, "bias": bias_in,
            "c_in": at(f, admittance["y_in"].imag, 10e3) / (2 * math.pi * 10e3),
            "offset": need(ota, f"offset_{level}", "ota"),
            "offset_trim": need(ota, f"offset_trim_{level}", "ota"),
            "r_on": need(ota, f"r_on_{level}", "ota"),
            "vota_v": need(ota, f"vota_v_{level}", "ota"),
            "noise": raw["inoise_spectrum"],
            "pair_flicker": flicker * referred,
            "pair_white": white * referred,
        }

    vsense_v = 0.5 * (ota_blocks["a"]["vota_v"] + ota_blocks["b"]["vota_v"])
    run_deck("filter", {**paths, "pbias_v": pbias_v, "vsense_v": vsense_v}, folder)
    filter_noise = read_table(folder / "filter_noise.txt")
    check_grid(f, filter_noise["frequency"], "filter noise")
    filter_block = {
        "gain": read_table(folder / "filter_gain.txt")["v(out)"],
        "supply": read_table(folder / "filter_supply.txt")["v(out)"],
        "bias": read_table(folder / "filter_bias.txt")["v(out)"],
        "noise": filter_noise["onoise_spectrum"],
    }

    fixture = read_fixture(ROOT / "bench" / "fixture.spice")
    return {
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "f": f,
        "r_sen": fixture["rsen"],
        "c_sen": fixture["csen"],
        "feedback": feedback_blocks,
        "ota": ota_blocks,
        "filter": filter_block,
        "bias": {"supply": bias_supply["v(pbias)"], "noise": bias_noise["onoise_spectrum"]},
    }


def check_grid(expected, found, deck):
    if len(expected) != len(found) or not np.allclose(expected, found, rtol=1e-9):
        raise ModelError(f"{deck}: its frequency grid differs from the bias deck's")


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def read_fixture(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] in ("csen", "rsen"):
            match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(meg|[fpnumk])?", words[3].lower())
            if not match:
                raise ModelError(f"{path}: cannot read {words[0]} = {words[3]}")
            values[words[0]] = float(match.group(1)) * SCALE[match.group(2) or ""]
    for name in ("csen", "rsen"):
        if name not in values:
            raise ModelError(f"{path}: no {name}")
    return values


# the whole channel, for comparison

def simulate_channel(env, folder, f):
    paths = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"]}
    echoes = run_deck("channel", paths, folder)
    channel = {"noise": {}, "gain": {}, "supply": {}, "offset": {}, "total": {}, "vref": {}}
    for phase, level in PHASES.items():
        table = read_table(folder / f"channel_noise_{level}.txt")
        channel["noise"][phase] = table["inoise_spectrum"]
        channel["noise_f"] = table["frequency"]
        channel["total"][phase] = need(echoes, f"in_total_{level}", "channel")
        for range_name, range_level in RANGES.items():
            key = (range_name, phase)
            gain = read_table(folder / f"channel_gain_{range_level}{level}.txt")
            check_grid(f, gain["frequency"], "channel")
            channel["gain"][key] = gain["v(out)"]
            channel["supply"][key] = read_table(
                folder / f"channel_supply_{range_level}{level}.txt")["v(out)"]
            channel["offset"][key] = need(echoes, f"offset_{range_level}{level}", "channel")
            channel["vref"][key] = need(echoes, f"vref_sink_{range_level}{level}", "channel")
    return channel


# figures

def figures(model, channel):
    f = model.f
    band = f <= 10e3 * (1 + 1e-9)
    if not np.allclose(channel["noise_f"], f[band], rtol=1e-9):
        raise ModelError("channel: its noise grid differs from the model's")

    out = {}
    bench_pa = math.sqrt(0.5 * channel["total"]["a"] ** 2 + 0.5 * channel["total"]["b"] ** 2) / 1e-12
    model_pa = model.integrated(model.duty_weighted_density()) / 1e-12
    out["noise_bench_pa"] = bench_pa
    out["noise_model_pa"] = model_pa
    out["noise_agreement_db"] = abs(20 * math.log10(model_pa / bench_pa))
    switched = model.switched_density(CLOCK_HZ, CYCLING)
    out["noise_switched_pa"] = model.integrated(switched) / 1e-12
    out["cycling_factor"] = CYCLING

    for range_name in RANGES:
        model_gain = [at(f, np.abs(model.transimpedance(range_name, phase)), 100.0)
                      for phase in PHASES]
        bench_gain = [at(f, np.abs(channel["gain"][(range_name, phase)]), 100.0) for phase in PHASES]
        out[f"z_{range_name}_kohm_model"] = dial_model.lowest(model_gain) / 1e3
        out[f"z_{range_name}_kohm_bench"] = dial_model.lowest(bench_gain) / 1e3
        out[f"bw_{range_name}_khz_model"] = dial_model.lowest(
            [model.bandwidth(range_name, phase) for phase in PHASES]) / 1e3
        out[f"bw_{range_name}_khz_bench"] = dial_model.lowest(
            [dial_model.bandwidth(f, channel["gain"][(range_name, phase)]) for phase in PHASES]) / 1e3
        out[f"psrr_{range_name}_db_model"] = dial_model.lowest(
            [model.rejection_db(range_name, phase) for phase in PHASES])
        out[f"psrr_{range_name}_db_bench"] = dial_model.lowest(
            [-20 * math.log10(at(f, np.abs(channel["supply"][(range_name, phase)]), 100e3))
             for phase in PHASES])
    out["offset_diff_mv_model"] = 1e3 * model.offset_difference()
    trimmed, code = model.trimmed_offset_difference()
    out["trim_step_mv_model"] = 1e3 * abs(model.trim_step())
    out["trim_code_model"] = code
    out["trim_residual_mv_model"] = 1e3 * trimmed
    out["ripple_per_mv_model"] = model.offset_ripple(1e-3) / 1e-3
    out["ripple_untrimmed_mvpp_model"] = 1e3 * model.offset_ripple(model.offset_difference())
    out["ripple_trimmed_mvpp_model"] = 1e3 * model.offset_ripple(trimmed)
    out["offset_diff_mv_bench"] = 1e3 * (channel["offset"][("high", "a")] - channel["offset"][("high", "b")])
    out["pair_r_on_ohm"] = model.r_on()
    out["vref_sink_na_bench"] = 1e9 * max(channel["vref"].values(), key=abs)
    blocks = model.blocks
    out["rf_high_kohm"] = blocks["feedback"]["high"]["r_f"] / 1e3
    out["rf_low_kohm"] = blocks["feedback"]["low"]["r_f"] / 1e3
    out["cf_pf"] = blocks["feedback"]["high"]["c_f"] / 1e-12
    out["c_inn_pf"] = (blocks["ota"]["a"]["c_in"] + blocks["feedback"]["high"]["c_shunt"]) / 1e-12
    return out, switched


def write_noise_csv(path, f, channel, switched):
    band = f <= 10e3 * (1 + 1e-9)
    rows = ["frequency_hz,phase_a_a_per_rthz,phase_b_a_per_rthz,switched_a_per_rthz"]
    for k, frequency in enumerate(f[band]):
        rows.append(f"{frequency:.6e},{math.sqrt(channel['noise']['a'][k]):.6e},"
                    f"{math.sqrt(channel['noise']['b'][k]):.6e},{math.sqrt(switched[band][k]):.6e}")
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        blocks = simulate_blocks(env, folder)
        model = dial_model.Channel(blocks)
        channel = simulate_channel(env, folder, blocks["f"])
        results, switched = figures(model, channel)
        write_noise_csv(folder / "model_noise.csv", blocks["f"], channel, switched)
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
