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


def fit_polynomial(xs, ys, degree, center=0.0):
    """Least-squares coefficients c0, c1, ... of y = sum c_k (x - center)^k."""
    if len(xs) != len(ys) or len(xs) < degree + 1:
        raise MeasureError(f"need {degree + 1} or more points with one y for each x, got {len(xs)} and {len(ys)}")
    if any(not math.isfinite(value) for value in [*xs, *ys]):
        raise MeasureError("a point is not finite")
    size = degree + 1
    rows = [[(x - center) ** power for power in range(size)] for x in xs]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] + [sum(row[i] * y for row, y in zip(rows, ys))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) < 1e-300:
            raise MeasureError("the points do not fix the fit")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        for row in range(size):
            if row != column:
                factor = normal[row][column] / normal[column][column]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
    return [normal[row][size] / normal[row][row] for row in range(size)]


def largest_difference(reference, other):
    """Largest |other - reference| over paired points, and the index where it falls."""
    if len(reference) != len(other) or not reference:
        raise MeasureError(f"need paired points, got {len(reference)} and {len(other)}")
    if any(not math.isfinite(value) for value in [*reference, *other]):
        raise MeasureError("a point is not finite")
    index = max(range(len(reference)), key=lambda i: abs(other[i] - reference[i]))
    return abs(other[index] - reference[index]), index


def start_fit(ramps, rises, vdd, first_rise):
    """Start supply and bias delay from the 10 % rise times of VREF under two supply ramps from 0 V.

    Each rise is ramp * vdd_start / vdd + delay + first_rise, where first_rise is the time that
    the output itself takes from release to 10 % of its level.
    """
    if len(ramps) != 2 or len(rises) != 2:
        raise MeasureError("need exactly two ramps and two rise times")
    if any(not math.isfinite(value) for value in [*ramps, *rises, vdd, first_rise]):
        raise MeasureError("a ramp, rise time or supply is not finite")
    if ramps[0] == ramps[1] or vdd <= 0:
        raise MeasureError("the ramps must differ and the supply must be positive")
    vdd_start = vdd * (rises[1] - rises[0]) / (ramps[1] - ramps[0])
    delay = rises[0] - ramps[0] * vdd_start / vdd - first_rise
    if not 0 < vdd_start <= vdd:
        raise MeasureError(f"start supply {vdd_start:g} V lies outside 0 V to {vdd:g} V")
    return vdd_start, delay


def release_delay(ramps, rises, vdd, vdd_start, first_rise):
    """Mean delay from the supply's crossing of vdd_start to the release, over ramps from 0 V.

    Each rise is ramp * vdd_start / vdd + delay + first_rise, as in start_fit, with vdd_start given.
    """
    if len(ramps) != len(rises) or not ramps:
        raise MeasureError("need one rise time for each ramp")
    if any(not math.isfinite(value) for value in [*ramps, *rises, vdd, vdd_start, first_rise]):
        raise MeasureError("a ramp, rise time, supply or first rise is not finite")
    if not 0 < vdd_start <= vdd:
        raise MeasureError(f"start supply {vdd_start:g} V lies outside 0 V to {vdd:g} V")
    delays = [rise - ramp * vdd_start / vdd - first_rise for ramp, rise in zip(ramps, rises)]
    if min(delays) < 0:
        raise MeasureError(f"VREF rises {-min(delays):g} s before the supply reaches {vdd_start:g} V")
    return sum(delays) / len(delays)


def load_settle_tau(peak, shift, band, settle):
    """Time constant of a decay from peak to shift that enters shift +- band after settle.

    peak and shift are the largest and the settled departures of a step, of one sign.
    """
    if any(not math.isfinite(value) for value in [peak, shift, band, settle]):
        raise MeasureError("a peak, shift, band or settling time is not finite")
    if band <= 0 or settle <= 0:
        raise MeasureError("the band and the settling time must be positive")
    if abs(peak - shift) <= band:
        raise MeasureError(f"the peak lies {abs(peak - shift):g} from the settled level, inside the band {band:g}")
    return settle / math.log(abs(peak - shift) / band)


