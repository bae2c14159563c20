import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from stavra_measure import (  # noqa: E402
    MeasureError, box_tempco_ppm, code_bits, fit_polynomial, integrated_rms, largest_difference, loop_margin, lowest,
    nearest_code, netlist_kinds, noise_by_device, read_columns, read_figures, read_model_points, read_noise_totals,
    read_transfer, search_done, settle_tau, start_fit, step_error_lsb, value_at)
from stavra_measure import (  # noqa: E402
    gain_margin_db, largest_departure, mean_level, peak_above_pct, settle_time, step_overshoot_pct, worst_over_band)
from stavra_measure import (  # noqa: E402
    first_crossing, highest, largest_fall_pct, psrr_db, shifted_codes, start_time, value_at_time)
from stavra_measure import sampled_decisions, trip_point  # noqa: E402
from stavra_measure import fall_tau, load_settle_tau, high_pass_fit, high_pass_terms, log_grid, release_delay, resample  # noqa: E402

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
TEMPERATURES = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]


# BOX METHOD

def test_linear_drift_gives_its_slope():
    volts = [0.6 * (1 + 100e-6 * (t - 27)) for t in TEMPERATURES]
    assert box_tempco_ppm(TEMPERATURES, volts) == pytest.approx(100.0, rel=1e-9)


def test_falling_drift_is_positive_too():
    volts = [0.6 * (1 - 50e-6 * (t - 27)) for t in TEMPERATURES]
    assert box_tempco_ppm(TEMPERATURES, volts) == pytest.approx(50.0, rel=1e-9)


def test_bowed_curve_uses_the_extremes_in_either_order():
    volts = [0.6 + 1e-6 * (t - 27) ** 2 for t in TEMPERATURES]
    expected = (max(volts) - min(volts)) / (0.6 * 105) * 1e6
    assert box_tempco_ppm(TEMPERATURES, volts) == pytest.approx(expected)
    assert box_tempco_ppm(TEMPERATURES[::-1], volts[::-1]) == pytest.approx(expected)
    assert expected == pytest.approx(58 ** 2 * 1e-6 / (0.6 * 105) * 1e6, rel=1e-3)


def test_reference_is_the_value_at_27_c_not_the_mean():
    volts = [0.6] * len(TEMPERATURES)
    volts[0] = 0.3
    assert box_tempco_ppm(TEMPERATURES, volts) == pytest.approx(0.3 / (0.6 * 105) * 1e6)


@pytest.mark.parametrize("temperatures, volts", [
    ([27], [0.6]),
    ([-20, 27, 85], [0.6, 0.6]),
    ([-20, 20, 85], [0.6, 0.6, 0.6]),
    ([-20, 27, 27, 85], [0.6, 0.6, 0.6, 0.6]),
    ([-20, 27, 85], [0.6, float("nan"), 0.6]),
    ([-20, 27, 85], [0.6, 0.0, 0.6]),
])
def test_bad_sweeps_fail(temperatures, volts):
    with pytest.raises(MeasureError):
        box_tempco_ppm(temperatures, volts)


# LOG READING

def test_reads_every_value_in_order():
    text = (CASES / "sweep_good.log").read_text()
    assert read_figures(text, ["vref_at_temp"])["vref_at_temp"] == [0.601, 0.6, 0.599]
    assert read_figures(text, ["found_code"])["found_code"] == [17.0]


@pytest.mark.parametrize("case", ["sweep_garbled.log", "sweep_nan.log"])
def test_garbled_values_fail(case):
    with pytest.raises(MeasureError):
        read_figures((CASES / case).read_text(), ["vref_at_temp"])


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        read_figures((CASES / "sweep_good.log").read_text(), ["tempco_ppm"])


# CODES

def test_code_bits_are_msb_first():
    assert code_bits(16) == [1, 0, 0, 0, 0]
    assert code_bits(1) == [0, 0, 0, 0, 1]
    assert code_bits(22) == [1, 0, 1, 1, 0]


@pytest.mark.parametrize("code", [-1, 32, 3.0, "7"])
def test_bad_codes_fail(code):
    with pytest.raises(MeasureError):
        code_bits(code)


# SEARCH DONE

def test_done_high_passes():
    search_done(1.79, 1.8)


@pytest.mark.parametrize("done_v, vdd", [(0.0, 1.8), (0.85, 1.8), (0.9, 2.0)])
def test_done_below_half_the_supply_fails(done_v, vdd):
    with pytest.raises(MeasureError):
        search_done(done_v, vdd)


@pytest.mark.parametrize("done_v, vdd", [(float("nan"), 1.8), (1.8, float("nan")), (1.8, 0.0)])
def test_done_garbled_fails(done_v, vdd):
    with pytest.raises(MeasureError):
        search_done(done_v, vdd)


def test_done_missing_from_the_log_fails():
    with pytest.raises(MeasureError):
        read_figures("found_code = 16\n", ["found_code", "done_v"])


# CORE ALONE POST SCRIPT

