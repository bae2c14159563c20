"""Model bench: block runs for the model's parameters, the model in Icarus, and the whole circuit's trimmed VREF."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import (MeasureError, fit_polynomial, largest_difference, read_figures,  # noqa: E402
                            netlist_kinds, read_model_points, settle_tau, start_fit)
from stavra_runs import (ROOT, TEMPERATURES, icarus, ngspice, run_bench, search_code,  # noqa: E402
                         signoff_includes, sweep_trimmed, write_deck)

RAMPS = [10e-6, 40e-6]
CELLS = ["stavra_bias", "stavra_core", "stavra_ladder", "stavra_buffer", "stavra_comparator"]


def block_deck(folder, name, title, common, body, **fields):
    text = (ROOT / f"benches/model/{body}").read_text().replace("@TEMPERATURES@", " ".join(map(str, TEMPERATURES)))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    return ngspice(write_deck(folder, name, title, [*common, text]), folder, name.replace(".sp", ".log"))


def fit_parameters(folder, common, vdd):
    """Every model parameter from the block runs at this corner."""
    vdd_other = vdd + 0.2 if vdd < 1.9 else vdd - 0.2
    core = read_figures(block_deck(folder, "model_core.sp", "Stavra model: VX of bias, core and ladder", common,
                                   "model_core.spice", VDD_OTHER=f"{vdd_other:g}"),
                        ["vx_at_temp", "vx_at_other_vdd"])
    if len(core["vx_at_temp"]) != len(TEMPERATURES):
        raise MeasureError(f"model_core printed {len(core['vx_at_temp'])} levels for {len(TEMPERATURES)} temperatures")
    vx_27, vx_slope, vx_curvature = fit_polynomial(TEMPERATURES, core["vx_at_temp"], 2, center=27.0)
    vx_at_27 = core["vx_at_temp"][TEMPERATURES.index(27)]
    vx_supply = (core["vx_at_other_vdd"][-1] - vx_at_27) / (vdd_other - vdd)

    buffer = read_figures(block_deck(folder, "model_buffer.sp", "Stavra model: buffer offset", common,
                                     "model_buffer.spice"), ["offset_at_temp"])["offset_at_temp"]
    if len(buffer) != len(TEMPERATURES):
        raise MeasureError(f"model_buffer printed {len(buffer)} offsets for {len(TEMPERATURES)} temperatures")
    offset_27, offset_slope = fit_polynomial(TEMPERATURES, buffer, 1, center=27.0)

    names = ["final_a", "rise_a10", "rise_b10", "rise_20", "rise_80", "rise_90", "rise_99"]
    start = {name: values[-1] for name, values in read_figures(
        block_deck(folder, "model_start.sp", "Stavra model: bias and buffer start-up", common, "model_start.spice"),
        names).items()}
    slew_rate = 0.6 * start["final_a"] / (start["rise_80"] - start["rise_20"])
    if not slew_rate > 0:
        raise MeasureError(f"VREF does not rise from 20 % to 80 % (slew {slew_rate:g} V/s)")
    vdd_start, bias_delay = start_fit(RAMPS, [start["rise_a10"], start["rise_b10"]], vdd,
                                      0.1 * start["final_a"] / slew_rate)
    return {
        "VX_27": vx_27, "VX_SLOPE": vx_slope, "VX_CURVATURE": vx_curvature, "VX_SUPPLY": vx_supply,
        "VDD_FIT": vdd, "OFFSET_27": offset_27, "OFFSET_SLOPE": offset_slope,
        "VDD_START": vdd_start, "BIAS_DELAY": bias_delay, "SLEW_RATE": slew_rate,
        "SETTLE_TAU": settle_tau(start["rise_90"], start["rise_99"]),
    }


def run_model(folder, parameters, vdd, code):
    """The model in Icarus at the code: its start-up figures and VREF at each temperature."""
    overrides = [f"-Pstavra_model_tb.{name}={value:.9g}" for name, value in parameters.items()]
    overrides += [f"-Pstavra_model_tb.VDD={vdd:.9g}", f"-Pstavra_model_tb.CODE={code}"]
    printed = icarus(folder, "model_tb", ["model/stavra_model.sv", "benches/model/model_tb.sv"], overrides)
    figures = read_figures(printed, ["model_settle_us", "model_startup_error_pct"])
    return figures, read_model_points(printed, TEMPERATURES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = signoff_includes(folder)

    parameters = fit_parameters(folder, common, vdd)
    code, _ = search_code(folder, common)
    transistors = sweep_trimmed(folder, common, code)
    startup, model = run_model(folder, parameters, vdd, code)
    error, index = largest_difference(transistors, model)

    with open(folder / "model_parameters.csv", "w") as table:
        table.write("name,value\n")
        for name, value in parameters.items():
            table.write(f"{name},{value:.9g}\n")
    # Temperature, transistors' VREF and the model's VREF, one row a temperature
    with open(folder / "model_points.dat", "w") as points:
        for temperature, level, predicted in zip(TEMPERATURES, transistors, model):
            points.write(f"{temperature} {level:.9f} {predicted:.9f}\n")

    kinds = netlist_kinds(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), CELLS)
    print("transistors: " + ", ".join(f"{cell} {kind}" for cell, kind in kinds.items()))
    print(f"model_error_mv = {error * 1000:.4f}")
    print(f"extracted_blocks = {sum(kind == 'extracted' for kind in kinds.values())}")
    print(f"model_error_temp_c = {TEMPERATURES[index]}")
    print(f"model_code = {code}")
    print(f"vx_27_mv = {parameters['VX_27'] * 1000:.4f}")
    print(f"vx_slope_uv_per_c = {parameters['VX_SLOPE'] * 1e6:.4f}")
    print(f"vx_curvature_uv_per_c2 = {parameters['VX_CURVATURE'] * 1e6:.5f}")
    print(f"vx_supply_mv_per_v = {parameters['VX_SUPPLY'] * 1000:.4f}")
    print(f"offset_27_mv = {parameters['OFFSET_27'] * 1000:.4f}")
    print(f"offset_slope_uv_per_c = {parameters['OFFSET_SLOPE'] * 1e6:.4f}")
    print(f"vdd_start_v = {parameters['VDD_START']:.4f}")
    print(f"bias_delay_us = {parameters['BIAS_DELAY'] * 1e6:.4f}")
    print(f"slew_rate_v_per_us = {parameters['SLEW_RATE'] * 1e-6:.4f}")
    print(f"settle_tau_us = {parameters['SETTLE_TAU'] * 1e6:.4f}")
    print(f"model_settle_us = {startup['model_settle_us'][-1]:.4f}")
    print(f"model_startup_error_pct = {startup['model_startup_error_pct'][-1]:.6f}")


if __name__ == "__main__":
    run_bench(main)