def fall_tau(time_90, time_10):
    """First-order time constant from the times of 90 % and 10 % of a fall to zero."""
    if not (math.isfinite(time_90) and math.isfinite(time_10)) or time_10 <= time_90:
        raise MeasureError(f"10 % at {time_10!r} does not come after 90 % at {time_90!r}")
    return (time_10 - time_90) / math.log(9.0)


def settle_tau(time_90, time_99):
    """First-order time constant from the times of 90 % and 99 % of a step."""
    if not (math.isfinite(time_90) and math.isfinite(time_99)) or time_99 <= time_90:
        raise MeasureError(f"99 % at {time_99!r} does not come after 90 % at {time_90!r}")
    return (time_99 - time_90) / math.log(10.0)


def read_model_points(text, temperatures):
    """VREF of each 'model_at_temp = T V' line, in the order of temperatures. A missing or garbled one raises."""
    points = {}
    for line in text.splitlines():
        if line.startswith("model_at_temp"):
            match = re.fullmatch(r"model_at_temp = (-?\d+) (\S+)", line.strip())
            if not match:
                raise MeasureError(f"unparsed model line: {line.strip()!r}")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"not finite: {line.strip()!r}")
            if int(match[1]) in points:
                raise MeasureError(f"temperature {match[1]} printed twice")
            points[int(match[1])] = value
    if sorted(points) != sorted(temperatures):
        raise MeasureError(f"the model printed temperatures {sorted(points)}, not {sorted(temperatures)}")
    return [points[temperature] for temperature in temperatures]


TRANSFER = re.compile(r"^transfer = (\S+) (-?\d+) (\d+) (\S+)$")


def read_transfer(text):
    """{(supply, temperature, code): VREF} from 'transfer = VDD T CODE V' lines. A garbled one raises."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("transfer"):
            continue
        match = TRANSFER.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed transfer line: {line.strip()!r}")
        try:
            supply, level = float(match[1]), float(match[4])
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()!r}") from None
        if not (math.isfinite(supply) and math.isfinite(level)):
            raise MeasureError(f"not finite: {line.strip()!r}")
        key = (supply, int(match[2]), int(match[3]))
        if key in points:
            raise MeasureError(f"point {key} printed twice")
        points[key] = level
    if not points:
        raise MeasureError("no transfer point printed")
    for supply, temperature in {(key[0], key[1]) for key in points}:
        if sorted(code for s, t, code in points if (s, t) == (supply, temperature)) != list(range(32)):
            raise MeasureError(f"codes missing at {supply:g} V and {temperature} C")
    return points


def nearest_code(levels, target):
    """Code whose level lies nearest the target, from a list of 32 levels."""
    if len(levels) != 32 or any(not math.isfinite(level) for level in levels):
        raise MeasureError("need 32 finite levels")
    return min(range(32), key=lambda code: abs(levels[code] - target))


def netlist_kinds(text, cells):
    """'extracted' or 'schematic' for each cell, from the comment line that signoff writes above its subcircuit."""
    kinds = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if match and match[1] in cells:
            above = lines[index - 1] if index else ""
            kinds[match[1]] = "extracted" if "extracted" in above.lower() else "schematic"
    if missing := [cell for cell in cells if cell not in kinds]:
        raise MeasureError(f"no subcircuit for {', '.join(missing)} in the netlist")
    return kinds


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


def _waveform(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"need one value for each of two or more time points, got {len(times)} and {len(values)}")
    if any(not math.isfinite(value) for value in [*times, *values]):
        raise MeasureError("a time or value is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time points do not rise")


def _window(times, start, end):
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"the window {start:g} s to {end:g} s lies outside the run, {times[0]:g} s to {times[-1]:g} s")
    return [index for index, time in enumerate(times) if start <= time <= end]


def mean_level(times, values, start, end):
    """Time average of a waveform from start to end, by the trapezoid rule on its own points."""
    _waveform(times, values)
    inside = _window(times, start, end)
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} s and {end:g} s")
    area = sum((times[b] - times[a]) * (values[a] + values[b]) / 2 for a, b in zip(inside, inside[1:]))
    return area / (times[inside[-1]] - times[inside[0]])


def largest_departure(times, values, start, end, level):
    """Signed value of the largest departure from level between start and end."""
    _waveform(times, values)
    inside = _window(times, start, end)
    return max((values[index] - level for index in inside), key=abs)


def settle_time(times, values, edge, end, final, band):
    """Time from edge until the waveform stays within final +- band up to end, 0 where it never leaves."""
    _waveform(times, values)
    if band <= 0:
        raise MeasureError("the band must be positive")
    inside = _window(times, edge, end)
    if abs(values[inside[-1]] - final) > band:
        raise MeasureError(f"the waveform ends {values[inside[-1]] - final:+g} from its final level, outside +-{band:g}")
    last_out = [index for index in inside if abs(values[index] - final) > band]
    if not last_out:
        return 0.0
    index = last_out[-1]
    # The crossing back into the band lies between the last point outside and the next one.
    a, b = values[index] - final, values[index + 1] - final
    limit = band if a > 0 else -band
    share = (a - limit) / (a - b)
    return times[index] + share * (times[index + 1] - times[index]) - edge


def peak_above_pct(times, values, start, end, final):
    """Highest point between start and end above final, in percent of final (negative when it never gets there)."""
    _waveform(times, values)
    if final <= 0:
        raise MeasureError("the final level is not positive")
    inside = _window(times, start, end)
    return (max(values[index] for index in inside) - final) / final * 100


def step_overshoot_pct(times, values, start, end, before, final):
    """Overshoot of a step from before to final, in percent of the step, beyond final in the step's direction."""
    _waveform(times, values)
    size = final - before
    if size == 0 or not math.isfinite(size):
        raise MeasureError("the step has no size")
    inside = _window(times, start, end)
    extreme = max(values[index] for index in inside) if size > 0 else min(values[index] for index in inside)
    return (extreme - final) / size * 100


