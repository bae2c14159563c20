import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from stavra_measure import (  # noqa: E402
    MeasureError, box_tempco_ppm, code_bits, fit_polynomial, largest_difference, nearest_code, read_figures,
    netlist_kinds, read_model_points, read_transfer,
    search_done, settle_tau, start_fit, step_error_lsb)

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
    script = Path(__file__).resolve().parent.parent / "benches" / "core_alone.py"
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
    script = Path(__file__).resolve().parent.parent / "benches" / "core_alone.py"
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


def test_printed_taps_give_a_small_error():
    volts = read_figures((CASES / "ladder_taps_good.log").read_text(), ["tap_v"])["tap_v"]
    assert len(volts) == 32
    assert 0 < step_error_lsb(volts) < 0.01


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
    text = (CASES / "model_points_good.log").read_text()
    volts = read_model_points(text, TEMPERATURES)
    assert volts[0] == pytest.approx(0.601566)
    assert volts[TEMPERATURES.index(85)] == pytest.approx(0.601402)
    assert read_model_points(text, TEMPERATURES[::-1]) == volts[::-1]


@pytest.mark.parametrize("case", ["model_points_short.log", "model_points_garbled.log"])
def test_short_or_garbled_model_points_fail(case):
    with pytest.raises(MeasureError):
        read_model_points((CASES / case).read_text(), TEMPERATURES)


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
