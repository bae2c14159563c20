"""Model bench: block runs for the model's parameters, the model in Icarus, and the whole circuit's trimmed VREF,
supply step, load step, supply ramp and EN edges."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import (MeasureError, fall_tau, first_crossing, fit_polynomial, high_pass_fit,  # noqa: E402
                            largest_departure, largest_difference, load_settle_tau, settle_time, log_grid, mean_level, netlist_kinds, read_columns, read_figures,
                            read_model_points, release_delay, resample, settle_tau, start_fit, value_at_time)
from stavra_runs import (ROOT, TEMPERATURES, icarus, ngspice, run_bench, search_code,  # noqa: E402
                         signoff_includes, sweep_trimmed, write_deck)

RAMPS = [10e-6, 40e-6]
STEP = 20e-9                                  # s, the model's time step and the comparison grid
SUPPLY_TAUS = [log_grid(0.05e-6, 4e-6, 24), log_grid(2e-6, 100e-6, 24)]
LOAD_BAND = 0.01                              # share of the loaded level, as in the load_step bench
CELLS = ["stavra_bias", "stavra_core", "stavra_ladder", "stavra_buffer", "stavra_comparator"]


def block_deck(folder, name, title, common, body, **fields):
    text = (ROOT / f"benches/model/{body}").read_text().replace("@TEMPERATURES@", " ".join(map(str, TEMPERATURES)))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    return ngspice(write_deck(folder, name, title, [*common, text]), folder, name.replace(".sp", ".log"))


def columns(folder, name, count):
    """Time and count traces of a wrdata file of the folder, whose columns pair time with each trace."""
    data = read_columns(folder / name, 2 * count)
    if any(column != data[0] for column in data[2::2]):
        raise MeasureError(f"{name}: the time columns differ")
    return data[0], data[1::2]


def ramp_between(time, start, low, end, high):
    """Straight from low at start to high at end, held outside them, as the testbenches drive it."""
    if time <= start:
        return low
    if time >= end:
        return high
    return low + (high - low) * (time - start) / (end - start)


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
    first_rise = 0.1 * start["final_a"] / slew_rate
    ramp_start, _ = start_fit(RAMPS, [start["rise_a10"], start["rise_b10"]], vdd, first_rise)

    # EN of the first copy falls and rises again with VDD up.
    en_times = read_figures((folder / "model_start.log").read_text(), ["en_fall_s", "en_rise_s"])
    en_fall, en_rise = en_times["en_fall_s"][-1], en_times["en_rise_s"][-1]
    time, (vref_a, _) = columns(folder, "model_start.dat", 2)
    off_tau = fall_tau(first_crossing(time, vref_a, 0.9 * start["final_a"], en_fall, en_rise, rising=False),
                       first_crossing(time, vref_a, 0.1 * start["final_a"], en_fall, en_rise, rising=False))
    wake_rise = first_crossing(time, vref_a, 0.1 * start["final_a"], en_rise, time[-1], rising=True)

    # The monitor's trip and release on the monitor bench's ramp
    printed = block_deck(folder, "model_monitor.sp", "Stavra model: supply monitor on a ramp", common,
                         "model_monitor.spice")
    down, up = (read_figures(printed, [name])[name][-1] for name in ["down_s", "up_s"])
    time, (vref_ramp, supply, vdd_ok) = columns(folder, "model_monitor.dat", 3)
    half = [0.5 * level for level in supply]
    trip = first_crossing(time, vdd_ok, half, down, up, rising=False)
    release = first_crossing(time, vdd_ok, half, trip, time[-1], rising=True)
    vdd_stop, vdd_start = value_at_time(time, supply, trip), value_at_time(time, supply, release)
    # The bias keeps running down to the ramp's bottom, so the return is a restart.
    restart_level = read_figures(printed, ["bottom_v"])["bottom_v"][-1]
    ramp_level = mean_level(time, vref_ramp, down - 10e-6, down)
    restart_rise = first_crossing(time, vref_ramp, 0.1 * ramp_level, release, time[-1], rising=True)
    restart_delay = restart_rise - release - 0.1 * ramp_level / slew_rate
    if restart_delay < 0:
        raise MeasureError(f"VREF rises {-restart_delay:g} s before VDD_OK on the ramp's return")

    parameters = {
        "VX_27": vx_27, "VX_SLOPE": vx_slope, "VX_CURVATURE": vx_curvature, "VX_SUPPLY": vx_supply,
        "VDD_FIT": vdd, "OFFSET_27": offset_27, "OFFSET_SLOPE": offset_slope,
        "VDD_STOP": vdd_stop, "VDD_START": vdd_start, "RESTART_DELAY": restart_delay,
        "RESTART_LEVEL": restart_level,
        "BIAS_DELAY": release_delay(RAMPS, [start["rise_a10"], start["rise_b10"]], vdd, vdd_start, first_rise),
        "SLEW_RATE": slew_rate, "SETTLE_TAU": settle_tau(start["rise_90"], start["rise_99"]), "OFF_TAU": off_tau,
    }
    parameters["WAKE_DELAY"] = wake_rise - en_rise - first_rise
    if parameters["WAKE_DELAY"] < 0:
        raise MeasureError(f"VREF rises {-parameters['WAKE_DELAY']:g} s before EN")
    parameters.update(fit_steps(folder, common, parameters))
    return parameters, {"ramp_start_v": ramp_start}


def fit_steps(folder, common, parameters):
    """Supply-step and load-step terms from the bench's own run of both steps on the whole analog part."""
    printed = block_deck(folder, "model_steps.sp", "Stavra model: supply step and load step", common,
                         "model_steps.spice")
    away, back, on, off, iload = (read_figures(printed, [name])[name][-1]
                                  for name in ["edge_away_s", "edge_back_s", "edge_on_s", "edge_off_s", "iload_a"])
    time, (vref, supply) = columns(folder, "model_steps.dat", 2)
    temp = float(os.environ["SIGNOFF_TEMP"])
    delta = temp - 27.0
    vx = parameters["VX_27"] + parameters["VX_SLOPE"] * delta + parameters["VX_CURVATURE"] * delta ** 2

    # SUPPLY: VREF less its level and the settled supply term, against VDD, on the step away
    before = mean_level(time, vref, away - 20e-6, away)
    vdd_before = mean_level(time, supply, away - 20e-6, away)
    dc_slope = parameters["VX_SUPPLY"] * before / vx
    grid_vdd = resample(time, supply, away - 2e-6, back - 1e-6, STEP)
    grid_vref = resample(time, vref, away - 2e-6, back - 1e-6, STEP)
    response = [level - before - dc_slope * (drive - vdd_before) for level, drive in zip(grid_vref, grid_vdd)]
    (fast, slow), (tau_fast, tau_slow), _ = high_pass_fit(STEP, grid_vdd, response, SUPPLY_TAUS)

    # LOAD: ROUT from the settled shift, LOAD_PEAK_R from the largest drop, and LOAD_TAU so
    # that the drop's decay enters the load_step bench's 1 % band when the transistors' does
    level = mean_level(time, vref, on - 20e-6, on)
    loaded = mean_level(time, vref, off - 5e-6, off)
    drop = largest_departure(time, vref, on, off, level)
    settle = settle_time(time, vref, on, off, loaded, LOAD_BAND * loaded)
    rout = (level - loaded) / iload
    load_tau = load_settle_tau(drop, loaded - level, LOAD_BAND * loaded, settle)
    return {"SUPPLY_GAIN_FAST": fast, "SUPPLY_TAU_FAST": tau_fast, "SUPPLY_GAIN_SLOW": slow,
            "SUPPLY_TAU_SLOW": tau_slow, "ROUT": rout, "LOAD_PEAK_R": -drop / iload, "LOAD_TAU": load_tau}


