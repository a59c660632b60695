"""Small-signal and noise model of the DIAL channel.

The channel is a transimpedance stage (dial_feedback around dial_ota), an RC
filter with a PMOS follower (dial_filter), and the bias (dial_bias). Every
parameter comes from simulations of those blocks alone at one corner; the model
bench (model/bench.py) makes them. The model never reads a result of the whole
channel.

Front end. The sensor current i enters inn, loaded by the sensor (r_sen, c_sen)
and by the OTA input and the feedback block's own capacitance (c_inn). rf and
the force switch (r_switch) run from inn to vota, cf from inn to vota, and the
output is sensed at the node between rf and the switch (Kelvin), so

    Ys = 1/r_sen + s (c_sen + c_inn)        Yf = 1/(r_f + r_switch) + s c_f
    v_inn (Ys + Yf) - Yf vota = i           vota = A (v_inp - v_inn)
    v_sense = vota + (v_inn - vota) r_switch / (r_f + r_switch)
    out = Hf v_sense

with A the OTA's loaded gain and Hf the filter and follower from vsense to out.
An input-referred OTA noise source sits at v_inp.

Noise under the noise bench's assumptions (static phases, high range, the
sensor resistor noiseless), at the channel input:

    S_in = 4kT/r_f + |G/Z|^2 S_ota + |(G Apb/A + Hpb)/Z|^2 S_pbias + S_filter/|Z|^2
    duty-weighted:  S_dw = (S_in,a + S_in,b) / 2

with Z the transimpedance to out, G the gain from v_inp to out, Apb and Hpb the
transfers of pbias into the OTA and into the filter, and S_pbias the bias
block's own noise at pbias.

The switched pair. The terms below follow J. Koh, "Low-Frequency-Noise
Reduction Technique for Linear Analog CMOS IC's":

- Folding (section 3.2.2, equations 3.1 to 3.13, and Appendix A.1). Each pair
  conducts while its phase function phi(t) = (1 + m(t))/2 is 1, where m(t) is
  the +-1 square wave whose coefficients are M_n = 2/(j pi n) for odd n
  (equation 3.6). phi has c_0 = 1/2 and c_n = M_n/2. A stationary noise gated
  by phi has the density sum_n |c_n|^2 S(f - n f_clk); the two pairs together
  give 1/2 [S(f) + sum_odd (2/(pi n))^2 S(f - n f_clk)]. Equation 3.13 carries
  no factor 1/2, while the section states the 3 dB reduction of 1/f noise in
  words; the model keeps the 1/2, which conserves white noise exactly.
- Trap cycling (section 3.2.2, equation 3.14). The pair's 1/f density under
  switching is that of the static device times a cycling factor. The factor
  defaults to 1, which claims no reduction beyond the modulation itself.
- Plateau rise with switch resistance (section 5.1.3, equation 5.11, with
  section 4.2 for the switch's own noise). The section writes the switch term
  as kT R_on f_clk, which has the unit of a variance, not of a density. The
  model adds the on-resistance's density 4kT R_on at the pair's input and does
  not grow it with f_clk. In DIAL the steering switch sits in the pair's common
  source, where its noise is common mode to first order, so the term is an
  upper bound here.

The trim. dial_trim sinks a current from dn while pair a conducts and from dp
while pair b does, which moves the offset difference D by 2 I/gm1. The OTA
deck measures D at code 0 and at code 31, so a code's step is

    step = (D_31 - D_0) / 31
    code = round(-D_0 / step), clipped to +-31
    D_trim = D_0 + code step

and a D left at the OTA's input is a square wave of D/2 at the clock rate,
which reaches out through the channel's gain from v_inp at its odd harmonics
(coefficients 4/(pi n) of the amplitude). The ripple that it leaves is the
peak-to-peak of that wave rebuilt from the harmonics on the grid. The handover
glitch is not in it.

Not modelled: the clamp and the wire load at inn, the reference source's
noise, the sense gate's resistance (about 1% of r_filt), the switch's glitch
and the aliasing at even harmonics of section 5.1.3, which come from a clock
mismatch that the static decks cannot show.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    pass


def thermal_current_density(resistance, temp_c):
    if resistance <= 0:
        raise ModelError(f"resistance must be positive, got {resistance}")
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def thermal_voltage_density(resistance, temp_c):
    if resistance < 0:
        raise ModelError(f"resistance must not be negative, got {resistance}")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


# switching function

def phase_coefficient(n):
    """Fourier coefficient c_n of a pair's phase function (1 + m(t))/2."""
    if n == 0:
        return 0.5
    if n % 2 == 0:
        return 0.0
    return 1 / (1j * math.pi * n)


