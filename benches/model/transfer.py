"""Full trim transfer on the model: every code, temperature and supply at each corner's fitted parameters."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import MeasureError, nearest_code, read_transfer, step_error_lsb  # noqa: E402
from stavra_runs import ROOT, icarus, run_bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.6, "ff_hot": 2.0}
TARGET = 0.6


def fitted(folder, corner):
    table = folder / "fit/spec/model" / corner / "model_parameters.csv"
    if not table.exists():
        raise MeasureError(f"no fitted parameters at {table}; run the model bench first")
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    wanted = ["VX_27", "VX_SLOPE", "VX_CURVATURE", "VX_SUPPLY", "VDD_FIT", "OFFSET_27", "OFFSET_SLOPE"]
    parameters = {row["name"]: float(row["value"]) for row in rows if row["name"] in wanted}
    if sorted(parameters) != sorted(wanted):
        raise MeasureError(f"{table} lacks {sorted(set(wanted) - set(parameters))}")
    return parameters


def run_transfer(folder, corner, parameters):
    overrides = [f"-Pstavra_transfer_tb.{name}={value:.9g}" for name, value in parameters.items()]
    return read_transfer(icarus(folder, f"transfer_{corner}", ["model/stavra_model.sv", "benches/model/transfer_tb.sv"],
                                overrides))


def main(folder):
    rows = []
    summary = []
    for corner in CORNERS:
        points = run_transfer(folder, corner, fitted(folder, corner))
        supplies = sorted({key[0] for key in points})
        temperatures = sorted({key[1] for key in points})
        for (supply, temperature, code), level in sorted(points.items()):
            rows.append((corner, supply, temperature, code, level))

        vdd = CORNER_VDD[corner]
        at_27 = [points[(vdd, 27, code)] for code in range(32)]
        code = nearest_code(at_27, TARGET)
        trimmed = [points[(supply, temperature, code)] for supply in supplies for temperature in temperatures]
        outside = sum(1 for level in trimmed if abs(level - TARGET) > 0.01 * TARGET)
        monotonic = all(points[(s, t, c + 1)] > points[(s, t, c)]
                        for s in supplies for t in temperatures for c in range(31))
        worst_step = max(step_error_lsb([points[(s, t, c)] for c in range(32)]) for s in supplies for t in temperatures)
        step_mv = (at_27[31] - at_27[0]) / 31 * 1000
        summary += [
            f"{corner}: code 0 to 31 at 27 C and {vdd:g} V spans {at_27[0] * 1000:.2f} mV to {at_27[31] * 1000:.2f} mV "
            f"in steps of {step_mv:.3f} mV, with 600 mV {(TARGET - at_27[0]) * 1000 / step_mv:.1f} steps above code 0 "
            f"and {(at_27[31] - TARGET) * 1000 / step_mv:.1f} below code 31",
            f"{corner}: VREF rises with the code at every temperature and supply: {'yes' if monotonic else 'NO'}, "
            f"largest step error {worst_step:.4f} LSB",
            f"{corner}: trimmed code {code} gives {min(trimmed) * 1000:.2f} mV to {max(trimmed) * 1000:.2f} mV over "
            f"{temperatures[0]} C to {temperatures[-1]} C and {supplies[0]:g} V to {supplies[-1]:g} V, "
            f"{outside} of {len(trimmed)} points outside 594 mV to 606 mV",
        ]

    with open(folder / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "code", "vref_v"])
        writer.writerows(rows)
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    run_bench(main, Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/transfer")