def worst_over_band(frequencies, values, low, high):
    """Lowest value between low and high, with both ends taken on the log axis, and its frequency."""
    at_low, at_high = value_at(frequencies, values, low), value_at(frequencies, values, high)
    points = [(at_low, low), *[(value, frequency) for frequency, value in zip(frequencies, values)
                                if low < frequency < high], (at_high, high)]
    if any(not math.isfinite(value) for value, _ in points):
        raise MeasureError("a value in the band is not finite")
    return min(points)


def gain_margin_db(frequencies, gain_db, phase_deg):
    """Gain margin in dB: minus the highest loop gain where the phase reaches or passes -180 degrees.

    Where the phase never gets there, the margin is taken at the last frequency, which bounds it from below.
    """
    if not len(frequencies) == len(gain_db) == len(phase_deg):
        raise MeasureError("gain, phase and frequency differ in length")
    value_at(frequencies, gain_db, frequencies[0])
    if any(not math.isfinite(value) for value in [*gain_db, *phase_deg]):
        raise MeasureError("a gain or phase is not finite")
    past = [gain_db[index] for index in range(len(phase_deg)) if phase_deg[index] <= -180]
    for index in range(1, len(phase_deg)):
        before, after = phase_deg[index - 1], phase_deg[index]
        if (before > -180) != (after > -180):
            share = (before + 180) / (before - after)
            past.append(gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1]))
    return -max(past) if past else -gain_db[-1]


def value_at_time(times, values, time):
    """values at time, straight between the two nearest points."""
    _waveform(times, values)
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run, {times[0]:g} s to {times[-1]:g} s")
    for index in range(1, len(times)):
        if time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])


def first_crossing(times, values, levels, start, end, rising):
    """Time of the first rising or falling crossing of values through levels between start and end.

    levels is one number or one level for each point, such as half of a moving supply.
    """
    _waveform(times, values)
    if not isinstance(levels, (list, tuple)):
        levels = [levels] * len(times)
    if len(levels) != len(times) or any(not math.isfinite(level) for level in levels):
        raise MeasureError("need one finite level for each time point")
    inside = _window(times, start, end)
    for a, b in zip(inside, inside[1:]):
        before, after = values[a] - levels[a], values[b] - levels[b]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return times[a] + before / (before - after) * (times[b] - times[a])
    edge = "rises" if rising else "falls"
    raise MeasureError(f"the waveform never {edge} through its level between {start:g} s and {end:g} s")


