"""Figures that the Stavra benches compute outside ngspice."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def read_figures(text, names):
    """Every value printed as 'name = number' for each of names, in order. A missing or garbled one raises."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in found:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match[1]} is not finite: {line.strip()!r}")
            found[match[1]].append(value)
    if missing := [name for name, values in found.items() if not values]:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return found


def box_tempco_ppm(temperatures, volts, reference_temp=27.0):
    """Box-method drift: (max - min) / (V at the reference temperature * temperature span), in ppm/C."""
    if len(temperatures) != len(volts) or len(temperatures) < 2:
        raise MeasureError("need one voltage for each of two or more temperatures")
    if any(not math.isfinite(value) for value in [*temperatures, *volts]):
        raise MeasureError("a temperature or voltage is not finite")
    points = dict(zip(temperatures, volts))
    if len(points) != len(temperatures):
        raise MeasureError("a temperature appears twice")
    if reference_temp not in points:
        raise MeasureError(f"no voltage at the reference temperature {reference_temp:g} C")
    span = max(temperatures) - min(temperatures)
    reference = points[reference_temp]
    if reference <= 0:
        raise MeasureError("the reference voltage is not positive")
    return (max(volts) - min(volts)) / (reference * span) * 1e6


def search_done(done_v, vdd):
    """Raises unless DONE ended above half the supply, so a search that never ran gives no code."""
    if not (math.isfinite(done_v) and math.isfinite(vdd)) or vdd <= 0:
        raise MeasureError(f"DONE {done_v!r} or VDD {vdd!r} is not a usable level")
    if done_v < 0.5 * vdd:
        raise MeasureError(f"DONE ended at {done_v:g} V with VDD at {vdd:g} V: the search did not finish")


def code_bits(code):
    """The five TRIM bits of a code, MSB first."""
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise MeasureError(f"{code!r} is no 5-bit code")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def step_error_lsb(volts, codes=32):
    """Largest departure of any code step from the mean step, in mean steps. Taps must rise with the code."""
    if len(volts) != codes or codes < 3:
        raise MeasureError(f"need one tap voltage for each of {codes} codes, got {len(volts)}")
    if any(not math.isfinite(value) for value in volts):
        raise MeasureError("a tap voltage is not finite")
    mean_step = (volts[-1] - volts[0]) / (codes - 1)
    if mean_step <= 0:
        raise MeasureError("the taps do not rise with the code")
    steps = [upper - lower for lower, upper in zip(volts, volts[1:])]
    return max(abs(step - mean_step) for step in steps) / mean_step


def read_columns(path, columns):
    """The columns of a wrdata file as lists of floats. A missing, short, ragged or non-finite file raises."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numbers: {line.strip()!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number} does not hold {columns} finite numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a curve")
    return [list(column) for column in zip(*rows)]


def value_at(frequencies, values, frequency):
    """values at frequency, straight between the two nearest points on a log frequency axis."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise MeasureError("need one value for each of two or more frequencies")
    if any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("the frequencies are not positive and rising")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            lower, upper = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / lower) / math.log(upper / lower)
            return values[index - 1] + share * (values[index] - values[index - 1])


def integrated_rms(frequencies, density):
    """rms over the whole band of a density in V/rtHz, taking each segment's power as a power law."""
    value_at(frequencies, density, frequencies[0])
    if any(value <= 0 or not math.isfinite(value) for value in density):
        raise MeasureError("a noise density is not positive")
    power = 0.0
    for (f1, d1), (f2, d2) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        p1, p2 = d1 * d1, d2 * d2
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            power += p1 * f1 * math.log(f2 / f1)
        else:
            power += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(power)


def loop_margin(frequencies, gain_db, phase_deg):
    """Phase margin in degrees and unity-gain frequency, at the last fall of the loop gain through 0 dB."""
    if not len(frequencies) == len(gain_db) == len(phase_deg):
        raise MeasureError("gain, phase and frequency differ in length")
    value_at(frequencies, gain_db, frequencies[0])
    falls = [index for index in range(1, len(gain_db)) if gain_db[index - 1] > 0 >= gain_db[index]]
    if not falls:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[-1]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    ugf = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
    return 180.0 + phase, ugf


def lowest(figures):
    """The key of the lowest value in a mapping of finite figures."""
    if not figures or any(not math.isfinite(value) for value in figures.values()):
        raise MeasureError("no figures, or one that is not finite")
    return min(figures, key=figures.get)


NOISE_LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")
NOISE_PART = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal)$")


def read_noise_totals(path):
    """Every onoise_total vector of an ngspice noise2 printout. A missing file, nan or negative value raises."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    totals = {}
    for line in text.splitlines():
        if match := NOISE_LINE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{match[1]} is negative or not finite: {line.strip()!r}")
            totals[match[1]] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{path} holds no onoise_total")
    return totals


def noise_by_device(totals):
    """Total rms, each device's rms (largest first) and the rms of the resistors in cells, from onoise_total vectors.

    A MOS reads as onoise_total.m.PATH.MODEL, a resistor inside a cell as onoise_total_r.PATH.ELEMENT and
    one at the top as onoise_total_rNAME. Their parts (id, 1overf, _thermal and the rest) are left out,
    because the device vector already holds their sum.
    """
    total = totals.get("onoise_total")
    if total is None or total <= 0:
        raise MeasureError("no positive onoise_total")
    power = {}
    resistor_power = 0.0
    for name, value in totals.items():
        if name == "onoise_total" or NOISE_PART.search(name):
            continue
        parts = name[len("onoise_total") + 1:].split(".")
        if len(parts) < 3:
            device = parts[0]
        elif parts[0] == "m":
            device = f"{'.'.join(parts[1:-1])} ({parts[-1].removeprefix('msky130_fd_pr__')})"
        else:
            device = f"{'.'.join(parts[1:-1])} (resistor)"
        power[device] = power.get(device, 0.0) + value * value
        if parts[0] == "r":
            resistor_power += value * value
    if not power:
        raise MeasureError("no device noise in the totals")
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"the devices add up to {summed:g} V rms, not the total {total:g} V rms")
    ranked = sorted(((device, math.sqrt(value)) for device, value in power.items()), key=lambda item: -item[1])
    return total, ranked, math.sqrt(resistor_power)