def run_core_alone(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    script = Path(__file__).resolve().parent.parent / "benches" / "core" / "core_alone.py"
    return subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_core_alone_prints_the_box_tempco(tmp_path):
    done = run_core_alone(tmp_path, "core_alone_good.log")
    assert done.returncode == 0
    figures = read_figures(done.stdout, ["tempco_ppm", "vx_mv"])
    assert figures["tempco_ppm"] == [pytest.approx(0.005 / (0.85 * 105) * 1e6, rel=1e-4)]
    assert figures["vx_mv"] == [pytest.approx(850.0)]


def test_core_alone_with_a_missing_voltage_fails(tmp_path):
    done = run_core_alone(tmp_path, "core_alone_short.log")
    assert done.returncode != 0
    assert "tempco_ppm" not in done.stdout


def test_core_alone_without_a_log_fails(tmp_path):
    script = Path(__file__).resolve().parent.parent / "benches" / "core" / "core_alone.py"
    done = subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0


# LADDER STEPS

def ladder(steps_mv):
    volts = [0.55]
    for step in steps_mv:
        volts.append(volts[-1] + step * 1e-3)
    return volts


def test_one_long_step_gives_its_excess_over_the_mean():
    steps = [3.0] * 31
    steps[10] = 4.5
    assert step_error_lsb(ladder(steps)) == pytest.approx(10 / 21, rel=1e-9)


def test_even_ladder_has_no_error():
    assert step_error_lsb(ladder([3.0] * 31)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("long_step, short_step, expected", [
    (5.0, 2.0, (5.0 - 94 / 31) / (94 / 31)),
    (4.0, 1.0, (92 / 31 - 1.0) / (92 / 31)),
])
def test_worst_step_is_found_in_either_order(long_step, short_step, expected):
    first = [3.0] * 31
    first[3], first[25] = long_step, short_step
    second = [3.0] * 31
    second[3], second[25] = short_step, long_step
    assert step_error_lsb(ladder(first)) == pytest.approx(expected, rel=1e-9)
    assert step_error_lsb(ladder(second)) == pytest.approx(expected, rel=1e-9)


def test_falling_ladder_fails():
    with pytest.raises(MeasureError):
        step_error_lsb(ladder([3.0] * 31)[::-1])


@pytest.mark.parametrize("volts", [
    ladder([3.0] * 30),
    ladder([3.0] * 32),
    ladder([3.0] * 15 + [float("nan")] + [3.0] * 15),
    [0.6] * 32,
])
def test_bad_ladders_fail(volts):
    with pytest.raises(MeasureError):
        step_error_lsb(volts)


def test_printed_taps_give_their_step_error():
    # Written with 3 mV steps but for one of 3.75 mV and one of 2.25 mV, so the mean step stays 3 mV.
    volts = read_figures((CASES / "ladder_taps_good.log").read_text(), ["tap_v"])["tap_v"]
    assert len(volts) == 32
    assert step_error_lsb(volts) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("case", ["ladder_taps_short.log", "ladder_taps_garbled.log"])
def test_short_or_garbled_tap_logs_fail(case):
    with pytest.raises(MeasureError):
        step_error_lsb(read_figures((CASES / case).read_text(), ["tap_v"])["tap_v"])


# MODEL FIT

def test_quadratic_fit_returns_its_coefficients():
    volts = [0.845 - 10e-6 * (t - 27) + 0.7e-6 * (t - 27) ** 2 for t in TEMPERATURES]
    level, slope, curvature = fit_polynomial(TEMPERATURES, volts, 2, center=27.0)
    assert level == pytest.approx(0.845, abs=1e-12)
    assert slope == pytest.approx(-10e-6, rel=1e-6)
    assert curvature == pytest.approx(0.7e-6, rel=1e-6)


def test_line_fit_keeps_the_sign_and_centre():
    volts = [0.001 + 2e-6 * (t - 27) for t in TEMPERATURES]
    offset, slope = fit_polynomial(TEMPERATURES, volts, 1, center=27.0)
    assert offset == pytest.approx(0.001, abs=1e-12)
    assert slope == pytest.approx(2e-6, rel=1e-6)
    shifted, _ = fit_polynomial(TEMPERATURES, volts, 1, center=0.0)
    assert shifted == pytest.approx(0.001 - 27 * 2e-6, abs=1e-12)


def test_fit_averages_noise_away_from_a_line():
    volts = [1.0 + 0.5 * t + (0.01 if index % 2 else -0.01) for index, t in enumerate([0, 1, 2, 3])]
    level, slope = fit_polynomial([0, 1, 2, 3], volts, 1)
    assert slope == pytest.approx(0.5 + 0.004, abs=1e-12)
    assert level == pytest.approx(1.0 - 0.006, abs=1e-12)


@pytest.mark.parametrize("xs, ys", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, float("nan"), 3]),
    ([5, 5, 5], [1, 2, 3]),
])
def test_bad_fits_fail(xs, ys):
    with pytest.raises(MeasureError):
        fit_polynomial(xs, ys, 2)


def test_largest_difference_in_either_order():
    reference = [0.600, 0.601, 0.602]
    other = [0.6005, 0.5990, 0.6021]
    assert largest_difference(reference, other) == (pytest.approx(0.002), 1)
    assert largest_difference(other, reference) == (pytest.approx(0.002), 1)
    assert largest_difference(reference[::-1], other[::-1]) == (pytest.approx(0.002), 1)


@pytest.mark.parametrize("reference, other", [([], []), ([0.6], [0.6, 0.6]), ([0.6], [float("inf")])])
def test_bad_differences_fail(reference, other):
    with pytest.raises(MeasureError):
        largest_difference(reference, other)


# START-UP FIT

def test_start_fit_returns_supply_and_delay():
    vdd, vdd_start, delay, first = 1.8, 1.4, 3e-6, 0.3e-6
    ramps = [10e-6, 40e-6]
    rises = [ramp * vdd_start / vdd + delay + first for ramp in ramps]
    fitted_start, fitted_delay = start_fit(ramps, rises, vdd, first)
    assert fitted_start == pytest.approx(1.4, rel=1e-9)
    assert fitted_delay == pytest.approx(3e-6, rel=1e-9)
    assert start_fit(ramps[::-1], rises[::-1], vdd, first) == (pytest.approx(1.4), pytest.approx(3e-6))


@pytest.mark.parametrize("ramps, rises", [
    ([10e-6, 10e-6], [1e-5, 2e-5]),
    ([10e-6, 40e-6], [40e-6, 10e-6]),
    ([10e-6], [1e-5]),
    ([10e-6, 40e-6], [1e-5, float("nan")]),
])
def test_bad_start_fits_fail(ramps, rises):
    with pytest.raises(MeasureError):
        start_fit(ramps, rises, 1.8, 0.0)


def test_settle_tau_of_an_exponential():
    tau = 1.2e-6
    assert settle_tau(tau * math.log(10), tau * math.log(100)) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(MeasureError):
        settle_tau(2e-6, 1e-6)


# MODEL POINTS

def test_model_points_follow_the_temperature_order():
    text = (FIXTURES / "model_points_good.log").read_text()
    volts = read_model_points(text, TEMPERATURES)
    assert volts[0] == pytest.approx(0.601566)
    assert volts[TEMPERATURES.index(85)] == pytest.approx(0.601402)
    assert read_model_points(text, TEMPERATURES[::-1]) == volts[::-1]