def highest(times, values, start, end):
    """Highest value between start and end."""
    _waveform(times, values)
    return max(values[index] for index in _window(times, start, end))


def largest_fall_pct(times, values, start, end, final, share=0.1):
    """Largest fall from any earlier point, after the waveform first reaches share of final, in percent of final."""
    _waveform(times, values)
    if final <= 0:
        raise MeasureError("the final level is not positive")
    inside = _window(times, start, end)
    reached = [index for index in inside if values[index] >= share * final]
    if not reached:
        raise MeasureError(f"the waveform never reaches {share * 100:g} % of its final level")
    peak, fall = values[reached[0]], 0.0
    for index in inside[inside.index(reached[0]):]:
        peak = max(peak, values[index])
        fall = max(fall, peak - values[index])
    return fall / final * 100


def shifted_codes(times, done, sdo, vdd, period):
    """Codes shifted out on SDO after each rise of DONE, MSB first, one bit a period from 1.5 periods after the rise.

    The tester samples on the falling edge of CLK. A bit between 20 % and 80 % of the supply is no bit.
    """
    _waveform(times, done)
    _waveform(times, sdo)
    if not vdd > 0 or not period > 0:
        raise MeasureError(f"VDD {vdd!r} and the period {period!r} must be positive")
    codes, start = [], times[0]
    while True:
        try:
            rise = first_crossing(times, done, 0.5 * vdd, start, times[-1], rising=True)
        except MeasureError:
            break
        last = rise + 5.5 * period
        if last > times[-1]:
            raise MeasureError(f"the run ends before the five bits after DONE rose at {rise:g} s")
        code = 0
        for bit in range(5):
            level = value_at_time(times, sdo, rise + (1.5 + bit) * period)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"SDO is at {level:g} V, neither low nor high, {bit + 1.5} periods after DONE rose")
            code = 2 * code + (level >= 0.8 * vdd)
        codes.append(code)
        try:
            start = first_crossing(times, done, 0.5 * vdd, rise, times[-1], rising=False)
        except MeasureError:
            break
    if not codes:
        raise MeasureError("DONE never rose, so no search finished")
    return codes


def psrr_db(supply_step, vref_step):
    """Supply rejection in dB from a supply step and the step of VREF that it causes."""
    if not (math.isfinite(supply_step) and math.isfinite(vref_step)) or supply_step == 0:
        raise MeasureError(f"a supply step of {supply_step!r} V and a VREF step of {vref_step!r} V give no rejection")
    if vref_step == 0:
        raise MeasureError("VREF did not move at all, which a simulation of the circuit never gives")
    return 20 * math.log10(abs(supply_step / vref_step))


def start_time(times, current, final, share=0.9, live=50e-9):
    """Time of the last point below share of the settled current, or the run's length when it settles below live."""
    _waveform(times, current)
    if not math.isfinite(final):
        raise MeasureError("the settled current is not finite")
    if abs(final) < live:
        return times[-1]
    sign = 1 if final > 0 else -1
    below = [time for time, value in zip(times, current) if sign * value < share * abs(final)]
    return below[-1] if below else times[0]


def sampled_decisions(times, inputs, outputs, edges, input_before, output_after, vdd):
    """(input, high) at each decision edge: the input just before the edge, the output a set time after it.

    An output between 20 % and 80 % of vdd is a decision not taken, and fails.
    """
    if not edges:
        raise MeasureError("no decision edges")
    if input_before < 0 or output_after <= 0 or vdd <= 0:
        raise MeasureError("the input is read before the edge and the output after it, at a positive vdd")
    decisions = []
    for edge in edges:
        level = value_at_time(times, outputs, edge + output_after)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"the output is {level:.3f} V at {edge + output_after:g} s, neither low nor high")
        decisions.append((value_at_time(times, inputs, edge - input_before), level >= 0.8 * vdd))
    return decisions