def run_model(folder, parameters, vdd, code):
    """The model in Icarus at the code: its start-up figures and VREF at each temperature."""
    overrides = [f"-Pstavra_model_tb.{name}={value:.9g}" for name, value in parameters.items()]
    overrides += [f"-Pstavra_model_tb.VDD={vdd:.9g}", f"-Pstavra_model_tb.CODE={code}"]
    printed = icarus(folder, "model_tb", ["model/stavra_model.sv", "benches/model/model_tb.sv"], overrides)
    figures = read_figures(printed, ["model_settle_us", "model_startup_error_pct"])
    return figures, read_model_points(printed, TEMPERATURES)


def run_model_steps(folder, parameters, vdd):
    """The model in Icarus under the stimuli of the bench's own steps, ramp and EN run, against the transistors."""
    steps = read_figures((folder / "model_steps.log").read_text(),
                         ["edge_away_s", "edge_back_s", "edge_on_s", "edge_off_s", "stop_s", "iload_a"])
    ramp = read_figures((folder / "model_monitor.log").read_text(), ["down_s", "bottom_s", "bottom_v", "up_s", "stop_s"])
    wake = read_figures((folder / "model_start.log").read_text(), ["en_fall_s", "en_rise_s", "stop_s"])
    stimulus = {"T_AWAY": steps["edge_away_s"], "T_BACK": steps["edge_back_s"], "T_ON": steps["edge_on_s"],
                "T_OFF": steps["edge_off_s"], "T_STOP": steps["stop_s"], "ILOAD": steps["iload_a"],
                "T_DOWN": ramp["down_s"], "T_BOTTOM": ramp["bottom_s"], "V_BOTTOM": ramp["bottom_v"],
                "T_UP": ramp["up_s"], "T_STOP_RAMP": ramp["stop_s"], "T_EN_FALL": wake["en_fall_s"],
                "T_EN_RISE": wake["en_rise_s"], "T_STOP_EN": wake["stop_s"]}
    values = {**parameters, **{name: value[-1] for name, value in stimulus.items()},
              "VDD": vdd, "TEMP": float(os.environ["SIGNOFF_TEMP"])}
    overrides = [f"-Pstavra_model_steps_tb.{name}={value:.9g}" for name, value in values.items()]
    read_figures(icarus(folder, "model_steps_tb", ["model/stavra_model.sv", "benches/model/model_steps_tb.sv"],
                        overrides), ["model_steps_done"])

    away, on, stop = stimulus["T_AWAY"][-1], stimulus["T_ON"][-1], stimulus["T_STOP"][-1]
    time, (vref, _) = columns(folder, "model_steps.dat", 2)
    model = read_columns(folder / "model_steps_trace.dat", 4)
    figures = {}
    for name, start, end in [("model_supply_step", away, on), ("model_load_step", on, stop)]:
        inside = [k for k, t in enumerate(model[0]) if start <= t <= end]
        transistors = resample(time, vref, model[0][inside[0]], model[0][inside[-1]], STEP)
        if len(transistors) != len(inside):
            raise MeasureError(f"the model's trace is not {STEP:g} s apart between {start:g} s and {end:g} s")
        errors = [model[3][k] - level for k, level in zip(inside, transistors)]
        worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
        figures[f"{name}_mv"] = abs(errors[worst]) * 1000
        figures[f"{name}_at_us"] = model[0][inside[worst]] * 1e6

    # Edges of the modes: where VREF passes half its level, the model's time less the transistors'
    edges = [("model_monitor.dat", 3, "model_monitor_trace.dat", 3, [
                 ("ramp_fall", stimulus["T_DOWN"][-1], stimulus["T_UP"][-1], False),
                 ("ramp_rise", stimulus["T_BOTTOM"][-1], stimulus["T_STOP_RAMP"][-1], True)]),
             ("model_start.dat", 2, "model_en_trace.dat", 3, [
                 ("en_fall", stimulus["T_EN_FALL"][-1], stimulus["T_EN_RISE"][-1], False),
                 ("en_rise", stimulus["T_EN_RISE"][-1], None, True)])]
    for transistor_file, count, model_file, model_count, crossings in edges:
        time, traces = columns(folder, transistor_file, count)
        model = read_columns(folder / model_file, model_count)
        # Half the transistors' level over the 10 us before the first edge of the run
        first = crossings[0][1]
        half = 0.5 * mean_level(time, traces[0], first - 10e-6, first)
        for name, start, end, rising in crossings:
            stop = end if end is not None else time[-1]
            lag = (first_crossing(model[0], model[-1], half, start, min(stop, model[0][-1]), rising)
                   - first_crossing(time, traces[0], half, start, stop, rising))
            figures[f"model_{name}_lag_us"] = lag * 1e6
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = signoff_includes(folder)

    parameters, checks = fit_parameters(folder, common, vdd)
    code, _ = search_code(folder, common)
    transistors = sweep_trimmed(folder, common, code)
    startup, model = run_model(folder, parameters, vdd, code)
    error, index = largest_difference(transistors, model)
    steps = run_model_steps(folder, parameters, vdd)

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
    print(f"model_supply_step_mv = {steps['model_supply_step_mv']:.4f}")
    print(f"model_supply_step_at_us = {steps['model_supply_step_at_us']:.3f}")
    print(f"model_load_step_mv = {steps['model_load_step_mv']:.4f}")
    print(f"model_load_step_at_us = {steps['model_load_step_at_us']:.3f}")
    for name in ["ramp_fall", "ramp_rise", "en_fall", "en_rise"]:
        print(f"model_{name}_lag_us = {steps[f'model_{name}_lag_us']:.4f}")
    print(f"vx_27_mv = {parameters['VX_27'] * 1000:.4f}")
    print(f"vx_slope_uv_per_c = {parameters['VX_SLOPE'] * 1e6:.4f}")
    print(f"vx_curvature_uv_per_c2 = {parameters['VX_CURVATURE'] * 1e6:.5f}")
    print(f"vx_supply_mv_per_v = {parameters['VX_SUPPLY'] * 1000:.4f}")
    print(f"offset_27_mv = {parameters['OFFSET_27'] * 1000:.4f}")
    print(f"offset_slope_uv_per_c = {parameters['OFFSET_SLOPE'] * 1e6:.4f}")
    print(f"vdd_stop_v = {parameters['VDD_STOP']:.4f}")
    print(f"vdd_start_v = {parameters['VDD_START']:.4f}")
    print(f"ramp_start_v = {checks['ramp_start_v']:.4f}")
    print(f"bias_delay_us = {parameters['BIAS_DELAY'] * 1e6:.4f}")
    print(f"wake_delay_us = {parameters['WAKE_DELAY'] * 1e6:.4f}")
    print(f"restart_delay_us = {parameters['RESTART_DELAY'] * 1e6:.4f}")
    print(f"restart_level_v = {parameters['RESTART_LEVEL']:.4f}")
    print(f"slew_rate_v_per_us = {parameters['SLEW_RATE'] * 1e-6:.4f}")
    print(f"settle_tau_us = {parameters['SETTLE_TAU'] * 1e6:.4f}")
    print(f"off_tau_us = {parameters['OFF_TAU'] * 1e6:.4f}")
    print(f"supply_gain_fast_mv_per_v = {parameters['SUPPLY_GAIN_FAST'] * 1000:.4f}")
    print(f"supply_tau_fast_us = {parameters['SUPPLY_TAU_FAST'] * 1e6:.4f}")
    print(f"supply_gain_slow_mv_per_v = {parameters['SUPPLY_GAIN_SLOW'] * 1000:.4f}")
    print(f"supply_tau_slow_us = {parameters['SUPPLY_TAU_SLOW'] * 1e6:.4f}")
    print(f"rout_ohm = {parameters['ROUT']:.3f}")
    print(f"load_peak_r_ohm = {parameters['LOAD_PEAK_R']:.3f}")
    print(f"load_tau_us = {parameters['LOAD_TAU'] * 1e6:.4f}")
    print(f"model_settle_us = {startup['model_settle_us'][-1]:.4f}")
    print(f"model_startup_error_pct = {startup['model_startup_error_pct'][-1]:.6f}")


if __name__ == "__main__":
    run_bench(main)
