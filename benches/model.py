#!/usr/bin/env python3
# Model bench: block runs at the corner, parameter fit, model runs

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import budget  # noqa: E402
import model_fit  # noqa: E402

PERIOD = 1 / budget.Figures().clock

# Clocks in the window of each stage run, an even number for ratio 2/3's pairs
WINDOW_CLOCKS = 4

# Stage runs: the input of each ratio, near the middle of its range, and two held outputs
STAGE_INPUTS = {"2/3": 3.3, "1": 2.6, "3/2": 1.6, "2": 1.3, "3": 1.0}
STAGE_OUTPUTS = [1.75, 1.85]

# Idle stage runs: the output at the trip level and the input at which M vin equals it
IDLE_OUTPUT = budget.Figures().trip_level

# Control runs: the blocks at two inputs with the output held above the trip level
CONTROL_INPUTS = [1.6, 3.0]
CONTROL_OUTPUT = 1.85

# The sign-off's own ngspice settings, with which the kit's models load at every corner
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=7
"""

STAGE_DECK = """* Model fit: power stage with its drivers at a held output
.include {header}
.include {netlist}
.include {logic}
.param vdd={vdd}

* held rails, whose currents are the figures
Vin vin 0 {vin}
Vout vout 0 {vout}

* clock taps from their own supply, so that their current stays out of the figures
.include {clock}
Vclock_supply clock_supply 0 {vout}
Xdelay clock_supply 0 clk clk_buffered clk_dead clk_order clock_delay

* controls: a transfer every clock in the wanted ratio
Vreset reset_source 0 PWL(0 0 300n 0 305n {vout})
Rreset reset_source rst_n 1k
Vabove above 0 0
Vhold hold_source 0 PWL(0 {vmax_start} 200n {vmax_start} 205n 0)
Rhold hold_source hold 1k
Vcode3 code3 0 {code3}
Vcode2 code2 0 {code2}
Vcode1 code1 0 {code1}
Vcode0 code0 0 {code0}

Xcontroller vout 0 clk_buffered clk_dead clk_order rst_n above code0 code1 code2 code3
+ sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sel_vin sel_vout gate_ladder clk_range
+ tap_rising0 tap_rising1 tap_rising2 tap_rising3 controller_logic
Xshifters vout vmax 0 hold sel_vin sel_vout gsel_vin gsel_vout level_shifters
Xstage vin vout 0 vmax hold sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 gsel_vin gsel_vout 0 vmax power_stage

* Trapezoidal integration, because the figures are charges of whole clocks.
.options method=trap
.ic v(vmax)={vmax_start}
.save i(vin) i(vout) v(sw5) v(tap_rising0) v(tap_rising1) v(tap_rising2) v(tap_rising3)
.tran 1n {stop} 0 10n uic

.meas tran charge_in integ i(vin) from={window_start} to={stop}
.meas tran charge_out integ i(vout) from={window_start} to={stop}
.meas tran closed_time integ par('v(sw5) > {half} ? 1 : 0') from={window_start} to={stop}
.meas tran pulse_width trig v(sw5) val={half} rise=2 targ v(sw5) val={half} fall=2
.meas tran taps find par('(v(tap_rising0) > {half}) + (v(tap_rising1) > {half}) + (v(tap_rising2) > {half}) + (v(tap_rising3) > {half})') at={stop}
.end
"""

CONTROL_DECK = """* Model fit: control blocks at a held output
.include {header}
.include {netlist}
.param vdd={vdd}

* held rails, whose currents are the figures
Vin vin 0 {vin}
Vout vout 0 {vout}
Vmax vmax 0 {vmax}

* bench clock and reference
.include {clock}
Vref ref_source 0 0.6
Rref ref_source vref 1k

* blocks that run from vout and vin whatever the load
Xstartup vin vout vmax 0 vref rst_n hold startup
Xdelay vout 0 clk clk_buffered clk_dead clk_order clock_delay
Xregulation vout vref 0 clk clk_dead above regulation
Xrange vin vout vmax 0 vref clk_range gate_ladder tap_rising0 tap_rising1 tap_rising2 tap_rising3
+ code0 code1 code2 code3 range_detector
Xcontroller vout 0 clk_buffered clk_dead clk_order rst_n above code0 code1 code2 code3
+ sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sel_vin sel_vout gate_ladder clk_range
+ tap_rising0 tap_rising1 tap_rising2 tap_rising3 controller

* Trapezoidal integration, because the figures are mean currents.
.options method=trap
.save i(vin) i(vout) i(vmax) v(rst_n)
.tran 1n {stop} 0 10n uic

.meas tran released when v(rst_n)={half} rise=1
.meas tran current_in avg i(vin) from={window_start} to={stop}
.meas tran current_out avg i(vout) from={window_start} to={stop}
.meas tran current_vmax avg i(vmax) from={window_start} to={stop}
.end
"""

TAP_DECK = """* Model fit: clock taps with the controller as their load
.include {header}
.include {netlist}
.param vdd={vdd}
Vout vout 0 {vout}
.include {clock}
Xdelay vout 0 clk clk_buffered clk_dead clk_order clock_delay

