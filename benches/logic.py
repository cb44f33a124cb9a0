#!/usr/bin/env python3
# Logic bench: controller around the model, reset test on RTL and gates

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import model_fit  # noqa: E402

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")

MODEL = model_fit.MODEL_SOURCES
CLOCK_DELAY = model_fit.MODEL_SOURCES[:2]
GATES = "build/controller/controller_gates.v"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, what):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{what} failed (exit {result.returncode})")
    return result.stdout + result.stderr


def simulate(folder, name, top, sources, defines=()):
    # Compile and run one bench, echo its progress as it runs, and return its figure
    image = os.path.join(folder, f"{name}.vvp")
    print(f"== {name}", flush=True)
    run([IVERILOG, "-g2012", *defines, "-I", folder, "-s", top, "-o", image, *sources], f"compiling {name}")
    figure = None
    finished = False
    process = subprocess.Popen([VVP, "-n", image], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    for line in process.stdout:
        line = line.rstrip("\n")
        match = re.match(r"^(failures|reset_unknowns) = (\d+)$", line)
        if match:
            if figure is not None:
                fail(f"{name} printed its figure twice")
            figure = int(match.group(2))
        elif "$finish called" in line:
            finished = True
        else:
            print(line, flush=True)
    if process.wait() != 0:
        fail(f"running {name} failed (exit {process.returncode})")
    if not finished:
        fail(f"{name} ended without $finish")
    if figure is None:
        fail(f"{name} printed no figure")
    return figure


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    # Write the model's design parameters
    with open(os.path.join(ROOT, "spice", "range_detector.spice")) as source:
        values = model_fit.design_values(source.read())
    model_fit.write_parameters(os.path.join(folder, "model_parameters.svh"), values)

    failures = simulate(folder, "logic_tb", "logic_tb", [*MODEL, "rtl/controller.sv", "tests/logic/logic_tb.sv"])
    unknowns = simulate(folder, "reset_tb", "reset_tb", [*CLOCK_DELAY, "rtl/controller.sv", "tests/logic/reset_tb.sv"])

    # Rebuild the gate netlist if the RTL is newer, then run the reset test on it
    run(["make", "-s", GATES], "synthesis")
    kit = [os.path.join(KIT_VERILOG, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    unknowns += simulate(folder, "reset_gates_tb", "reset_tb", [*CLOCK_DELAY, GATES, *kit, "tests/logic/reset_tb.sv"],
                         ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