@pytest.mark.parametrize("case", ["model_points_short.log", "model_points_garbled.log"])
def test_short_or_garbled_model_points_fail(case):
    with pytest.raises(MeasureError):
        read_model_points((FIXTURES / case).read_text(), TEMPERATURES)


# TRIM TRANSFER

def test_transfer_points_read_back():
    points = read_transfer((CASES / "transfer_good.log").read_text())
    assert len(points) == 4 * 32
    assert points[(1.6, -20, 0)] == pytest.approx(0.5520)
    assert points[(2.0, 85, 31)] == pytest.approx(0.5520 + 0.0031 * 31 + 0.0003)


@pytest.mark.parametrize("case", ["transfer_short.log", "transfer_garbled.log"])
def test_short_or_garbled_transfer_fails(case):
    with pytest.raises(MeasureError):
        read_transfer((CASES / case).read_text())


def test_empty_transfer_fails():
    with pytest.raises(MeasureError):
        read_transfer("$finish called\n")


def test_nearest_code_rounds_both_ways():
    levels = [0.552 + 0.0031 * code for code in range(32)]
    assert nearest_code(levels, 0.6000) == 15       # 1.5 mV above code 15, 1.6 mV below code 16
    assert nearest_code(levels, 0.6002) == 16
    assert nearest_code(levels, 0.40) == 0
    assert nearest_code(levels, 0.70) == 31
    assert nearest_code(levels[::-1], 0.70) == 0


def test_nearest_code_needs_32_levels():
    with pytest.raises(MeasureError):
        nearest_code([0.6] * 31, 0.6)


# NETLIST KINDS

BLOCKS = ["stavra_bias", "stavra_core", "stavra_ladder", "stavra_buffer", "stavra_comparator"]


def test_netlist_kinds_from_signoff_cells():
    kinds = netlist_kinds((FIXTURES / "cells_two_extracted.spice").read_text(), BLOCKS)
    assert kinds == {"stavra_bias": "schematic", "stavra_core": "extracted", "stavra_ladder": "extracted",
                     "stavra_buffer": "schematic", "stavra_comparator": "schematic"}


def test_netlist_without_a_block_fails():
    text = (FIXTURES / "cells_two_extracted.spice").read_text().replace("stavra_buffer", "other_block")
    with pytest.raises(MeasureError):
        netlist_kinds(text, BLOCKS)
# CURVE FILES

def test_columns_read_in_order():
    frequency, psrr_db = read_columns(CASES / "columns_good.dat", 2)
    assert frequency == [10.0, 100.0, 1000.0]
    assert psrr_db == [61.222, 61.2, 43.528]


@pytest.mark.parametrize("case, columns", [
    ("columns_garbled.dat", 2), ("columns_ragged.dat", 2), ("columns_short.dat", 2), ("columns_good.dat", 4),
    ("no_such_file.dat", 2),
])
def test_bad_column_files_fail(case, columns):
    with pytest.raises(MeasureError):
        read_columns(CASES / case, columns)


def test_value_between_points_is_straight_on_a_log_axis():
    assert value_at([10.0, 1000.0], [60.0, 20.0], 100.0) == pytest.approx(40.0)
    assert value_at([10.0, 1000.0], [60.0, 20.0], 1000.0) == pytest.approx(20.0)


@pytest.mark.parametrize("frequencies, values, frequency", [
    ([10.0, 1000.0], [60.0, 20.0], 5.0),
    ([10.0, 1000.0], [60.0, 20.0], 2000.0),
    ([1000.0, 10.0], [20.0, 60.0], 100.0),
    ([10.0, 1000.0], [60.0], 100.0),
])
def test_value_outside_or_on_a_bad_axis_fails(frequencies, values, frequency):
    with pytest.raises(MeasureError):
        value_at(frequencies, values, frequency)


# INTEGRATED NOISE

def decades(low, high, per_decade):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequencies = decades(10.0, 1e7, 20)
    assert integrated_rms(frequencies, [1e-6] * len(frequencies)) == pytest.approx(1e-6 * math.sqrt(1e7 - 10), rel=1e-6)


def test_flicker_noise_integrates_to_the_log_of_the_band():
    frequencies = decades(10.0, 1e7, 1)
    density = [1e-5 / math.sqrt(frequency) for frequency in frequencies]
    assert integrated_rms(frequencies, density) == pytest.approx(1e-5 * math.sqrt(math.log(1e6)), rel=1e-6)


def test_rising_noise_integrates_exactly():
    frequencies = decades(10.0, 1e4, 2)
    density = [1e-9 * frequency for frequency in frequencies]
    assert integrated_rms(frequencies, density) == pytest.approx(1e-9 * math.sqrt((1e12 - 1e3) / 3), rel=1e-6)


@pytest.mark.parametrize("frequencies, density", [
    ([10.0, 100.0, 1000.0], [1e-6, float("nan"), 1e-6]),
    ([10.0, 100.0, 1000.0], [1e-6, -1e-6, 1e-6]),
    ([10.0, 100.0, 1000.0], [1e-6, 0.0, 1e-6]),
    ([10.0, 1000.0, 100.0], [1e-6, 1e-6, 1e-6]),
    ([10.0, 100.0], [1e-6, 1e-6, 1e-6]),
    ([10.0], [1e-6]),
])
def test_bad_noise_curves_fail(frequencies, density):
    with pytest.raises(MeasureError):
        integrated_rms(frequencies, density)


# LOOP MARGIN

def two_pole_loop(gain, pole1, pole2, frequencies):
    loop = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]
    return [20 * math.log10(abs(value)) for value in loop], [math.degrees(cmath.phase(value)) for value in loop]


def test_two_pole_loop_gives_its_margin_and_crossing():
    frequencies = decades(10.0, 1e9, 40)
    gain_db, phase_deg = two_pole_loop(1e4, 10.0, 1e5, frequencies)
    # |T| = 1 where (f/10)^2 (1 + (f/1e5)^2) = 1e8, so (f/1e5)^2 = (sqrt(5) - 1) / 2
    ugf = 1e5 * math.sqrt((math.sqrt(5) - 1) / 2)
    margin = 180 - math.degrees(math.atan(ugf / 10.0)) - math.degrees(math.atan(ugf / 1e5))
    found_margin, found_ugf = loop_margin(frequencies, gain_db, phase_deg)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_ugf == pytest.approx(ugf, rel=0.01)
    assert 50 < found_margin < 53