* controller held in reset, so that only its clock inputs load the taps
Vreset rst_n 0 0
Vabove above 0 0
Vcode code 0 0
Xcontroller vout 0 clk_buffered clk_dead clk_order rst_n above code code code code
+ sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sel_vin sel_vout gate_ladder clk_range
+ tap_rising0 tap_rising1 tap_rising2 tap_rising3 controller

* A 50 ps step limit, because the order tap follows the dead tap by a few
* nanoseconds, which steps of up to 10 ns can place in one step.
.options method=trap
.save v(clk_buffered) v(clk_dead) v(clk_order)
.tran 50p {stop} 0 50p uic

* the first rising edge of each tap after the falling clock before the last rising clock
.meas tran dead trig v(clk_buffered) val={half} td={after} rise=1 targ v(clk_dead) val={half} td={after} rise=1
.meas tran order trig v(clk_dead) val={half} td={after} rise=1 targ v(clk_order) val={half} td={after} rise=1
.end
"""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def thermometer(ratio, vdd):
    # code bits set above each ratio's index, as the range detector gives them
    index = model_fit.RATIOS.index(ratio)
    return {f"code{k}": vdd if k < 4 - index else 0.0 for k in range(4)}


def simulate(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        fail(f"ngspice failed in {folder}")
    return text


def measure(text, name, folder):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        fail(f"measure {name} found nothing in {folder}/run.log")
    return float(match.group(1))


def stage_run(settings, ratio, vout, vin):
    vdd = float(settings["SIGNOFF_VDD"])
    folder = os.path.join(settings["SIGNOFF_DIR"], f"stage_{ratio.replace('/', '_')}_{vin}_{vout}")
    stop = 8e-6
    deck = STAGE_DECK.format(
        header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
        logic=os.path.join(settings["SIGNOFF_DIR"], "controller_logic.spice"),
        clock=os.path.join(ROOT, "benches", "clock.inc"), vdd=vdd, vin=vin, vout=vout,
        vmax_start=max(vin, vout), stop=stop, window_start=stop - WINDOW_CLOCKS * PERIOD, half=vout / 2,
        **thermometer(ratio, vout))
    text = simulate(folder, deck)
    # Count the transfers in the window from the time S5 is closed
    # With the comparator held low a transfer runs at every clock, except in
    # ratio 2/3, where the controller skips the clock after each transfer.
    transfers = measure(text, "closed_time", folder) / measure(text, "pulse_width", folder)
    expected = WINDOW_CLOCKS // 2 if ratio == "2/3" else WINDOW_CLOCKS
    taps = measure(text, "taps", folder)
    if round(taps) != model_fit.RATIOS.index(ratio) or abs(transfers - expected) > 0.2:
        fail(f"ratio {ratio} at {vin} V and {vout} V ran in ratio index {taps:.0f} with {transfers:.2f} "
             f"transfers in its window, where {expected} were expected")
    return vout, measure(text, "charge_out", folder) / expected, -measure(text, "charge_in", folder) / expected


def control_run(settings, vin):
    vdd = float(settings["SIGNOFF_VDD"])
    folder = os.path.join(settings["SIGNOFF_DIR"], f"control_{vin}")
    stop = 20e-6
    deck = CONTROL_DECK.format(
        header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
        clock=os.path.join(ROOT, "benches", "clock.inc"), vdd=vdd, vin=vin, vout=CONTROL_OUTPUT,
        vmax=max(vin, CONTROL_OUTPUT), stop=stop, window_start=stop - 16 * PERIOD, half=CONTROL_OUTPUT / 2)
    text = simulate(folder, deck)
    released = measure(text, "released", folder)
    if released > stop - 16 * PERIOD:
        fail(f"reset released at {released * 1e6:.2f} us, inside the window")
    current_in = -measure(text, "current_in", folder)
    current_out = -measure(text, "current_out", folder)
    current_vmax = -measure(text, "current_vmax", folder)
    if vin >= CONTROL_OUTPUT:
        current_in += current_vmax
    else:
        current_out += current_vmax
    return vin, current_in, current_out


def tap_run(settings):
    vdd = float(settings["SIGNOFF_VDD"])
    folder = os.path.join(settings["SIGNOFF_DIR"], "taps")
    clocks = 2
    deck = TAP_DECK.format(
        header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
        clock=os.path.join(ROOT, "benches", "clock.inc"), vdd=vdd, vout=CONTROL_OUTPUT,
        stop=clocks * PERIOD + PERIOD / 4, after=(clocks - 0.25) * PERIOD, half=CONTROL_OUTPUT / 2)
    text = simulate(folder, deck)
    dead, order = measure(text, "dead", folder), measure(text, "order", folder)
    if not (0 < dead < PERIOD / 4 and 0 < order < PERIOD / 4):
        fail(f"clock taps at {dead * 1e9:.2f} ns and {order * 1e9:.2f} ns, outside a quarter clock")
    return dead, order


def main():
    settings = environment()
    print(f"model bench at corner {settings['SIGNOFF_CORNER']}, folder {settings['SIGNOFF_DIR']}")
    with open(settings["SIGNOFF_NETLIST"]) as source:
        netlist = source.read()
    with open(os.path.join(ROOT, "spice", "controller_logic.spice")) as source:
        logic = source.read().replace("$ROOT", ROOT)
    with open(os.path.join(settings["SIGNOFF_DIR"], "controller_logic.spice"), "w") as out:
        out.write(logic)

    # Block runs, two at a time
    figures = budget.Figures()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs["taps"] = pool.submit(tap_run, settings)
        for vin in CONTROL_INPUTS:
            jobs[("control", vin)] = pool.submit(control_run, settings, vin)
        for ratio in model_fit.RATIOS:
            for vout in STAGE_OUTPUTS:
                jobs[(ratio, vout)] = pool.submit(stage_run, settings, ratio, vout, STAGE_INPUTS[ratio])
            idle_vin = round(IDLE_OUTPUT / budget.RATIO_VALUES[ratio], 4)
            jobs[(ratio, "idle")] = pool.submit(stage_run, settings, ratio, IDLE_OUTPUT, idle_vin)
        results = {key: job.result() for key, job in jobs.items()}

    # Fit
    plate_ratio = model_fit.bottom_plate_ratio(netlist, figures.flying_capacitance)
    values = model_fit.common_values(figures)
    kc, drive_out, drive_in = [], [], []
    for ratio in model_fit.RATIOS:
        points = [results[(ratio, vout)] for vout in STAGE_OUTPUTS]
        idle = (round(IDLE_OUTPUT / budget.RATIO_VALUES[ratio], 4), *results[(ratio, "idle")])
        fitted = model_fit.fit_stage(ratio, STAGE_INPUTS[ratio], points, idle, figures.flying_capacitance,
                                     plate_ratio)
        kc.append(fitted[0])
        drive_out.append(fitted[1])
        drive_in.append(fitted[2])
        print(f"ratio {ratio}: Kc {fitted[0]:.3f}, drive {fitted[1] * 1e12:.3f} pC from vout and "
              f"{fitted[2] * 1e12:.3f} pC from vin a pulse")
    control = [results[("control", vin)] for vin in CONTROL_INPUTS]
    at_zero, slope = model_fit.fit_control([(vin, current_in) for vin, current_in, *_ in control])
    control_out = sum(current_out for _, _, current_out in control) / len(control)
    rising, falling = model_fit.ladder_thresholds(netlist, figures.trip_level / 3)
    values.update({
        "KC": kc,
        "DRIVE_CHARGE_OUT": drive_out,
        "DRIVE_CHARGE_IN": drive_in,
        "BOTTOM_PLATE_RATIO": plate_ratio,
        "CONTROL_OUT": control_out,
        "CONTROL_IN_AT_ZERO": at_zero,
        "CONTROL_IN_SLOPE": slope,
        "THRESHOLD_RISING": rising,
        "THRESHOLD_FALLING": falling,
        "DEAD_NS": results["taps"][0] * 1e9,
        "ORDER_NS": results["taps"][1] * 1e9,
    })
    print(f"bottom plate ratio {plate_ratio:.4f}, control {control_out * 1e6:.3f} uA from vout, "
          f"{at_zero * 1e6:.3f} uA + {slope * 1e6:.3f} uA/V from vin, clock taps {values['DEAD_NS']:.2f} ns "
          f"and {values['ORDER_NS']:.2f} ns")
    parameters = os.path.join(settings["SIGNOFF_DIR"], "model_parameters.svh")
    model_fit.write_parameters(parameters, values)

    # Model runs
    model = os.path.join(settings["SIGNOFF_DIR"], "model_tb.vvp")
    sources = [os.path.join(ROOT, path)
               for path in [*model_fit.MODEL_SOURCES, "rtl/controller.sv", "benches/model_tb.sv"]]
    iverilog = os.environ.get("IVERILOG", shutil.which("iverilog") or "iverilog")
    vvp = os.environ.get("VVP", shutil.which("vvp") or "vvp")
    subprocess.run([iverilog, "-g2012", "-I", settings["SIGNOFF_DIR"], "-o", model, *sources], check=True)
    for arguments in (["+mode=efficiency", "+vin=1.6"],
                      ["+mode=discharge", "+csv=" + os.path.join(settings["SIGNOFF_DIR"], "discharge.csv")]):
        run = subprocess.run([vvp, "-n", model, *arguments], capture_output=True, text=True)
        sys.stdout.write(run.stdout)
        if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
            sys.stderr.write(run.stderr)
            fail(f"model run {' '.join(arguments)} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
