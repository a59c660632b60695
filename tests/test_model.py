import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import dial_model  # noqa: E402
from dial_model import ModelError  # noqa: E402

K = 1.380649e-23


# thermal noise

def test_rf_thermal_current_at_27_c():
    density = dial_model.thermal_current_density(1e6, 27.0)
    assert math.sqrt(density) == pytest.approx(128.74e-15, rel=1e-3, abs=0)


def test_plateau_rise_is_4ktr():
    assert dial_model.plateau_rise(1000.0, 105.0) == pytest.approx(4 * K * 378.15 * 1000.0, rel=1e-9, abs=0)


def test_thermal_rejects_zero_resistance():
    with pytest.raises(ModelError):
        dial_model.thermal_current_density(0.0, 27.0)


# switching function

def test_phase_coefficients():
    assert dial_model.phase_coefficient(0) == 0.5
    assert dial_model.phase_coefficient(2) == 0
    assert dial_model.phase_coefficient(1) == pytest.approx(-1j / math.pi, rel=1e-6, abs=0)
    assert dial_model.phase_coefficient(-3) == pytest.approx(1j / (3 * math.pi), rel=1e-6, abs=0)


def test_fourier_series_matches_time_domain():
    period = 1e-6
    t = (np.arange(200000) + 0.5) * period / 200000
    phi = dial_model.phase_function(t, period)
    for n in range(-7, 8):
        numeric = np.mean(phi * np.exp(-2j * math.pi * n * t / period))
        assert numeric == pytest.approx(dial_model.phase_coefficient(n), abs=1e-4)


def test_fourier_series_rebuilds_the_phase():
    period = 1.0
    for t, level in ((0.25, 1.0), (0.75, 0.0), (0.1, 1.0), (0.6, 0.0)):
        series = sum(dial_model.phase_coefficient(n) * np.exp(2j * math.pi * n * t / period)
                     for n in range(-4001, 4002))
        assert series.real == pytest.approx(level, abs=0.01)
        assert dial_model.phase_function(np.array([t]), period)[0] == level


def test_parseval_of_the_phase_function():
    power = sum(abs(dial_model.phase_coefficient(n)) ** 2 for n in range(-20001, 20002))
    assert power == pytest.approx(0.5, abs=1e-4)


def white(level):
    return lambda f: (np.zeros_like(np.asarray(f, dtype=float)),
                      np.full_like(np.asarray(f, dtype=float), level))


def flicker(k):
    return lambda f: (k / np.maximum(np.asarray(f, dtype=float), 1e-3),
                      np.zeros_like(np.asarray(f, dtype=float)))


def test_folding_keeps_white_noise():
    f = np.array([1.0, 100.0, 1e4])
    folded = dial_model.folded_density(white(3e-17), f, 1e6)
    assert folded == pytest.approx(np.full(3, 3e-17), rel=1e-3, abs=0)


def test_folding_halves_flicker_below_the_clock():
    f = np.array([1.0, 10.0, 100.0])
    folded = dial_model.folded_density(flicker(1e-12), f, 1e6)
    assert folded == pytest.approx(0.5e-12 / f, rel=1e-3, abs=0)


def test_cycling_factor_scales_flicker_only():
    f = np.array([10.0])
    both = lambda frequency: (flicker(1e-12)(frequency)[0], white(1e-16)(frequency)[1])
    folded = dial_model.folded_density(both, f, 1e6, cycling=0.25)
    assert folded[0] == pytest.approx(0.25 * 0.5e-13 + 1e-16, rel=1e-3, abs=0)


