# Known-answer tests of the real-number model

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import model_fit  # noqa: E402

SOURCES = [*model_fit.MODEL_SOURCES, "rtl/controller.sv", "benches/model_tb.sv"]


def build(folder, values):
    model_fit.write_parameters(os.path.join(folder, "model_parameters.svh"), values)
    model = os.path.join(folder, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", model,
                    *[os.path.join(ROOT, path) for path in SOURCES]], check=True)
    return model


def run(model, *arguments):
    result = subprocess.run(["vvp", "-n", model, *arguments], capture_output=True, text=True, check=True)
    print(result.stdout)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    # No switch resistance (Kc of the slow-switching limit), no bottom plate, no drive, no control
    with open(os.path.join(ROOT, "spice", "range_detector.spice")) as source:
        values = model_fit.design_values(source.read())
    for name in ["DRIVE_CHARGE_OUT", "DRIVE_CHARGE_IN"]:
        values[name] = [0.0] * 5
    values.update(BOTTOM_PLATE_RATIO=0.0, CONTROL_OUT=0.0, CONTROL_IN_AT_ZERO=0.0, CONTROL_IN_SLOPE=0.0)
    return build(tmp_path_factory.mktemp("ideal"), values)


@pytest.mark.parametrize("vin, multiplier", [(3.3, 2 / 3), (2.6, 1.0), (1.6, 1.5), (1.3, 2.0), (1.0, 3.0)])
def test_ideal_stage_gives_ideal_efficiency(ideal, vin, multiplier):
    # An ideal stage delivers vout / (M vin) of its input power.
    figures = run(ideal, "+mode=efficiency", f"+vin={vin}")
    expected = 100 * figures["vout_mean"] / (multiplier * vin)
    assert figures["efficiency_pct"] == pytest.approx(expected, abs=0.3)


def test_missing_mode_fails(ideal):
    result = subprocess.run(["vvp", "-n", ideal], capture_output=True, text=True)
    assert result.returncode != 0


def test_ladder_thresholds():
    # Taps of a two-segment ladder meet 0.6 V at 0.6 V times the whole over the part below.
    segments = {"tap3r": 10, "tap3f": 1, "tap2r": 2, "tap2f": 1, "tap1r": 2, "tap1f": 1, "tap0r": 2, "tap0f": 1,
                "top": 10}
    lines = [".subckt range_detector a b"]
    for name, length in segments.items():
        resistor = "Rtop" if name == "top" else f"R{name}"
        lines.append(f"X{resistor} n1 n2 gnd sky130_fd_pr__res_xhigh_po w=0.5 l={length}")
    lines.append(".ends")
    rising, falling = model_fit.ladder_thresholds("\n".join(lines), 0.6)
    assert rising[3] == pytest.approx(0.6 * 30 / 10)
    assert falling[0] == pytest.approx(0.6 * 30 / 20)


def test_ladder_missing_segment_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.ladder_thresholds(".subckt range_detector a b\n.ends\n", 0.6)


def test_stage_fit_known_answer():
    # Kc 1.0 at 1.6 V in ratio 3/2; idle at 1.2 V with 0.5 pC of drive from vout and 0.2 pC from vin
    total = 100e-12
    points = [(vout, total * (1.5 * 1.6 - vout) - 0.5e-12, 0.0) for vout in (1.75, 1.85)]
    plate = 0.01 * 50e-12 * (0.6 ** 2 + 1.2 ** 2)
    idle = (1.2, 1.8, -0.5e-12, 0.2e-12 + plate / 1.2)
    kc, drive_out, drive_in = model_fit.fit_stage("3/2", 1.6, points, idle, 50e-12, 0.01)
    assert kc == pytest.approx(1.0)
    assert drive_out == pytest.approx(0.5e-12)
    assert drive_in == pytest.approx(0.2e-12)
