"""Figures of the decks, read from the waveforms and levels that they write."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stavra_measure import (  # noqa: E402
    MeasureError, first_crossing, gain_margin_db, highest, largest_departure, largest_fall_pct, loop_margin,
    mean_level, nearest_code, peak_above_pct, psrr_db, read_columns, read_figures, sampled_decisions, search_done,
    settle_time, shifted_codes, start_time, step_overshoot_pct, trip_point, value_at, value_at_time, worst_over_band)
from stavra_runs import run_bench  # noqa: E402

SETTLE_BAND = 0.01   # share of the final level
LEVEL_WINDOW = 5e-6  # final level: mean over the last 5 us before the next edge or the end


def waveform(folder, name, count):
    """Time and the first count traces of a wrdata file, whose columns pair time with each trace."""
    columns = read_columns(folder / name, 2 * count)
    for column in columns[2::2]:
        if column != columns[0]:
            raise MeasureError(f"{name}: the time columns differ")
    return columns[0], columns[1::2]


def times(folder, names):
    figures = read_figures((folder / "run.log").read_text(), names)
    return [figures[name][-1] for name in names]


def supply_step(folder):
    away, back, stop = times(folder, ["edge_away_s", "edge_back_s", "stop_s"])
    time, (vref, vdd) = waveform(folder, "supply_step.dat", 2)
    before = mean_level(time, vref, away - 20e-6, away)
    departure = largest_departure(time, vref, away, stop, before)
    step = mean_level(time, vdd, back - LEVEL_WINDOW, back) - mean_level(time, vdd, away - LEVEL_WINDOW, away)
    print(f"vref_before_mv = {before * 1000:.4f}")
    print(f"supply_step_v = {step:.4f}")
    print(f"departure_signed_mv = {departure * 1000:.4f}")
    print(f"departure_mv = {abs(departure) * 1000:.4f}")


def supply_step_tap(folder):
    away, stop = times(folder, ["edge_away_s", "stop_s"])
    time, (tap, vx, _) = waveform(folder, "supply_step_tap.dat", 3)
    for name, trace in [("tap", tap), ("vx", vx)]:
        before = mean_level(time, trace, away - 5e-6, away)
        print(f"{name}_mv = {before * 1000:.4f}")
        print(f"{name}_step_mv = {abs(largest_departure(time, trace, away, stop, before)) * 1000:.4f}")


def load_step(folder):
    on, off, stop = times(folder, ["edge_on_s", "edge_off_s", "stop_s"])
    time, (vref,) = waveform(folder, "load_step.dat", 1)
    before = mean_level(time, vref, on - LEVEL_WINDOW, on)
    loaded = mean_level(time, vref, off - LEVEL_WINDOW, off)
    released = mean_level(time, vref, stop - LEVEL_WINDOW, stop)
    settle_on = settle_time(time, vref, on, off, loaded, SETTLE_BAND * loaded)
    settle_off = settle_time(time, vref, off, stop, released, SETTLE_BAND * released)
    print(f"drop_mv = {-largest_departure(time, vref, on, off, before) * 1000:.4f}")
    print(f"release_peak_mv = {largest_departure(time, vref, off, stop, loaded) * 1000:.4f}")
    print(f"load_shift_mv = {(loaded - before) * 1000:.4f}")
    print(f"settle_on_us = {settle_on * 1e6:.4f}")
    print(f"settle_off_us = {settle_off * 1e6:.4f}")
    print(f"settle_us = {max(settle_on, settle_off) * 1e6:.4f}")


def settled_error_pct(time, vref, check, final):
    """Error at check against the final level, read as the mean over 0.2 us so one time step does not decide it."""
    level = mean_level(time, vref, check - 0.1e-6, check + 0.1e-6)
    return abs(level - final) / final * 100


def brownout(folder):
    dip, returned, stop = times(folder, ["dip_s", "return_s", "stop_s"])
    time, (vref, vdd) = waveform(folder, "brownout.dat", 2)
    final = mean_level(time, vref, stop - 20e-6, stop)
    print(f"vdd_lowest_v = {min(v for t, v in zip(time, vdd) if dip <= t <= returned):.4f}")
    print(f"vref_final_mv = {final * 1000:.4f}")
    print(f"overshoot_pct = {peak_above_pct(time, vref, dip, stop, final):.4f}")
    print(f"settle_error_pct = {settled_error_pct(time, vref, returned + 50e-6, final):.5f}")
    print(f"vref_lowest_mv = {-highest(time, [-v for v in vref], dip, returned) * 1000:.4f}")
    print(f"recover_us = {settle_time(time, vref, returned, stop, final, SETTLE_BAND * final) * 1e6:.4f}")


def startup(folder):
    ramp, stop = times(folder, ["ramp_s", "stop_s"])
    time, (vref, _) = waveform(folder, "startup.dat", 2)
    final = mean_level(time, vref, stop - 20e-6, stop)
    peak = highest(time, vref, time[0], stop)
    print(f"vref_final_mv = {final * 1000:.4f}")
    print(f"settle_error_pct = {abs(value_at_time(time, vref, ramp + 50e-6) - final) / final * 100:.6f}")
    print(f"vref_peak_mv = {peak * 1000:.4f}")
    print(f"overshoot_pct = {(peak - final) / final * 100:.5f}")
    print(f"monotonic_fall_pct = {largest_fall_pct(time, vref, time[0], stop, final):.5f}")


def wake(folder):
    rise, off_from, off_to, stop = times(folder, ["en_rise_s", "off_from_s", "off_to_s", "stop_s"])
    time, (vref, _, supply) = waveform(folder, "wake.dat", 3)
    final = mean_level(time, vref, stop - 20e-6, stop)
    print(f"idd_off_na = {-mean_level(time, supply, off_from, off_to) * 1e9:.4f}")
    print(f"vref_off_mv = {highest(time, vref, off_from, off_to) * 1000:.4f}")
    print(f"vref_final_mv = {final * 1000:.4f}")
    print(f"settle_error_pct = {settled_error_pct(time, vref, rise + 50e-6, final):.5f}")
    print(f"overshoot_pct = {peak_above_pct(time, vref, rise, stop, final):.5f}")
    print(f"monotonic_fall_pct = {largest_fall_pct(time, vref, rise, stop, final):.5f}")
    print(f"settle_us = {settle_time(time, vref, rise, stop, final, SETTLE_BAND * final) * 1e6:.4f}")


def monitor(folder):
    down, bottom, up, stop = times(folder, ["down_s", "bottom_s", "up_s", "stop_s"])
    time, (vref, vdd, vdd_ok) = waveform(folder, "monitor.dat", 3)
    half = [0.5 * level for level in vdd]
    trip = first_crossing(time, vdd_ok, half, down, up, rising=False)
    release = first_crossing(time, vdd_ok, half, trip, stop, rising=True)
    final = mean_level(time, vref, stop - 20e-6, stop)
    trip_v, release_v = value_at_time(time, vdd, trip), value_at_time(time, vdd, release)
    print(f"trip_v = {trip_v:.4f}")
    print(f"release_v = {release_v:.4f}")
    print(f"hysteresis_mv = {(release_v - trip_v) * 1000:.3f}")
    print(f"held_mv = {highest(time, vref, trip + 1e-6, release) * 1000:.3f}")
    print(f"vref_final_mv = {final * 1000:.4f}")
    print(f"return_pct = {peak_above_pct(time, vref, bottom, stop, final):.4f}")


def mode_change(folder):
    period, vdd = times(folder, ["period_s", "vdd_v"])
    time, (_, sdo, done) = waveform(folder, "mode_change.dat", 3)
    codes = shifted_codes(time, done, sdo, vdd, period)
    if len(codes) != 2:
        raise MeasureError(f"{len(codes)} searches finished, where the bench runs one before the power-down and one after")
    print(f"reference_code = {codes[0]}")
    print(f"found_code = {codes[1]}")
    print(f"code_error_lsb = {abs(codes[1] - codes[0])}")


def trim(folder):
    sweep, dwell, period, vforce, vdd, stop = times(folder, ["sweep_s", "dwell_s", "period_s", "vforce_v", "vdd_v", "stop_s"])
    time, (vref, sdo, done, comp_en) = waveform(folder, "trim.dat", 4)

    # Normal-mode sweep, one code a dwell, read just before the next code
    levels = [value_at_time(time, vref, sweep + (code + 1) * dwell - 200e-9) for code in range(32)]
    best = nearest_code(levels, vforce)

    # Search, read from COMP_EN and DONE: the first decision falls 1.5 periods after COMP_EN rises
    enable = first_crossing(time, comp_en, 0.5 * vdd, sweep + 32 * dwell, stop, rising=True)
    residual = max(abs(value_at_time(time, vref, enable + (1.5 + 2 * trial) * period)
                       - value_at_time(time, vref, enable + (1.5 + 2 * trial) * period + 0.49 * period))
                   for trial in range(5))
    codes = shifted_codes(time, done, sdo, vdd, period)
    if len(codes) != 1:
        raise MeasureError(f"{len(codes)} searches finished, where the bench runs one")
    done_v = value_at_time(time, done, stop - 25e-6)
    search_done(done_v, vdd)
    print(f"vref_mv = {value_at_time(time, vref, stop - 5e-6) * 1000:.4f}")
    print(f"vref_untrimmed_mv = {levels[16] * 1000:.4f}")
    print(f"code_error_lsb = {abs(codes[0] - best)}")
    print(f"found_code = {codes[0]}")
    print(f"best_code = {best}")
    print(f"settle_residual_mv = {residual * 1000:.4f}")
    print(f"done_v = {done_v:.4f}")


def bias_start(folder):
    settle_from, stop = times(folder, ["settle_from_s", "stop_s"])
    time, (branch, start_off) = waveform(folder, "bias_start.dat", 2)
    final = mean_level(time, branch, settle_from, stop)
    print(f"branch_ua = {final * 1e6:.5f}")
    print(f"start_off_mv = {mean_level(time, start_off, settle_from, stop) * 1000:.4f}")
    print(f"start_time_us = {start_time(time, branch, final) * 1e6:.5f}")


def psrr(folder):
    vdd_low, vdd_high, vref_low, vref_high = times(folder, ["vdd_low_v", "vdd_high_v", "vref_low_v", "vref_high_v"])
    print(f"psrr_db = {psrr_db(vdd_high - vdd_low, vref_high - vref_low):.4f}")
    print(f"vref_slope_mv_per_v = {(vref_high - vref_low) / (vdd_high - vdd_low) * 1000:.4f}")


def psrr_ac(folder):
    frequencies, (psrr,) = waveform(folder, "psrr_ac.dat", 1)
    worst, where = worst_over_band(frequencies, psrr, 10.0, frequencies[-1])
    if frequencies[-1] < 0.99e7:
        raise MeasureError(f"the sweep stops at {frequencies[-1]:g} Hz, short of 10 MHz")
    print(f"psrr_worst_db = {worst:.4f}")
    print(f"psrr_worst_khz = {where / 1e3:.4g}")
    print(f"psrr_1meg_db = {value_at(frequencies, psrr, 1e6):.4f}")


def loop(folder):
    frequencies, (gain, phase) = waveform(folder, "loop_gain.dat", 2)
    margin, ugf = loop_margin(frequencies, gain, phase)
    print(f"pm_deg = {margin:.4f}")
    print(f"ugf_khz = {ugf / 1e3:.4f}")
    print(f"gm_db = {gain_margin_db(frequencies, gain, phase):.4f}")
    print(f"dc_gain_db = {gain[0]:.4f}")


def stability(folder):
    loop(folder)
    step_at, stop = times(folder, ["step_s", "stop_s"])
    time, (vref,) = waveform(folder, "small_step.dat", 1)
    before = mean_level(time, vref, step_at - LEVEL_WINDOW, step_at)
    final = mean_level(time, vref, stop - LEVEL_WINDOW, stop)
    size = final - before
    if abs(size) < 1e-3:
        raise MeasureError(f"the small step moved VREF by only {size * 1000:.3f} mV")
    print(f"step_overshoot_pct = {step_overshoot_pct(time, vref, step_at, stop, before, final):.4f}")
    print(f"step_settle_us = {settle_time(time, vref, step_at, stop, final, 0.01 * abs(size)) * 1e6:.4f}")


def comparator_alone(folder):
    settle, period, steps, vdd = times(folder, ["settle_s", "period_s", "steps", "vdd_v"])
    time, (difference, comp) = waveform(folder, "comparator_alone.dat", 2)
    edges = [settle + period / 2 + k * period for k in range(int(steps))]
    decisions = sampled_decisions(time, difference, comp, edges, 20e-9, period / 2 - 100e-9, vdd)
    trip, changes = trip_point(decisions, rising=True)
    print(f"offset_mv = {trip * 1000:.4f}")
    print(f"decision_changes = {changes}")

BENCHES = {"supply_step": supply_step, "supply_step_tap": supply_step_tap, "load_step": load_step, "brownout": brownout,
           "psrr_ac": psrr_ac, "core_loop": loop, "stability": stability, "startup": startup, "wake": wake,
           "monitor": monitor, "mode_change": mode_change, "trim": trim, "bias_start": bias_start, "psrr": psrr,
           "comparator_alone": comparator_alone}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise MeasureError(f"name one bench of {', '.join(BENCHES)}")
    BENCHES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    run_bench(main)