def phase_function(t, period):
    """The phase function in time: 1 in the first half period, else 0."""
    return np.where(np.mod(t, period) < period / 2, 1.0, 0.0)


def folded_density(density, f, clock_hz, cycling=1.0, harmonics=2001):
    """Density of the two switched pairs at f, from the static density of one
    pair (a function of frequency returning 1/f and white parts)."""
    f = np.asarray(f, dtype=float)
    flicker, white = density(f)
    total = 2 * abs(phase_coefficient(0)) ** 2 * (cycling * flicker + white)
    for n in range(1, harmonics + 1, 2):
        weight = 2 * abs(phase_coefficient(n)) ** 2
        for offset in (f - n * clock_hz, f + n * clock_hz):
            flicker_n, white_n = density(np.abs(offset))
            total = total + weight * (cycling * flicker_n + white_n)
    return total


def plateau_rise(r_on, temp_c):
    return thermal_voltage_density(r_on, temp_c)


# offset-difference trim

TRIM_LARGEST = 31


def trim_code(untrimmed, step, largest=TRIM_LARGEST):
    """Signed code that cancels an offset difference, clipped to the range."""
    if not (math.isfinite(untrimmed) and math.isfinite(step)) or step == 0:
        raise ModelError(f"no trim code from D = {untrimmed} and step = {step}")
    code = int(math.floor(-untrimmed / step + 0.5))
    return max(-largest, min(largest, code))


def square_wave_pp(gain_at, amplitude, clock_hz, highest_hz, points=512):
    """Peak-to-peak of a square wave of the given amplitude at clock_hz after a
    transfer, from its odd harmonics up to highest_hz; gain_at(f) returns the
    complex transfer."""
    if clock_hz > highest_hz:
        raise ModelError(f"the grid ends at {highest_hz:g} Hz, below the clock")
    t = np.arange(points) / (points * clock_hz)
    wave = np.zeros(points)
    n = 1
    while n * clock_hz <= highest_hz * (1 + 1e-9):
        gain = gain_at(n * clock_hz)
        wave += 4 * amplitude / (math.pi * n) * abs(gain) * np.sin(
            2 * math.pi * n * clock_hz * t + np.angle(gain))
        n += 2
    return float(wave.max() - wave.min())


# pair noise as a power law and a plateau