def trip_point(decisions, rising):
    """Input halfway between the last decision before the first change and the first after it, and the count of changes.

    On a rising ramp the decisions start low and the inputs rise, on a falling ramp the reverse.
    """
    if len(decisions) < 2:
        raise MeasureError("need two or more decisions")
    inputs = [value for value, _ in decisions]
    if any(not math.isfinite(value) for value in inputs):
        raise MeasureError("an input is not finite")
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if any(step <= 0 if rising else step >= 0 for step in steps):
        raise MeasureError(f"the inputs do not {'rise' if rising else 'fall'} from one decision to the next")
    if decisions[0][1] == rising:
        raise MeasureError(f"the first decision is already {'high' if rising else 'low'}: the ramp starts past the trip")
    changes = sum(1 for (_, a), (_, b) in zip(decisions, decisions[1:]) if a != b)
    for (before, _), (after, high) in zip(decisions, decisions[1:]):
        if high == rising:
            return (before + after) / 2, changes
    raise MeasureError(f"the decision never changed over {inputs[0]:g} V to {inputs[-1]:g} V")


def resample(times, values, start, end, step):
    """values on a grid from start to end, step apart, straight between the two nearest points."""
    _waveform(times, values)
    if not step > 0 or not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"the grid {start:g} s to {end:g} s by {step:g} s does not lie inside the run")
    count = int(round((end - start) / step)) + 1
    grid, index = [], 1
    for point in range(count):
        time = min(start + point * step, times[-1])
        while times[index] < time:
            index += 1
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        grid.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return grid


def high_pass_terms(step, drive, tau):
    """The response of one first-order high-pass term of unit gain, as the model computes it:
    h[n] = h[n-1] exp(-step / tau) + drive[n] - drive[n-1], from h[0] = 0."""
    decay = math.exp(-step / tau)
    term, response = 0.0, [0.0]
    for before, after in zip(drive, drive[1:]):
        term = term * decay + after - before
        response.append(term)
    return response


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting; raises where the system is singular."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise MeasureError("the drive does not separate the terms")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][k] * solution[k] for k in range(row + 1, size))) / rows[row][row]
    return solution


def high_pass_fit(step, drive, response, tau_grids):
    """Gains and time constants of a sum of first-order high-pass terms from drive to response.

    drive and response are sampled step apart. Term k takes its time constant from tau_grids[k];
    each choice, with the earlier term faster, gets its least-squares gains, and the best choice wins.
    Returns (gains, taus, rms error).
    """
    if len(drive) != len(response) or len(drive) < 3:
        raise MeasureError(f"need equal drive and response of three or more samples, got {len(drive)} and {len(response)}")
    if any(not math.isfinite(value) for value in [step, *drive, *response]) or step <= 0:
        raise MeasureError("a sample or the step is not finite, or the step is not positive")
    if not tau_grids or any(not grid or any(not tau > 0 for tau in grid) for grid in tau_grids):
        raise MeasureError("every term needs one or more positive time constants")
    if max(drive) == min(drive):
        raise MeasureError("the drive never moves")
    bases = [{tau: high_pass_terms(step, drive, tau) for tau in grid} for grid in tau_grids]

    def choices(depth, floor):
        if depth == len(tau_grids):
            yield []
            return
        for tau in tau_grids[depth]:
            if tau > floor:
                for rest in choices(depth + 1, tau):
                    yield [tau, *rest]

    energy = sum(value * value for value in response)
    best = None
    for taus in choices(0, 0.0):
        columns = [bases[k][tau] for k, tau in enumerate(taus)]
        matrix = [[sum(a * b for a, b in zip(p, q)) for q in columns] for p in columns]
        vector = [sum(a * b for a, b in zip(p, response)) for p in columns]
        try:
            gains = _solve(matrix, vector)
        except MeasureError:
            continue
        error = max(energy - sum(g * v for g, v in zip(gains, vector)), 0.0)
        if best is None or error < best[0]:
            best = (error, gains, taus)
    if best is None:
        raise MeasureError("no choice of time constants separates the terms")
    return best[1], best[2], math.sqrt(best[0] / len(response))


def log_grid(low, high, count):
    """count values from low to high, evenly spaced on a log axis."""
    if not 0 < low < high or count < 2:
        raise MeasureError("need 0 < low < high and two or more points")
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]