def test_folding_brings_noise_from_the_odd_harmonics_only():
    # a density that lives only near 1 MHz lands at baseband from n = +1 and
    # n = -1, each with (2/pi)^2 / 2; as an even harmonic it does not land
    def near_1mhz(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return np.where(np.abs(frequency - 1e6) < 1e3, 1.0, 0.0), np.zeros_like(frequency)
    odd = dial_model.folded_density(near_1mhz, np.array([10.0]), 1e6, harmonics=5)
    assert odd[0] == pytest.approx(4 / math.pi ** 2, rel=1e-9, abs=0)
    even = dial_model.folded_density(near_1mhz, np.array([10.0]), 0.5e6, harmonics=5)
    assert even[0] == 0.0


def test_pair_fit_recovers_a_power_law():
    f = np.logspace(0, 4, 81)
    density, k, alpha, plateau = dial_model.fit_pair_density(f, 2e-13 / f ** 0.9, np.full(81, 5e-17))
    assert k == pytest.approx(2e-13, rel=1e-6, abs=0)
    assert alpha == pytest.approx(0.9, rel=1e-6, abs=0)
    assert plateau == pytest.approx(5e-17, rel=1e-6, abs=0)
    assert density(np.array([1e6]))[0][0] == pytest.approx(2e-13 / 1e6 ** 0.9, rel=1e-6, abs=0)


# integration

def test_integrates_a_white_density_exactly():
    f = np.logspace(0, 4, 81)
    assert dial_model.integrate_density(f, np.full(81, 2.0), 1, 1e4) == pytest.approx(2 * (1e4 - 1), rel=1e-6, abs=0)


def test_integrates_a_flicker_density_exactly():
    f = np.logspace(0, 4, 81)
    assert dial_model.integrate_density(f, 3.0 / f, 1, 1e4) == pytest.approx(3 * math.log(1e4), rel=1e-6, abs=0)


def test_integration_keeps_the_band():
    f = np.logspace(0, 7, 141)
    assert dial_model.integrate_density(f, np.full(141, 1.0), 1, 1e4) == pytest.approx(1e4 - 1, rel=1e-6, abs=0)


@pytest.mark.parametrize("f, density", [
    (np.logspace(1, 4, 61), np.ones(61)),
    (np.logspace(0, 4, 81), -np.ones(81)),
    (np.logspace(0, 4, 81), np.ones(80)),
    (np.logspace(0, 4, 81)[::-1], np.ones(81)),
])
def test_integration_rejects_bad_input(f, density):
    with pytest.raises(ModelError):
        dial_model.integrate_density(f, density, 1, 1e4)


# worst and weighting

def test_duty_weighting():
    assert list(dial_model.duty_weighted([1.0, 4.0], [3.0, 0.0])) == [2.0, 2.0]


@pytest.mark.parametrize("values", [[13.4, 13.2], [13.2, 13.4]])
def test_lowest_in_both_orders(values):
    assert dial_model.lowest(values) == 13.2


def test_lowest_of_nothing_fails():
    with pytest.raises(ModelError):
        dial_model.lowest([])


# the channel with ideal blocks

def ideal_blocks(r_f=1e6, c_f=12e-12, ota_noise=0.0, filter_supply=0.0):
    f = np.logspace(0, 7, 141)
    ones = np.ones_like(f)
    ota = {
        "gain": 1e9 * ones + 0j, "supply": 0 * ones + 0j, "bias": 0 * ones + 0j,
        "c_in": 0.0, "offset": 0.0, "r_on": 500.0, "vota_v": 0.45,
        "noise": ota_noise * ones, "pair_flicker": 0.5 * ota_noise * ones + 1e-30,
        "pair_white": 0.0 * ones,
    }
    return {
        "temp_c": 27.0, "f": f, "r_sen": 1e15, "c_sen": 0.0,
        "feedback": {"high": {"r_f": r_f, "r_switch": 0.0, "c_f": c_f, "c_shunt": 0.0},
                     "low": {"r_f": r_f / 10, "r_switch": 0.0, "c_f": c_f, "c_shunt": 0.0}},
        "ota": {"a": dict(ota, offset=1.0e-3), "b": dict(ota, offset=0.4e-3)},
        "filter": {"gain": ones + 0j, "supply": filter_supply * ones + 0j,
                   "bias": 0 * ones + 0j, "noise": 0 * ones},
        "bias": {"supply": ones + 0j, "noise": 0 * ones},
    }


def test_ideal_transimpedance_is_minus_rf():
    channel = dial_model.Channel(ideal_blocks())
    z = channel.transimpedance("high", "a")
    assert z[0].real == pytest.approx(-1e6, rel=1e-4, abs=0)
    assert channel.transimpedance("low", "b")[0].real == pytest.approx(-1e5, rel=1e-4, abs=0)


def test_ideal_bandwidth_is_the_feedback_pole():
    channel = dial_model.Channel(ideal_blocks())
    assert channel.bandwidth("high", "a") == pytest.approx(1 / (2 * math.pi * 1e6 * 12e-12), rel=0.01, abs=0)


def test_switch_resistance_stays_out_of_the_sensed_gain():
    blocks = ideal_blocks()
    blocks["feedback"]["high"]["r_switch"] = 2e3
    z = dial_model.Channel(blocks).transimpedance("high", "a")
    assert z[0].real == pytest.approx(-1e6, rel=1e-4, abs=0)


def test_ideal_noise_is_rf_thermal():
    channel = dial_model.Channel(ideal_blocks())
    expected = math.sqrt(4 * K * 300.15 / 1e6 * (1e4 - 1))
    assert channel.integrated(channel.duty_weighted_density()) == pytest.approx(expected, rel=1e-3, abs=0)


def test_ota_noise_is_referred_through_the_feedback_admittance():
    channel = dial_model.Channel(ideal_blocks(ota_noise=1e-14))
    parts = channel.noise_parts("a")
    f = channel.f
    expected = 1e-14 * np.abs(1 / 1e6 + 2j * math.pi * f * 12e-12) ** 2
    band = f < 1e4
    ota = parts["pair"] + parts["ota_rest"]
    assert ota[band] == pytest.approx(expected[band], rel=1e-3, abs=0)


def test_supply_rejection_of_the_filter_alone():
    channel = dial_model.Channel(ideal_blocks(filter_supply=0.01))
    assert channel.rejection_db("high", "a") == pytest.approx(40.0, abs=1e-6)


def test_offset_difference_is_a_minus_b():
    assert dial_model.Channel(ideal_blocks()).offset_difference() == pytest.approx(0.6e-3, rel=1e-6, abs=0)


# the trim

@pytest.mark.parametrize("untrimmed, step, code", [
    (1.0e-3, 0.2e-3, -5), (1.0e-3, -0.2e-3, 5), (1.0e-3, 0.1e-3, -10),
    (0.31e-3, 0.2e-3, -2), (-0.29e-3, 0.2e-3, 1), (10e-3, 0.2e-3, -31), (-10e-3, 0.2e-3, 31)])
def test_trim_code(untrimmed, step, code):
    assert dial_model.trim_code(untrimmed, step) == code


@pytest.mark.parametrize("untrimmed, step", [(1e-3, 0.0), (math.nan, 1e-4), (1e-3, math.inf)])
def test_trim_code_that_cannot_be_found_fails(untrimmed, step):
    with pytest.raises(ModelError):
        dial_model.trim_code(untrimmed, step)


def test_trimmed_offset_difference_from_the_measured_transfer():
    blocks = ideal_blocks()
    blocks["ota"]["a"]["offset_trim"] = 1.0e-3 + 31 * 0.1e-3
    blocks["ota"]["b"]["offset_trim"] = 0.4e-3 - 31 * 0.1e-3
    channel = dial_model.Channel(blocks)
    assert channel.trim_step() == pytest.approx(0.2e-3, rel=1e-9, abs=0)
    trimmed, code = channel.trimmed_offset_difference()
    assert code == -3
    assert trimmed == pytest.approx(0.0, abs=1e-12)


def test_square_wave_after_a_flat_gain_keeps_its_fundamental():
    pp = dial_model.square_wave_pp(lambda f: 1.0 + 0j, 1.0, 1e6, 1e6)
    assert pp == pytest.approx(8 / math.pi, rel=1e-3, abs=0)


def test_square_wave_after_a_pole():
    tau = 0.25e-6
    pp = dial_model.square_wave_pp(lambda f: 1 / (1 + 2j * math.pi * f * tau), 1.0, 1e6, 101e6)
    assert pp == pytest.approx(2 * math.tanh(1e-6 / (4 * tau)), rel=0.01, abs=0)


def test_square_wave_needs_the_clock_on_the_grid():
    with pytest.raises(ModelError):
        dial_model.square_wave_pp(lambda f: 1.0 + 0j, 1.0, 1e6, 0.5e6)


def test_offset_ripple_of_an_ideal_follower_is_the_square_wave():
    # the ideal channel passes v_inp to out at unity up to the grid's 10 MHz,
    # so 1 mV of offset difference rebuilds a 1 mV pp square wave from five
    # odd harmonics, with their overshoot
    channel = dial_model.Channel(ideal_blocks())
    pp = channel.offset_ripple(-1e-3, clock_hz=1e6)
    assert 1.0e-3 < pp < 1.25e-3
    assert channel.offset_ripple(2e-3, clock_hz=1e6) == pytest.approx(2 * pp, rel=1e-9, abs=0)


def test_switched_estimate_halves_pair_flicker():
    blocks = ideal_blocks(ota_noise=1e-14)
    for phase in ("a", "b"):
        blocks["ota"][phase]["r_on"] = 0.0
        blocks["ota"][phase]["pair_flicker"] = 1e-12 / blocks["f"]
        blocks["ota"][phase]["noise"] = 1e-12 / blocks["f"]
    channel = dial_model.Channel(blocks)
    static = channel.duty_weighted_density()
    switched = channel.switched_density(1e6)
    low = channel.f < 10
    rf = 4 * K * 300.15 / 1e6
    assert (switched[low] - rf) == pytest.approx(0.5 * (static[low] - rf), rel=0.02, abs=0)


# result files

def test_table_joins_complex_columns():
    table = bench.read_table(CASES / "table_complex.txt")
    assert table["v(vota)"][1] == 1500 - 300j
    assert table["y_shunt"][0] == 5e-12
    assert list(table["frequency"]) == [1.0, 10.0]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "no_such_table.txt"])