def test_margin_is_taken_at_the_last_fall_through_0_db():
    frequencies = [10.0, 100.0, 1e3, 1e4, 1e5]
    gain_db = [20.0, -10.0, 10.0, 10.0, -10.0]
    phase_deg = [-90.0, -100.0, -110.0, -120.0, -140.0]
    margin, ugf = loop_margin(frequencies, gain_db, phase_deg)
    assert ugf == pytest.approx(10 ** 4.5, rel=1e-9)
    assert margin == pytest.approx(50.0)


@pytest.mark.parametrize("gain_db, phase_deg", [
    ([20.0, 10.0, 5.0], [-90.0, -100.0, -110.0]),
    ([20.0, -10.0], [-90.0, -100.0, -110.0]),
    ([20.0, float("nan"), -5.0], [-90.0, -100.0, -110.0]),
])
def test_loop_without_a_crossing_or_garbled_fails(gain_db, phase_deg):
    with pytest.raises(MeasureError):
        loop_margin([10.0, 100.0, 1000.0], gain_db, phase_deg)


def test_lowest_margin_is_found_in_either_order():
    assert lowest({("1p", "0"): 95.5, ("20p", "0"): 72.8, ("20p", "10u"): 94.5}) == ("20p", "0")
    assert lowest({("20p", "10u"): 94.5, ("20p", "0"): 72.8, ("1p", "0"): 95.5}) == ("20p", "0")


@pytest.mark.parametrize("figures", [{}, {"a": 72.8, "b": float("nan")}])
def test_lowest_of_nothing_or_nan_fails(figures):
    with pytest.raises(MeasureError):
        lowest(figures)


# NOISE BY DEVICE

def test_noise_totals_add_up_by_device():
    total, devices, resistors = noise_by_device(read_noise_totals(CASES / "noise_totals_good.txt"))
    assert total == pytest.approx(5e-6)
    assert devices[0] == ("xanalog.xladder.xr1 (resistor)", pytest.approx(4e-6))
    assert devices[1] == ("xanalog.xbuffer.xn1 (nfet_01v8)", pytest.approx(3e-6))
    assert devices[2] == ("rforce", 0.0)
    assert resistors == pytest.approx(4e-6)


def test_largest_device_leads_in_either_order():
    totals = read_noise_totals(CASES / "noise_totals_good.txt")
    swapped = dict(totals)
    swapped["onoise_total.m.xanalog.xbuffer.xn1.msky130_fd_pr__nfet_01v8"] = 4e-6
    swapped["onoise_total_r.xanalog.xladder.xr1.rbody"] = 3e-6
    _, devices, resistors = noise_by_device(swapped)
    assert [device for device, _ in devices[:2]] == ["xanalog.xbuffer.xn1 (nfet_01v8)", "xanalog.xladder.xr1 (resistor)"]
    assert resistors == pytest.approx(3e-6)


def test_devices_that_miss_the_total_fail():
    totals = read_noise_totals(CASES / "noise_totals_good.txt")
    totals["onoise_total"] = 1e-5
    with pytest.raises(MeasureError):
        noise_by_device(totals)


@pytest.mark.parametrize("case", [
    "noise_totals_nan.txt", "noise_totals_negative.txt", "noise_totals_no_total.txt", "no_such_file.txt"])
def test_bad_noise_totals_fail(case):
    with pytest.raises(MeasureError):
        read_noise_totals(CASES / case)


# CURVE PLOTS

def test_plot_without_runs_names_the_missing_folder(tmp_path):
    script = Path(__file__).resolve().parent.parent / "doc" / "plot_curves.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert f"{tmp_path}/model/spec/model/tt" in done.stderr


def test_plot_with_garbled_model_points_names_the_file(tmp_path):
    folder = tmp_path / "model/spec/model/tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_points_garbled.dat", folder / "model_points.dat")
    script = Path(__file__).resolve().parent.parent / "doc" / "plot_curves.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert f"{folder}/model_points.dat" in done.stderr


# EDGES
# A step at 10 us to a level 0.6 V with a first-order settle of tau = 1 us, on a 10 ns grid

TAU = 1e-6
GRID = [index * 10e-9 for index in range(3001)]


def first_order(start_level, final_level, edge=10e-6):
    return [start_level if time < edge else final_level + (start_level - final_level) * math.exp(-(time - edge) / TAU)
            for time in GRID]


def test_settle_time_of_a_first_order_step():
    values = first_order(0.5, 0.6)
    # within 1 % of 0.6 V once the 0.1 V error has fallen to 6 mV: tau ln(0.1 / 0.006)
    expected = TAU * math.log(0.1 / 0.006)
    assert settle_time(GRID, values, 10e-6, 30e-6, 0.6, 0.006) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above_and_below_alike():
    rising = settle_time(GRID, first_order(0.5, 0.6), 10e-6, 30e-6, 0.6, 0.006)
    falling = settle_time(GRID, first_order(0.7, 0.6), 10e-6, 30e-6, 0.6, 0.006)
    assert rising == pytest.approx(falling, rel=1e-3)


