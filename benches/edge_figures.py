"""Figures of the edge and loop benches, read from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stavra_measure import (  # noqa: E402
    MeasureError, gain_margin_db, largest_departure, loop_margin, mean_level, peak_above_pct, read_columns,
    read_figures, settle_time, step_overshoot_pct, value_at, worst_over_band)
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


def brownout(folder):
    dip, stop = times(folder, ["dip_s", "stop_s"])
    time, (vref, vdd) = waveform(folder, "brownout.dat", 2)
    returned = dip + 12e-6
    final = mean_level(time, vref, stop - 20e-6, stop)
    check = mean_level(time, vref, returned + 50e-6 - 0.1e-6, returned + 50e-6 + 0.1e-6)
    print(f"vdd_lowest_v = {min(v for t, v in zip(time, vdd) if dip <= t <= returned):.4f}")
    print(f"vref_final_mv = {final * 1000:.4f}")
    print(f"overshoot_pct = {peak_above_pct(time, vref, dip, stop, final):.4f}")
    print(f"settle_error_pct = {abs(check - final) / final * 100:.5f}")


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


BENCHES = {"supply_step": supply_step, "supply_step_tap": supply_step_tap, "load_step": load_step, "brownout": brownout, "psrr_ac": psrr_ac,
           "core_loop": loop, "stability": stability}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise MeasureError(f"name one bench of {', '.join(BENCHES)}")
    BENCHES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    run_bench(main)