def test_bad_table_fails(name):
    with pytest.raises(ModelError, match="table|rows|missing|number"):
        bench.read_table(CASES / name)


def test_raw_file_and_pair_split():
    raw = bench.read_raw(CASES / "noise_rawfile.txt")
    flicker, white_part = bench.pair_noise(raw, ["x2"])
    assert list(flicker) == pytest.approx([3e-12, 3e-13], rel=1e-6, abs=0)
    assert list(white_part) == pytest.approx([1e-12, 1e-12], rel=1e-6, abs=0)
    with pytest.raises(ModelError, match="no noise vector"):
        bench.pair_noise(raw, ["x14"])


@pytest.mark.parametrize("name", ["noise_rawfile_truncated.txt", "table_complex.txt", "no_such_rawfile.txt"])
def test_bad_raw_fails(name):
    with pytest.raises(ModelError):
        bench.read_raw(CASES / name)


def test_pair_devices_are_those_gated_by_the_inputs():
    assert bench.pair_devices(CASES / "inpair.spice") == ["x2", "x14"]
    with pytest.raises(ModelError, match="no pair device"):
        bench.pair_devices(CASES / "inpair_without_pairs.spice")


def test_fixture_values():
    fixture = bench.read_fixture(CASES / "fixture.spice")
    assert fixture["csen"] == pytest.approx(22e-12, rel=1e-6, abs=0)
    assert fixture["rsen"] == pytest.approx(4.7e6, rel=1e-6, abs=0)
    with pytest.raises(ModelError, match="no csen"):
        bench.read_fixture(CASES / "fixture_without_sensor.spice")


def test_echoes_and_placeholders():
    assert bench.read_echoes("pbias_v = 1.3167\nnoise\nr_on_0 = 345.6\n") == {
        "pbias_v": 1.3167, "r_on_0": 345.6}
    with pytest.raises(ModelError, match="not a number"):
        bench.read_echoes("r_f_1 = abc")
    with pytest.raises(ModelError, match="not finite"):
        bench.read_echoes("r_f_1 = nan")
    assert bench.fill_deck(".param c=@c_load@", {"c_load": 1e-12}) == ".param c=1e-12"
    with pytest.raises(ModelError, match="@pbias_v@"):
        bench.fill_deck("vpb pbias 0 @pbias_v@", {})


def test_missing_result_is_named():
    with pytest.raises(ModelError, match="no r_on_1"):
        bench.need({"r_on_0": 1.0}, "r_on_1", "ota")


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set: SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib nokit.lib nokit_corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.main() == 1
    assert "bias: ngspice failed" in capsys.readouterr().err