def test_settle_time_counts_from_the_edge_given():
    values = first_order(0.5, 0.6)
    assert settle_time(GRID, values, 8e-6, 30e-6, 0.6, 0.006) == pytest.approx(
        2e-6 + TAU * math.log(0.1 / 0.006), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    values = first_order(0.5, 0.6)
    values = [value + (0.02 if 20e-6 <= time <= 21e-6 else 0.0) for time, value in zip(GRID, values)]
    assert settle_time(GRID, values, 10e-6, 30e-6, 0.6, 0.006) == pytest.approx(11e-6, abs=20e-9)


def test_settle_time_is_zero_when_it_never_leaves():
    assert settle_time(GRID, [0.6] * len(GRID), 10e-6, 30e-6, 0.6, 0.006) == 0.0


@pytest.mark.parametrize("times, values, edge, end, band", [
    (GRID, first_order(0.5, 0.6)[:-1], 10e-6, 30e-6, 0.006),
    (GRID, first_order(0.5, 0.7), 10e-6, 30e-6, 0.006),
    (GRID, first_order(0.5, 0.6), 10e-6, 31e-6, 0.006),
    (GRID, first_order(0.5, 0.6), 10e-6, 30e-6, 0.0),
    (GRID, [float("nan")] + first_order(0.5, 0.6)[1:], 10e-6, 30e-6, 0.006),
    (GRID[::-1], first_order(0.5, 0.6), 10e-6, 30e-6, 0.006),
])
def test_bad_settling_input_fails(times, values, edge, end, band):
    with pytest.raises(MeasureError):
        settle_time(times, values, edge, end, 0.6, band)


def test_mean_level_of_a_ramp():
    values = [0.5 + 1e4 * time for time in GRID]
    assert mean_level(GRID, values, 10e-6, 20e-6) == pytest.approx(0.5 + 1e4 * 15e-6, rel=1e-9)


def test_mean_level_needs_points_inside():
    with pytest.raises(MeasureError):
        mean_level(GRID, [0.6] * len(GRID), 10.001e-6, 10.002e-6)


def test_largest_departure_keeps_its_sign_in_either_order():
    up_then_down = [0.6 + (0.004 if 12e-6 < time < 13e-6 else -0.007 if 15e-6 < time < 16e-6 else 0.0) for time in GRID]
    down_then_up = [0.6 + (-0.004 if 12e-6 < time < 13e-6 else 0.007 if 15e-6 < time < 16e-6 else 0.0) for time in GRID]
    assert largest_departure(GRID, up_then_down, 10e-6, 30e-6, 0.6) == pytest.approx(-0.007)
    assert largest_departure(GRID, down_then_up, 10e-6, 30e-6, 0.6) == pytest.approx(0.007)


def test_largest_departure_looks_only_inside_its_window():
    values = [0.6 + (0.05 if time < 5e-6 else 0.001 if 12e-6 < time < 13e-6 else 0.0) for time in GRID]
    assert largest_departure(GRID, values, 10e-6, 30e-6, 0.6) == pytest.approx(0.001)


def test_peak_above_final_in_percent():
    values = first_order(0.5, 0.6)
    values = [value + (0.03 if 14e-6 < time < 14.5e-6 else 0.0) for time, value in zip(GRID, values)]
    assert peak_above_pct(GRID, values, 10e-6, 30e-6, 0.6) == pytest.approx(
        (0.03 - 0.1 * math.exp(-4.49)) / 0.6 * 100, rel=1e-3)


def test_peak_below_final_is_negative():
    assert peak_above_pct(GRID, first_order(0.5, 0.6), 10e-6, 12e-6, 0.6) < 0


def test_peak_needs_a_positive_final():
    with pytest.raises(MeasureError):
        peak_above_pct(GRID, first_order(0.5, 0.6), 10e-6, 30e-6, 0.0)


def ringing(before, final):
    """A step at 10 us that rings 20 % past its final level, decaying with tau."""
    return [before if time < 10e-6 else final + (before - final) * math.exp(-(time - 10e-6) / TAU)
            * math.cos(2 * math.pi * (time - 10e-6) / 4e-6) for time in GRID]


def test_overshoot_of_a_rising_and_a_falling_step_alike():
    rising = step_overshoot_pct(GRID, ringing(0.59, 0.6), 10e-6, 30e-6, 0.59, 0.6)
    falling = step_overshoot_pct(GRID, ringing(0.61, 0.6), 10e-6, 30e-6, 0.61, 0.6)
    # exp(-t / tau) cos(w t) has its first extreme past final where tan(w t) = -1 / (w tau)
    omega = 2 * math.pi / 4e-6
    peak = (math.pi - math.atan(1 / (omega * TAU))) / omega
    assert rising == pytest.approx(-100 * math.exp(-peak / TAU) * math.cos(omega * peak), rel=1e-3)
    assert rising == pytest.approx(16.38, abs=0.01)
    assert falling == pytest.approx(rising, rel=1e-9)


def test_overshoot_of_a_clean_step_is_zero():
    assert step_overshoot_pct(GRID, first_order(0.59, 0.6), 10e-6, 30e-6, 0.59, 0.6) == pytest.approx(0, abs=1e-4)


def test_overshoot_of_no_step_fails():
    with pytest.raises(MeasureError):
        step_overshoot_pct(GRID, [0.6] * len(GRID), 10e-6, 30e-6, 0.6, 0.6)


# SUPPLY REJECTION OVER A BAND

FREQUENCIES = [10 ** (1 + index / 10) for index in range(61)]


def test_worst_over_band_picks_the_lower_dip_in_either_order():
    dips = [60 - 40 * math.exp(-(math.log10(f) - 3) ** 2 / 0.02) - 45 * math.exp(-(math.log10(f) - 5) ** 2 / 0.02)
            for f in FREQUENCIES]
    value, frequency = worst_over_band(FREQUENCIES, dips, 10, 1e7)
    assert value == pytest.approx(15.0, abs=0.01) and frequency == pytest.approx(1e5)
    mirrored = [60 - 45 * math.exp(-(math.log10(f) - 3) ** 2 / 0.02) - 40 * math.exp(-(math.log10(f) - 5) ** 2 / 0.02)
                for f in FREQUENCIES]
    value, frequency = worst_over_band(FREQUENCIES, mirrored, 10, 1e7)
    assert value == pytest.approx(15.0, abs=0.01) and frequency == pytest.approx(1e3)


def test_worst_over_band_ends_at_the_band_edges():
    falling = [80 - 10 * math.log10(f) for f in FREQUENCIES]
    value, frequency = worst_over_band(FREQUENCIES, falling, 10, 1e5)
    assert value == pytest.approx(30.0) and frequency == 1e5


def test_worst_over_band_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        worst_over_band(FREQUENCIES, [60.0] * len(FREQUENCIES), 1, 1e7)


# LOOP MARGINS

def pole_loop(gain, first, second, third=None):
    """dB and phase (degrees, falling from 0) of gain / ((1 + s/p1)(1 + s/p2)(1 + s/p3))."""
    decibels, degrees = [], []
    for frequency in FREQUENCIES:
        value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        if third:
            value /= 1 + 1j * frequency / third
        decibels.append(20 * math.log10(abs(value)))
        degrees.append(math.degrees(-math.atan(frequency / first) - math.atan(frequency / second)
                                    - (math.atan(frequency / third) if third else 0)))
    return decibels, degrees


def test_gain_margin_of_a_three_pole_loop():
    # three poles at 1 kHz: the phase reaches -180 deg at sqrt(3) kHz, where |T| = gain / 8
    decibels, degrees = pole_loop(100.0, 1e3, 1e3, 1e3)
    assert gain_margin_db(FREQUENCIES, decibels, degrees) == pytest.approx(-20 * math.log10(100 / 8), abs=0.2)


def test_gain_margin_of_a_stable_loop_is_positive():
    decibels, degrees = pole_loop(4.0, 1e3, 1e3, 1e3)
    assert gain_margin_db(FREQUENCIES, decibels, degrees) == pytest.approx(20 * math.log10(2), abs=0.2)


def test_gain_margin_where_the_phase_never_reaches_minus_180():
    decibels, degrees = pole_loop(100.0, 1e2, 1e4)
    assert gain_margin_db(FREQUENCIES, decibels, degrees) == pytest.approx(-decibels[-1])


def test_gain_margin_takes_the_higher_of_two_peaks_in_either_order():
    # a resonance that lifts the loop back towards 0 dB where the phase is past -180 deg
    decibels = [-40.0] * len(FREQUENCIES)
    degrees = [-200.0] * len(FREQUENCIES)
    decibels[20], decibels[50] = -12.0, -3.0
    assert gain_margin_db(FREQUENCIES, decibels, degrees) == pytest.approx(3.0)
    assert gain_margin_db(FREQUENCIES, decibels[::-1], degrees[::-1]) == pytest.approx(3.0)


def test_gain_margin_fails_on_nan():
    decibels, degrees = pole_loop(100.0, 1e3, 1e3, 1e3)
    degrees[30] = float("nan")
    with pytest.raises(MeasureError):
        gain_margin_db(FREQUENCIES, decibels, degrees)


def test_phase_margin_takes_the_last_of_two_crossings():
    # the loop falls through 0 dB at 1 kHz, comes back above it at 10 kHz, and falls again at 35 kHz
    decibels = [20 - 20 * (math.log10(f) - 2) if f <= 1e3 else -5 if f < 1e4 else 11 - 20 * (math.log10(f) - 4)
                for f in FREQUENCIES]
    degrees = [-90.0 if f < 1e4 else -150.0 for f in FREQUENCIES]
    margin, ugf = loop_margin(FREQUENCIES, decibels, degrees)
    assert ugf == pytest.approx(10 ** 4.55, rel=1e-6) and margin == pytest.approx(30.0)


# MODES AND READINGS

RAMP = [index * 1e-6 for index in range(11)]
END = RAMP[-1]


def test_value_between_time_points_is_straight():
    values = [2 * time for time in RAMP]
    assert value_at_time(RAMP, values, 2.5e-6) == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        value_at_time(RAMP, values, 11e-6)


def test_first_crossing_tells_rise_from_fall():
    pulse = [0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert first_crossing(RAMP, pulse, 0.5, 0, END, rising=True) == pytest.approx(1.5e-6)
    assert first_crossing(RAMP, pulse, 0.5, 0, END, rising=False) == pytest.approx(5.5e-6)
    with pytest.raises(MeasureError):
        first_crossing(RAMP, pulse, 0.5, 6e-6, END, rising=True)


def test_first_crossing_follows_a_moving_level():
    supply = [1.8 - 0.1 * index for index in range(11)]
    output = [1.8 - 0.1 * index if index < 4 else 0.0 for index in range(11)]
    half = [0.5 * level for level in supply]
    falls = first_crossing(RAMP, output, half, 0, END, rising=False)
    assert 3e-6 < falls < 4e-6
    assert value_at_time(RAMP, supply, falls) == pytest.approx(1.8 - 0.1 * falls / 1e-6)


def test_highest_keeps_to_its_window():
    values = [0, 5, 1, 2, 3, 0, 0, 0, 0, 0, 0]
    assert highest(RAMP, values, 2e-6, END) == 3
    assert highest(RAMP, values, 0, END) == 5


def test_monotonic_rise_has_no_fall():
    assert largest_fall_pct(RAMP, [0.06 * index for index in range(11)], 0, END, 0.6) == 0.0


def test_fall_after_the_release_in_percent_of_final():
    values = [-0.07, 0.0, 0.5, 0.3, 0.45, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6]
    assert largest_fall_pct(RAMP, values, 0, END, 0.6) == pytest.approx(0.2 / 0.6 * 100)


def test_the_larger_of_two_falls_in_either_order():
    first_big = [0.0, 0.5, 0.2, 0.5, 0.45, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6]
    first_small = [0.0, 0.5, 0.45, 0.5, 0.2, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6]
    for values in (first_big, first_small):
        assert largest_fall_pct(RAMP, values, 0, END, 0.6) == pytest.approx(50.0)


def test_fall_below_the_starting_share_does_not_count():
    values = [0.05, 0.0, 0.3, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6]
    assert largest_fall_pct(RAMP, values, 0, END, 0.6) == 0.0


@pytest.mark.parametrize("values, final", [([0.01] * 11, 0.6), ([0.3] * 11, 0.0)])
def test_waveform_that_never_rises_or_has_no_final_fails(values, final):
    with pytest.raises(MeasureError):
        largest_fall_pct(RAMP, values, 0, END, final)


# SEARCH READ-OUT
# DONE rises at 100 us and SDO carries the code MSB first, one bit a 10 us period from the next rising edge.

PERIOD = 10e-6
SHIFT_GRID = [index * 0.1e-6 for index in range(4001)]


def search_waves(codes, rises, vdd=1.8):
    done = [0.0] * len(SHIFT_GRID)
    sdo = [0.0] * len(SHIFT_GRID)
    for code, rise in zip(codes, rises):
        for index, time in enumerate(SHIFT_GRID):
            if rise <= time < rise + 8 * PERIOD:
                done[index] = vdd
            bit = int((time - rise - PERIOD) // PERIOD)
            if 0 <= bit < 5 and time >= rise + PERIOD:
                sdo[index] = vdd * ((code >> (4 - bit)) & 1)
    return done, sdo


def test_code_reads_msb_first():
    done, sdo = search_waves([22], [100e-6])
    assert shifted_codes(SHIFT_GRID, done, sdo, 1.8, PERIOD) == [22]


def test_two_searches_read_in_their_order():
    done, sdo = search_waves([9, 22], [50e-6, 250e-6])
    assert shifted_codes(SHIFT_GRID, done, sdo, 1.8, PERIOD) == [9, 22]


def test_no_done_gives_no_code():
    with pytest.raises(MeasureError):
        shifted_codes(SHIFT_GRID, [0.0] * len(SHIFT_GRID), [0.0] * len(SHIFT_GRID), 1.8, PERIOD)


def test_sdo_at_mid_level_is_no_bit():
    done, sdo = search_waves([22], [100e-6])
    sdo = [0.9 if 110e-6 <= time < 160e-6 else level for time, level in zip(SHIFT_GRID, sdo)]
    with pytest.raises(MeasureError):
        shifted_codes(SHIFT_GRID, done, sdo, 1.8, PERIOD)


def test_run_ending_inside_the_shift_out_fails():
    done, sdo = search_waves([22], [380e-6])
    with pytest.raises(MeasureError):
        shifted_codes(SHIFT_GRID, done, sdo, 1.8, PERIOD)


# BEST CODE
# Levels on a binary-exact ladder, so two codes can lie exactly as far from the target.

def test_tie_goes_to_the_lower_code_in_either_order():
    rising = [0.25 + code * 0.0625 for code in range(32)]
    falling = [2.25 - code * 0.0625 for code in range(32)]
    assert nearest_code(rising, 0.25 + 4.5 * 0.0625) == 4
    assert nearest_code(falling, 2.25 - 4.5 * 0.0625) == 4


def test_nearest_code_off_the_tie():
    rising = [0.25 + code * 0.0625 for code in range(32)]
    assert nearest_code(rising, 0.25 + 4.6 * 0.0625) == 5
    assert nearest_code(rising, 0.25 + 4.4 * 0.0625) == 4


# SUPPLY REJECTION

def test_rejection_of_a_known_step():
    assert psrr_db(0.1, 0.001) == pytest.approx(40.0)
    assert psrr_db(0.1, -0.002) == pytest.approx(20 * math.log10(50))


@pytest.mark.parametrize("supply, vref", [(0.1, 0.0), (0.0, 0.001), (0.1, float("nan"))])
def test_rejection_without_a_step_fails(supply, vref):
    with pytest.raises(MeasureError):
        psrr_db(supply, vref)


# START TIME

def test_start_time_is_the_last_point_below_the_share():
    current = [-1e-6, 0.0, 0.1e-6, 0.3e-6, 0.44e-6, 0.46e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6]
    assert start_time(RAMP, current, 0.5e-6) == pytest.approx(4e-6)


def test_dead_loop_reads_as_the_run_length():
    assert start_time(RAMP, [1e-9] * 11, 1e-9) == pytest.approx(END)


def test_start_time_of_a_garbled_current_fails():
    with pytest.raises(MeasureError):
        start_time(RAMP, [0.5e-6] * 10 + [float("nan")], 0.5e-6)


# COMPARATOR DECISIONS

def ramp_decisions(trip, rising, count=40, span=5e-3):
    step = 2 * span / count
    inputs = [(-span + (k + 0.5) * step) * (1 if rising else -1) for k in range(count)]
    return [(value, value > trip) for value in inputs]


def test_rising_trip_lies_between_the_two_decisions():
    trip, changes = trip_point(ramp_decisions(1.1e-3, True), True)
    assert trip == pytest.approx(1.0e-3, abs=1e-12)
    assert changes == 1


def test_falling_trip_of_a_negative_offset():
    trip, changes = trip_point(ramp_decisions(-2.3e-3, False), False)
    assert trip == pytest.approx(-2.375e-3 + 0.125e-3, abs=1e-12)
    assert -2.375e-3 < trip < -2.125e-3
    assert changes == 1


def test_offset_sign_follows_the_trip():
    up, _ = trip_point(ramp_decisions(0.6e-3, True), True)
    down, _ = trip_point(ramp_decisions(0.6e-3, False), False)
    assert (up + down) / 2 == pytest.approx(0.625e-3, abs=0.13e-3)
    up, _ = trip_point(ramp_decisions(-0.6e-3, True), True)
    down, _ = trip_point(ramp_decisions(-0.6e-3, False), False)
    assert (up + down) / 2 == pytest.approx(-0.625e-3, abs=0.13e-3)


def test_first_change_is_taken_and_later_ones_counted():
    decisions = ramp_decisions(0.0, True)
    decisions[25] = (decisions[25][0], False)
    trip, changes = trip_point(decisions, True)
    assert trip == pytest.approx(0.0, abs=1e-12)
    assert changes == 3


def test_ramp_that_never_trips_fails():
    with pytest.raises(MeasureError):
        trip_point(ramp_decisions(9e-3, True), True)


def test_ramp_that_starts_past_the_trip_fails():
    with pytest.raises(MeasureError):
        trip_point(ramp_decisions(-9e-3, True), True)


def test_ramp_in_the_wrong_direction_fails():
    with pytest.raises(MeasureError):
        trip_point(ramp_decisions(0.0, False), True)


def test_decisions_sampled_at_the_edges():
    times = [k * 1e-7 for k in range(201)]
    inputs = [-1e-3 + t * 100.0 for t in times]
    outputs = [1.8 if t > 10.5e-6 else 0.0 for t in times]
    decisions = sampled_decisions(times, inputs, outputs, [5e-6, 10e-6, 15e-6], 2e-8, 3e-6, 1.8)
    assert [high for _, high in decisions] == [False, True, True]
    assert decisions[0][0] == pytest.approx(-1e-3 + (5e-6 - 2e-8) * 100.0, rel=1e-9)


def test_undecided_output_fails():
    times = [k * 1e-7 for k in range(201)]
    with pytest.raises(MeasureError):
        sampled_decisions(times, [0.0] * 201, [0.9] * 201, [5e-6], 2e-8, 3e-6, 1.8)


def test_decision_read_past_the_run_fails():
    times = [k * 1e-7 for k in range(201)]
    with pytest.raises(MeasureError):
        sampled_decisions(times, [0.0] * 201, [0.0] * 201, [19e-6], 2e-8, 3e-6, 1.8)


# RESAMPLING AND HIGH-PASS FIT

def test_resample_follows_the_points():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 2.0, -2.0, 2.0]
    assert resample(times, values, 0.5, 3.0, 0.5) == pytest.approx([1.0, 2.0, 0.0, -2.0, -1.0, 0.0])


def test_resample_outside_the_run_fails():
    with pytest.raises(MeasureError):
        resample([0.0, 1.0], [0.0, 1.0], 0.5, 1.5, 0.1)


def test_resample_garbled_input_fails():
    with pytest.raises(MeasureError):
        resample([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.0, 2.0, 0.5)
    with pytest.raises(MeasureError):
        resample([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0, 0.5)


def test_high_pass_term_decays_from_the_edge():
    step, tau = 1e-6, 2e-6
    response = high_pass_terms(step, [0.0, 0.0, 1.0, 1.0, 1.0], tau)
    decay = math.exp(-step / tau)
    assert response == pytest.approx([0.0, 0.0, 1.0, decay, decay * decay])
    assert high_pass_terms(step, [1.0, 1.0, 0.0, 0.0], tau) == pytest.approx([0.0, 0.0, -1.0, -decay])


def _edge(count=600, at=50, length=10, size=0.2):
    return [min(max(k - at, 0) / length, 1.0) * size for k in range(count)]


@pytest.mark.parametrize("gains", [(0.02, 0.004), (0.004, 0.02), (-0.01, 0.003)])
def test_high_pass_fit_finds_two_terms(gains):
    step = 20e-9
    drive = _edge()
    fast, slow = 0.4e-6, 3.2e-6
    response = [gains[0] * a + gains[1] * b for a, b in
                zip(high_pass_terms(step, drive, fast), high_pass_terms(step, drive, slow))]
    found, taus, rms = high_pass_fit(step, drive, response, [log_grid(0.1e-6, 1.6e-6, 5), log_grid(0.8e-6, 12.8e-6, 5)])
    assert taus == pytest.approx([fast, slow])
    assert found == pytest.approx(list(gains), rel=1e-6)
    assert rms < 1e-9


def test_high_pass_fit_finds_a_falling_term():
    step = 20e-9
    drive = [0.2 - value for value in _edge()]
    response = [0.015 * value for value in high_pass_terms(step, drive, 1e-6)]
    found, taus, _ = high_pass_fit(step, drive, response, [log_grid(0.25e-6, 4e-6, 5)])
    assert taus == pytest.approx([1e-6])
    assert found == pytest.approx([0.015], rel=1e-6)


def test_high_pass_fit_fails_on_a_still_drive_or_bad_input():
    step = 20e-9
    with pytest.raises(MeasureError):
        high_pass_fit(step, [0.1] * 50, [0.0] * 50, [[1e-6]])
    with pytest.raises(MeasureError):
        high_pass_fit(step, _edge(), [0.0] * 10, [[1e-6]])
    with pytest.raises(MeasureError):
        high_pass_fit(step, _edge(), [float("nan")] * 600, [[1e-6]])
    with pytest.raises(MeasureError):
        high_pass_fit(step, _edge(), [0.0] * 600, [[]])


def test_log_grid_spans_its_ends():
    assert log_grid(1.0, 100.0, 3) == pytest.approx([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError):
        log_grid(10.0, 1.0, 3)


# START AND POWER-DOWN TIMES

def test_release_delay_known_answer():
    # 1.5 V of 1.8 V: 8.333 us into a 10 us ramp and 33.33 us into a 40 us ramp, then 5 us and 1 us more.
    rises = [10e-6 * 1.5 / 1.8 + 6e-6, 40e-6 * 1.5 / 1.8 + 4e-6]
    assert release_delay([10e-6, 40e-6], rises, 1.8, 1.5, 1e-6) == pytest.approx(4e-6)
    assert release_delay([40e-6, 10e-6], rises[::-1], 1.8, 1.5, 1e-6) == pytest.approx(4e-6)


def test_release_before_the_start_supply_fails():
    with pytest.raises(MeasureError):
        release_delay([10e-6], [5e-6], 1.8, 1.5, 1e-6)
    with pytest.raises(MeasureError):
        release_delay([10e-6], [20e-6], 1.8, 1.9, 1e-6)
    with pytest.raises(MeasureError):
        release_delay([10e-6, 40e-6], [20e-6], 1.8, 1.5, 1e-6)


def test_fall_tau_known_answer():
    tau = 0.3e-6
    assert fall_tau(tau * math.log(1 / 0.9), tau * math.log(10)) == pytest.approx(tau)
    with pytest.raises(MeasureError):
        fall_tau(2e-6, 1e-6)
    with pytest.raises(MeasureError):
        fall_tau(float("nan"), 1e-6)


def test_load_settle_tau_known_answer():
    # 85 mV down, settled 1 mV down, 6 mV band: 84 mV of decay reach the band after ln(14) tau.
    assert load_settle_tau(-0.085, -0.001, 0.006, 1.5e-6) == pytest.approx(1.5e-6 / math.log(14.0))
    assert load_settle_tau(0.085, 0.001, 0.006, 1.5e-6) == pytest.approx(1.5e-6 / math.log(14.0))
    assert load_settle_tau(-0.045, -0.001, 0.006, 1.5e-6) > 1.5e-6 / math.log(14.0)


def test_load_settle_tau_inside_the_band_fails():
    with pytest.raises(MeasureError):
        load_settle_tau(-0.004, -0.001, 0.006, 1.5e-6)
    with pytest.raises(MeasureError):
        load_settle_tau(-0.09, -0.001, 0.006, float("nan"))