def fit_pair_density(f, flicker, white):
    """Fits flicker = k / f**alpha and takes the plateau as the mean white
    density, over the given band."""
    f = np.asarray(f, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(flicker <= 0) or np.any(f <= 0):
        raise ModelError("pair flicker density must be positive at every frequency")
    slope, intercept = np.polyfit(np.log(f), np.log(flicker), 1)
    k = math.exp(intercept)
    alpha = -slope
    plateau = float(np.mean(white))

    def density(frequency):
        frequency = np.maximum(np.asarray(frequency, dtype=float), 1e-3)
        return k / frequency ** alpha, np.full_like(frequency, plateau)

    return density, k, alpha, plateau


# integration as ngspice does it: a power law between neighbouring points

def integrate_density(f, density, f_low, f_high):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2:
        raise ModelError("frequency and density must be equal arrays of two or more points")
    if np.any(np.diff(f) <= 0):
        raise ModelError("frequencies must rise")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ModelError(f"density spans {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("density must be finite and not negative")
    keep = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    f, density = f[keep], density[keep]
    total = 0.0
    for f1, f2, n1, n2 in zip(f[:-1], f[1:], density[:-1], density[1:]):
        if n1 == 0 or n2 == 0:
            total += 0.5 * (n1 + n2) * (f2 - f1)
            continue
        exponent = math.log(n2 / n1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-10:
            total += n1 * f1 * math.log(f2 / f1)
        else:
            total += n1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def duty_weighted(density_a, density_b):
    return 0.5 * (np.asarray(density_a) + np.asarray(density_b))


def bandwidth(f, gain, reference_hz=100.0):
    """-3 dB frequency of a transfer against its level at reference_hz,
    interpolated on a log frequency axis."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(gain)
    level = np.interp(math.log(reference_hz), np.log(f), magnitude) / math.sqrt(2)
    below = np.nonzero((magnitude < level) & (f > reference_hz))[0]
    if below.size == 0:
        raise ModelError(f"no -3 dB point up to {f[-1]:g} Hz")
    k = below[0]
    return math.exp(np.interp(level, magnitude[k - 1:k + 1][::-1], np.log(f[k - 1:k + 1])[::-1]))


def lowest(values):
    """Worst of a figure that must be high (bandwidth, rejection)."""
    if not values:
        raise ModelError("no values to pick from")
    return min(values)


# the channel

class Channel:
    """Model of the channel at one corner.

    blocks holds the block results on one frequency grid f:
      temp_c, f, r_sen, c_sen,
      feedback[range] = {r_f, r_switch, c_f, c_shunt}      range 'high', 'low'
      ota[phase] = {gain, supply, bias, c_in, offset, r_on,
                    noise, pair_flicker, pair_white}        phase 'a', 'b'
      filter = {gain, supply, bias, noise}
      bias = {supply, noise}
    Complex arrays are transfers; noise arrays are densities (V^2/Hz), the OTA's
    referred to its input, the filter's at out, the bias block's at pbias.
    """

    def __init__(self, blocks):
        self.blocks = blocks
        self.f = np.asarray(blocks["f"], dtype=float)
        self.s = 2j * math.pi * self.f
        self.temp_c = blocks["temp_c"]

    def _front_end(self, range_name, phase, current, v_inp):
        feedback = self.blocks["feedback"][range_name]
        ota = self.blocks["ota"][phase]
        r_f, r_switch = feedback["r_f"], feedback["r_switch"]
        y_source = 1 / self.blocks["r_sen"] + self.s * (
            self.blocks["c_sen"] + ota["c_in"] + feedback["c_shunt"])
        y_feedback = 1 / (r_f + r_switch) + self.s * feedback["c_f"]
        gain = ota["gain"]
        v_inn = (current + y_feedback * gain * v_inp) / (y_source + y_feedback * (1 + gain))
        vota = gain * (v_inp - v_inn)
        return vota + (v_inn - vota) * r_switch / (r_f + r_switch)

    def transimpedance(self, range_name, phase):
        """out per sensor current, signed as the channel: a rising current
        lowers out."""
        return self.blocks["filter"]["gain"] * self._front_end(range_name, phase, 1.0, 0.0)

    def input_gain(self, range_name, phase):
        return self.blocks["filter"]["gain"] * self._front_end(range_name, phase, 0.0, 1.0)

    def bandwidth(self, range_name, phase, reference_hz=100.0):
        return bandwidth(self.f, self.transimpedance(range_name, phase), reference_hz)

    def supply_gain(self, range_name, phase):
        """out per vdd: through the OTA, closed by the loop, and through the
        filter, each directly and through pbias as the bias block moves it."""
        ota = self.blocks["ota"][phase]
        filt = self.blocks["filter"]
        pbias_per_vdd = self.blocks["bias"]["supply"]
        into_ota = (ota["supply"] + ota["bias"] * pbias_per_vdd) / ota["gain"]
        return (self.input_gain(range_name, phase) * into_ota
                + filt["supply"] + filt["bias"] * pbias_per_vdd)

    def rejection_db(self, range_name, phase, frequency=100e3):
        gain = self.supply_gain(range_name, phase)
        magnitude = np.interp(math.log(frequency), np.log(self.f), np.abs(gain))
        return -20 * math.log10(magnitude)

    def noise_parts(self, phase, range_name="high"):
        """Input-referred densities (A^2/Hz) of each source in one static phase."""
        ota = self.blocks["ota"][phase]
        filt = self.blocks["filter"]
        bias = self.blocks["bias"]
        z = self.transimpedance(range_name, phase)
        g = self.input_gain(range_name, phase)
        ota_to_input = np.abs(g / z) ** 2
        pbias_to_input = np.abs((g * ota["bias"] / ota["gain"] + filt["bias"]) / z) ** 2
        r_f = self.blocks["feedback"][range_name]["r_f"]
        return {
            "rf": np.full_like(self.f, thermal_current_density(r_f, self.temp_c)),
            "pair": ota_to_input * (ota["pair_flicker"] + ota["pair_white"]),
            "ota_rest": ota_to_input * (ota["noise"] - ota["pair_flicker"] - ota["pair_white"]),
            "bias": pbias_to_input * bias["noise"],
            "filter": filt["noise"] / np.abs(z) ** 2,
        }

    def static_density(self, phase):
        return sum(self.noise_parts(phase).values())

    def duty_weighted_density(self):
        return duty_weighted(self.static_density("a"), self.static_density("b"))

    def switched_density(self, clock_hz, cycling=1.0):
        """Input-referred density with both pairs switched at clock_hz."""
        parts_a, parts_b = self.noise_parts("a"), self.noise_parts("b")
        rest = sum(duty_weighted(parts_a[key], parts_b[key])
                   for key in parts_a if key != "pair")
        pair = self.pair_density()
        g = self.input_gain("high", "a")
        z = self.transimpedance("high", "a")
        rise = plateau_rise(self.r_on(), self.temp_c)

        def with_rise(frequency):
            flicker, white = pair(frequency)
            return flicker, white + rise

        switched = folded_density(with_rise, self.f, clock_hz, cycling)
        return rest + np.abs(g / z) ** 2 * switched

    def pair_density(self):
        """The two pairs' static input-referred density, duty-weighted and
        fitted as a power law and a plateau over the grid."""
        ota = self.blocks["ota"]
        flicker = duty_weighted(ota["a"]["pair_flicker"], ota["b"]["pair_flicker"])
        white = duty_weighted(ota["a"]["pair_white"], ota["b"]["pair_white"])
        density, *_ = fit_pair_density(self.f, flicker, white)
        return density

    def r_on(self):
        ota = self.blocks["ota"]
        return max(ota["a"]["r_on"], ota["b"]["r_on"])

    def offset_difference(self):
        ota = self.blocks["ota"]
        return ota["a"]["offset"] - ota["b"]["offset"]

    def trim_step(self):
        """A code's step of the offset difference, from codes 0 and 31."""
        ota = self.blocks["ota"]
        trimmed = ota["a"]["offset_trim"] - ota["b"]["offset_trim"]
        return (trimmed - self.offset_difference()) / TRIM_LARGEST

    def trimmed_offset_difference(self):
        """Offset difference with the code that the step calls for, and the code."""
        step = self.trim_step()
        code = trim_code(self.offset_difference(), step)
        return self.offset_difference() + code * step, code

    def offset_ripple(self, difference, range_name="low", clock_hz=1e6):
        """Ripple at out of an offset difference, peak to peak."""
        gain = self.input_gain(range_name, "a")
        log_f = np.log(self.f)

        def gain_at(frequency):
            x = math.log(frequency)
            return complex(np.interp(x, log_f, gain.real), np.interp(x, log_f, gain.imag))

        return square_wave_pp(gain_at, abs(difference) / 2, clock_hz, self.f[-1])

    def integrated(self, density, f_low=1.0, f_high=10e3):
        return math.sqrt(integrate_density(self.f, density, f_low, f_high))
