# Known-answer tests of the waveform measurements

import filecmp
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MEASURE = os.path.join(ROOT, "python", "measure.py")


def run(bench, case, *options, environment=None):
    command = [sys.executable, MEASURE, bench]
    if case is not None:
        command += ["--file", os.path.join(CASES, case)]
    result = subprocess.run(command + list(options), cwd=ROOT, capture_output=True, text=True,
                            env=environment or os.environ.copy())
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def measured(bench, case, *options):
    result, figures = run(bench, case, *options)
    assert result.returncode == 0, result.stderr
    return figures


def refused(bench, case, *options):
    result, _ = run(bench, case, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# efficiency of 18 pJ out of 26 pJ each period


def test_efficiency_known_ratio():
    figures = measured("efficiency", "efficiency.txt", "--from", "2e-6")
    assert figures["efficiency_pct"] == pytest.approx(100 * 18 / 26, abs=0.01)


def test_efficiency_counts_output_capacitor():
    # edges at 3 us and 23 us, 4.7 nF charged along a straight line by 2.6 mV in 26 us
    start, stop = 1.8 + 0.0026 * 3 / 26, 1.8 + 0.0026 * 23 / 26
    stored = 0.5 * 4.7e-9 * (stop ** 2 - start ** 2)
    figures = measured("efficiency", "efficiency_rising_output.txt", "--from", "2e-6")
    assert figures["efficiency_pct"] == pytest.approx(100 * (180e-12 + stored) / 260e-12, abs=0.01)


def test_efficiency_skips_time_before_from():
    figures = measured("efficiency", "efficiency.txt", "--from", "0")
    assert figures["efficiency_pct"] < 60


# ripple from sawtooth steps


@pytest.mark.parametrize("case", ["ripple_rising.txt", "ripple_falling.txt"])
def test_ripple_largest_step_in_three_periods(case):
    figures = measured("ripple", case, "--from", "25e-6")
    assert figures["ripple_mv"] == pytest.approx(30.0, abs=0.1)


def test_ripple_needs_four_edges():
    assert "too few pulses" in refused("ripple", "ripple_three_edges.txt", "--from", "25e-6")


# droop with the load edges in both orders


@pytest.mark.parametrize("case", ["droop_up_first.txt", "droop_down_first.txt"])
def test_droop_finds_up_step(case):
    figures = measured("droop", case)
    assert figures["droop_mv"] == pytest.approx(17.0, abs=0.05)


def test_droop_without_step_fails():
    assert "no up-step" in refused("droop", "droop_flat_load.txt")


# low input settling


def test_low_input_decay_is_not_settled():
    result, figures = run("low_input", "low_input_decay.txt")
    assert result.returncode == 0, result.stderr
    assert figures["settled"] == 0
    assert "vout_mean" not in figures
    assert figures["vout_slope_mv_per_us"] == pytest.approx(-0.385, abs=0.01)
    assert "not settled" in result.stderr


def test_low_input_settled_mean_and_slope():
    figures = measured("low_input", "low_input_settled.txt")
    assert figures["settled"] == 1
    assert figures["vout_mean"] == pytest.approx(1.766, abs=0.0005)
    assert figures["vout_slope_mv_per_us"] == pytest.approx(0.1, abs=0.005)


def test_low_input_rising_reports_mean():
    figures = measured("low_input", "low_input_rising.txt")
    assert figures["vout_mean"] == pytest.approx(1.74 + 0.4e-3 * 110, abs=0.0005)
    assert figures["vout_slope_mv_per_us"] == pytest.approx(0.4, abs=0.005)


# ramp window means in both orders


@pytest.mark.parametrize("case", ["ramp_dip_first.txt", "ramp_bump_first.txt"])
def test_ramp_window_extremes(case):
    figures = measured("ramp", case)
    assert figures["vout_mean_min"] == pytest.approx(1.75, abs=0.0005)
    assert figures["vout_mean_max"] == pytest.approx(1.86, abs=0.0005)
    assert figures["start_peak_v"] == pytest.approx(1.80, abs=0.0005)


def test_ramp_window_outside_data():
    assert "outside the data" in refused("ramp", "ramp_dip_first.txt", "--stop", "300e-6")


# start-up settling and peak in both orders


@pytest.mark.parametrize("case, settle", [("startup_low_peak_first.txt", 52.0), ("startup_high_peak_first.txt", 51.25)])
def test_startup_settle_and_peak(case, settle):
    figures = measured("startup", case)
    assert figures["settle_us"] == pytest.approx(settle, abs=0.05)
    assert figures["vout_peak"] == pytest.approx(1.95, abs=0.001)


def test_startup_outside_at_end_fails():
    assert "not settled" in refused("startup", "startup_ends_high.txt")


# quiescent current over whole periods


def test_quiescent_mean_current():
    figures = measured("quiescent", "quiescent.txt", "--from", "20e-6")
    assert figures["iin_ua"] == pytest.approx(1.98, abs=0.005)


# damaged and missing input


@pytest.mark.parametrize("case, words", [
    ("truncated.txt", "truncated"),
    ("garbled.txt", "not a number"),
    ("header_only.txt", "fewer than two"),
    ("time_backwards.txt", "goes backwards"),
    ("empty.txt", "empty"),
    ("missing.txt", "not found"),
])
def test_bad_file_fails(case, words):
    assert words in refused("ripple", case, "--from", "25e-6")


def test_repeated_time_point_is_read(tmp_path):
    # ngspice repeats a time point where an XSPICE event falls on it
    lines = open(os.path.join(CASES, "quiescent.txt")).read().splitlines(keepends=True)
    repeated = tmp_path / "quiescent.txt"
    repeated.write_text("".join(lines[:40] + [lines[39]] + lines[40:]))
    result, figures = run("quiescent", None, "--file", str(repeated), "--from", "20e-6")
    assert result.returncode == 0, result.stderr
    assert figures["iin_ua"] == pytest.approx(1.98, abs=0.005)


def test_missing_column_fails():
    assert "no column pin" in refused("efficiency", "ripple_rising.txt")


def test_reads_run_folder(tmp_path):
    shutil.copy(os.path.join(CASES, "quiescent.txt"), tmp_path / "quiescent.txt")
    shutil.copy(os.path.join(CASES, "ngspice_run.log"), tmp_path / "run.log")
    environment = os.environ.copy()
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result, figures = run("quiescent", None, "--from", "20e-6", environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures["iin_ua"] == pytest.approx(1.98, abs=0.005)
    assert "cpu_s_per_clock" in figures


def test_run_folder_without_log_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "quiescent.txt"), tmp_path / "quiescent.txt")
    environment = os.environ.copy()
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result, _ = run("quiescent", None, "--from", "20e-6", environment=environment)
    assert result.returncode != 0
    assert "run.log" in result.stderr


