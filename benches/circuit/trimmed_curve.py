"""Curve benches on the trimmed part, searched at 27 C and then run in normal mode at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import (  # noqa: E402
    MeasureError, code_bits, noise_by_device, read_columns, read_figures, read_noise_totals, value_at)
from stavra_runs import ngspice, run_bench, search_code, signoff_includes  # noqa: E402

DECKS = {
    "supply": ("Stavra VREF against supply at the trimmed code", "benches/circuit/supply_sweep.spice",
               ["vref_min_mv", "vref_max_mv", "vref_slope_mv_per_v"]),
    "noise": ("Stavra output noise at the trimmed code", "benches/circuit/noise.spice", ["noise_total_uv"]),
}
NOISE_POINTS = {"10": 10.0, "1k": 1e3, "100k": 1e5}


def code_pins(code):
    """One 50 Ohm pin resistor per TRIM bit, from the supply source for a one and from ground for a zero."""
    return "\n".join(f"rtrim{4 - index} {'vdd_src' if bit else 'low_src'} code{4 - index} 50"
                     for index, bit in enumerate(code_bits(code)))


def noise_figures(folder):
    frequencies, density = read_columns(folder / "noise_density.dat", 2)
    if min(density) <= 0:
        raise MeasureError("the noise density is zero or negative somewhere")
    for label, frequency in NOISE_POINTS.items():
        print(f"density_{label}_nv = {value_at(frequencies, density, frequency) * 1e9:.4f}")

    total, devices, resistor_rms = noise_by_device(read_noise_totals(folder / "noise_totals.txt"))
    if resistor_rms <= 0:
        raise MeasureError("the poly resistors make no noise")
    print(f"resistor_noise_uv = {resistor_rms * 1e6:.4f}")
    for rank, (device, rms) in enumerate(devices[:5], start=1):
        print(f"noise_top{rank}_uv = {rms * 1e6:.4f}")
        print(f"noise_top{rank}: {device}, {rms * 1e6:.2f} uV rms, {100 * (rms / total) ** 2:.1f} % of the power")


def main():
    name = sys.argv[1] if len(sys.argv) == 2 else ""
    if name not in DECKS:
        raise MeasureError(f"name one curve of {', '.join(DECKS)}")
    title, body, names = DECKS[name]
    root = Path(__file__).resolve().parent.parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])

    common = signoff_includes(folder)
    code, _ = search_code(folder, common)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *common, (root / body).read_text().replace("@CODE_PINS@", code_pins(code)),
                               ".end", ""]))
    printed = ngspice(deck, folder, f"{name}.log")

    # A measure prints its own line too, so each name keeps its last value.
    figures = read_figures(printed, names)
    print(f"trimmed_code = {code}")
    for figure in names:
        print(f"{figure} = {figures[figure][-1]:.6g}")
    if name == "noise":
        noise_figures(folder)


if __name__ == "__main__":
    run_bench(main)
