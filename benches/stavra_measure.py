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