# simulation cost from the ngspice log


def test_cost_per_clock():
    figures = measured("cost", None, "--log", os.path.join(CASES, "ngspice_run.log"), "--simulated", "8e-6")
    assert figures["cpu_s_per_clock"] == pytest.approx(24.5 / 16)


def test_cost_of_cut_off_run_fails():
    words = refused("cost", None, "--log", os.path.join(CASES, "ngspice_cut_off.log"), "--simulated", "8e-6")
    assert "no analysis time" in words


def test_cost_of_missing_log_fails():
    assert "file not found" in refused("cost", None, "--log", os.path.join(CASES, "absent.log"), "--simulated", "8e-6")


def test_run_folder_unset_fails():
    environment = os.environ.copy()
    environment.pop("SIGNOFF_DIR", None)
    result, _ = run("quiescent", None, environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# cases match their generator


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), str(tmp_path)], check=True,
                   capture_output=True)
    names = sorted(name for name in os.listdir(tmp_path) if name.endswith(".txt"))
    assert names == sorted(name for name in os.listdir(CASES) if name.endswith(".txt"))
    for name in names:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


def test_cost_without_simulated_time_fails():
    words = refused("cost", None, "--log", os.path.join(CASES, "ngspice_run.log"))
    assert "simulated time" in words
