#!/usr/bin/env python3
"""Characterises the reference's blocks at one corner, writes the parameters of its real-number model,
and compares the model with the transistors over 0 to 70 C."""

import collections
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from measure import (  # noqa: E402
    STUCK_NA,
    VREF1_RANGE,
    MeasureError,
    check_running,
    interpolate,
    read_wrdata,
    settle_time,
    solve,
    window_mean,
)

MODEL = ROOT / "model" / "bgr_model.sv"
DRIVER = ROOT / "model" / "run_bgr_model.sv"

# inner nets that the bench probes; an extracted core keeps only the nets labelled in its layout
PROBES = {"run_v1": "xdut.v1", "run_v2": "xdut.xcore.v2"}

DEFAULT_CODE = 4
OTHER_CODES = (0, 7)
FIT_CELSIUS = (0, 35, 70)
REFERENCE_CELSIUS = 35
SWEEP = trim.SWEEP
SUPPLY_RANGE = (2.8, 4.5)

# the generator as circuits/type_core.py types it out: five diode units against one sink unit, trim
# fingers of 0.325 units a code step on the diode side, and a second pair of ratio 8
DIODE_UNITS = 5
SINK_UNITS = 1
TRIM_UNIT = 0.325
SECOND_RATIO = 8

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

RUN_END = trim.RUN_END

# the start-up time is the settle time after the startup bench's 10 us ramp to 2.8 V, which passes the
# start supply within its first 10 us; the start and stop supply are where the supply current passes
# the running level of 10 nA on a slow ramp up and down, whose charging current stays below 1 nA
START_SUPPLY = 2.8
START_RAMP = 10e-6
START_END = 10e-3
SLOW_RISE = 10e-3
SLOW_HOLD = 15e-3
SLOW_END = 25e-3
SUPPLY_TOLERANCE = trim.SUPPLY_TOLERANCE
SENTINEL = trim.SENTINEL
ICARUS_TIMEOUT_S = 120

Point = collections.namedtuple("Point", "name code celsius vdd")
Ramp = collections.namedtuple("Ramp", "name celsius pwl end")
Run = collections.namedtuple("Run", "name code celsius vdd plot values")
Trace = collections.namedtuple("Trace", "name celsius plot")

SIGNALS = {
    **{name: f"v({net})" for name, net in PROBES.items()},
    "run_vref1": "v(vref1)",
    "run_vref2": "v(vref2)",
    "run_idd": "i(vsup)",
    "run_vdd": "v(vdd)",
}
VALUES = (*SIGNALS, "run_end")
TRACE_SIGNALS = ("v(vdd)", "v(vref1)", "i(vsup)")

PARAMETERS = (
    "corner_supply",
    "reference_celsius",
    "default_code",
    "veb_at_reference",
    "veb_slope",
    "veb_curvature",
    "diode_units",
    "sink_units",
    "second_ratio",
    "trim_unit",
    "ideality_at_reference",
    "ideality_slope",
    "ideality_curvature",
    "gain_error_at_reference",
    "gain_error_slope",
    "gain_error_trim",
    "line_gain",
    "shift_at_reference",
    "shift_slope",
    "shift_curvature",
    "start_supply",
    "stop_supply",
    "start_time",
)

SETTINGS = ("corner_supply", "reference_celsius", "default_code", "diode_units", "sink_units", "second_ratio")
START_UP = ("start_supply", "stop_supply", "start_time")
FITTED = [name for name in PARAMETERS if name not in SETTINGS + START_UP]

RUN_LINE = re.compile(r"model: run name=(\S+) code=(\S+) celsius=(\S+) vdd=(\S+) plot=(\S+)")
RAMP_LINE = re.compile(r"model: ramp name=(\S+) celsius=(\S+) plot=(\S+)")
STOP_LINE = re.compile(r"model: stop, (.*)")
MODEL_LINE = re.compile(r"model: celsius=(\S+) vref1=(\S+) vref2=(\S+)")
PARAMETER_LINE = re.compile(r"localparam real ([A-Z_]+) = (\S+);")


def second_supply(vdd):
    low, high = SUPPLY_RANGE
    return low if vdd - low > high - vdd else high


def plan(vdd, corner_celsius):
    slow = f"0 0 {SLOW_RISE:g} {START_SUPPLY:g} {SLOW_HOLD:g} {START_SUPPLY:g} {SLOW_END:g} 0"
    steps = [
        Ramp("slow", corner_celsius, slow, SLOW_END),
        Ramp("start", corner_celsius, f"0 0 {START_RAMP:g} {START_SUPPLY:g}", START_END),
    ]
    steps += [Point("fit", DEFAULT_CODE, celsius, vdd) for celsius in FIT_CELSIUS]
    steps += [Point("code", code, REFERENCE_CELSIUS, vdd) for code in OTHER_CODES]
    steps.append(Point("line", DEFAULT_CODE, REFERENCE_CELSIUS, second_supply(vdd)))
    steps += [Point("sweep", DEFAULT_CODE, celsius, vdd) for celsius in SWEEP]
    return steps


def describe(step):
    if isinstance(step, (Ramp, Trace)):
        return f"{step.name} ramp at {step.celsius:g} C"
    return f"{step.name} run at code {step.code}, {step.celsius:g} C, {step.vdd:g} V"


def code_lines(code):
    lines = []
    for bit in trim.BITS:
        high = code >> bit & 1
        lines.append(f"alter rth{bit} = {'10e3' if high else '1e15'}")
        lines.append(f"alter rtl{bit} = {'1e15' if high else '10e3'}")
    return lines


# a measure that finds nothing leaves its vector as it was, so each one is primed with a sentinel
def point_lines(point):
    lines = [
        f"* {describe(point)}",
        *code_lines(point.code),
        f"alter @vsup[pwl] = [ 0 0 100u {point.vdd:g} ]",
        f"option temp={point.celsius:g}",
        f"tran 5u {RUN_END:g}",
    ]
    for name, signal in SIGNALS.items():
        lines.append(f"let {name} = {'1e30' if name == 'run_idd' else '-1e30'}")
        lines.append(f"meas tran {name} avg {signal} from={RUN_END - 1e-3:g} to={RUN_END:g}")
    found = " | ".join(f"{name} > 1e29" if name == "run_idd" else f"{name} < -1e29" for name in SIGNALS)
    lines += [
        "let run_end = time[length(time) - 1]",
        f'echo "model: run name={point.name} code={point.code} celsius={point.celsius:g} vdd={point.vdd:g}'
        ' plot=$curplot"',
        f"print {' '.join(VALUES)}",
        f"if {found}",
        f'  echo "model: stop, a measure found nothing in the {describe(point)}"',
        "  quit 1",
        "end",
        "",
    ]
    return lines


def ramp_lines(ramp):
    return [
        f"* {describe(ramp)}",
        *code_lines(DEFAULT_CODE),
        f"alter @vsup[pwl] = [ {ramp.pwl} ]",
        f"option temp={ramp.celsius:g}",
        f"tran 5u {ramp.end:g}",
        f'echo "model: ramp name={ramp.name} celsius={ramp.celsius:g} plot=$curplot"',
        f"wrdata ramp_{ramp.name}.txt {' '.join(TRACE_SIGNALS)}",
        "",
    ]


def build_deck(header, netlist, loads, top, steps):
    control = [
        ".control",
        f"save {' '.join(sorted(set(SIGNALS.values()) | set(TRACE_SIGNALS)))}",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        *(f"let {name} = 0" for name in VALUES),
        "",
    ]
    for step in steps:
        control += ramp_lines(step) if isinstance(step, Ramp) else point_lines(step)
    control += ['echo "model: done"', ".endc"]
    title = "model: block figures, start-up and VREF1 over temperature at one corner"
    return trim.corner_deck(title, header, netlist, loads, top, "\n".join(control))


def parse_log(text):
    lines = [line.strip() for line in text.split("\n")]
    steps, done, index = [], False, 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.startswith("model: "):
            continue
        if done:
            raise MeasureError(f"a line after the end of the runs: '{line}'")
        if match := RUN_LINE.fullmatch(line):
            name = match[1]
            code = trim.integer(match[2], f"code of a {name} run")
            celsius = trim.number(match[3], f"temperature of a {name} run")
            vdd = trim.number(match[4], f"supply of a {name} run")
            where = describe(Point(name, code, celsius, vdd))
            values = {}
            for value_name in VALUES:
                while index < len(lines) and not lines[index]:
                    index += 1
                value = trim.VALUE_LINE.fullmatch(lines[index]) if index < len(lines) else None
                if not value or value[1] != value_name:
                    raise MeasureError(f"the {where} has no line '{value_name} = ...'")
                values[value_name] = trim.number(value[2], f"{value_name} of the {where}")
                index += 1
            steps.append(Run(name, code, celsius, vdd, match[5], values))
        elif match := RAMP_LINE.fullmatch(line):
            steps.append(Trace(match[1], trim.number(match[2], f"temperature of the {match[1]} ramp"), match[3]))
        elif match := STOP_LINE.fullmatch(line):
            raise MeasureError(f"ngspice stopped: {match[1]}")
        elif line == "model: done":
            done = True
        else:
            raise MeasureError(f"unparsed line '{line}'")
    if not done:
        raise MeasureError("the log ends before the last run is done")
    return steps


def check_run(run):
    where = f"the {describe(run)}"
    values = run.values
    if any(abs(value) >= SENTINEL for value in values.values()):
        raise MeasureError(f"{where}: a measure found nothing")
    if not values["run_end"] >= RUN_END * (1 - 1e-4):
        raise MeasureError(f"{where}: ends at {values['run_end']:g} s, before {RUN_END:g} s")
    idd_na = -values["run_idd"] * 1e9
    if not idd_na >= STUCK_NA:
        raise MeasureError(f"stuck: {where} draws {idd_na:.4g} nA over the last ms, below {STUCK_NA:g} nA")
    if not abs(values["run_vdd"] - run.vdd) <= SUPPLY_TOLERANCE:
        raise MeasureError(f"{where}: the supply is {values['run_vdd']:.4g} V, not {run.vdd:g} V")


def check_steps(steps, expected):
    found = [describe(step) for step in steps]
    wanted = [describe(step) for step in expected]
    if found != wanted:
        missing = [item for item in wanted if item not in found] or ["none"]
        extra = [item for item in found if item not in wanted] or ["none"]
        raise MeasureError(
            f"the log's runs are not the planned ones: missing {'; '.join(missing)}; not planned {'; '.join(extra)}"
        )
    plots = [step.plot for step in steps]
    if len(set(plots)) != len(plots):
        raise MeasureError("two runs share a plot, so a tran made no new one")
    for step in steps:
        if isinstance(step, Run):
            check_run(step)


def crossing(time, values, level, rising, start, stop):
    """First time in start..stop at which values pass level, upwards or downwards."""
    for index in range(1, len(time)):
        if not start <= time[index] <= stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    direction = "rises" if rising else "falls"
    raise MeasureError(f"the supply current never {direction} through {level:g} nA from {start:g} to {stop:g} s")


def start_figures(slow, start):
    """Start and stop supply from the slow ramp up and down, start-up time from the fast ramp."""
    time, vdd = slow["time"], slow["v(vdd)"]
    current = [-value * 1e9 for value in slow["i(vsup)"]]
    if not time[-1] >= SLOW_END * (1 - 1e-4):
        raise MeasureError(f"the slow ramp ends at {time[-1]:g} s, before {SLOW_END:g} s")
    held = -window_mean(time, slow["i(vsup)"], SLOW_HOLD - 1e-3, SLOW_HOLD) * 1e9
    check_running(held, "the ms before the supply falls")
    rise = crossing(time, current, STUCK_NA, True, 0, SLOW_RISE)
    fall = crossing(time, current, STUCK_NA, False, SLOW_HOLD, SLOW_END)
    if any(value >= STUCK_NA for moment, value in zip(time, current) if moment > fall):
        raise MeasureError("the supply current rises again to the running level after it fell")
    start_v, stop_v = interpolate(time, vdd, rise), interpolate(time, vdd, fall)
    if not stop_v < start_v < START_SUPPLY:
        raise MeasureError(
            f"the reference starts at {start_v:.4g} V and stops at {stop_v:.4g} V,"
            f" which is no hysteresis below {START_SUPPLY:g} V"
        )

    time, vref1 = start["time"], start["v(vref1)"]
    if not time[-1] >= START_END * (1 - 1e-4):
        raise MeasureError(f"the start-up ramp ends at {time[-1]:g} s, before {START_END:g} s")
    check_running(-window_mean(time, start["i(vsup)"], time[-1] - 1e-3, time[-1]) * 1e9)
    final = window_mean(time, vref1, time[-1] - 1e-3, time[-1])
    if not VREF1_RANGE[0] <= final <= VREF1_RANGE[1]:
        raise MeasureError(
            f"after the start-up ramp VREF1 ends at {final:.4g} V, outside {VREF1_RANGE[0]} to {VREF1_RANGE[1]} V"
        )
    return {"start_supply": start_v, "stop_supply": stop_v, "start_time": settle_time(time, vref1, final)}


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def ratio(code, trim_unit):
    return SECOND_RATIO * (DIODE_UNITS + trim_unit * code) / SINK_UNITS


def polynomial(x, y, degree):
    """Least-squares coefficients, lowest power first."""
    if len(x) != len(y) or len(x) <= degree:
        raise MeasureError(f"a fit of degree {degree} needs more than {degree} points, each with one value")
    size = degree + 1
    normal = [[sum(xi ** (i + j) for xi in x) for j in range(size)] for i in range(size)]
    right = [sum(yi * xi**i for xi, yi in zip(x, y)) for i in range(size)]
    return solve(normal, right)


def golden_section(function, low, high, tolerance=1e-10):
    """Minimum of a function with a single minimum in low..high."""
    share = (math.sqrt(5) - 1) / 2
    while high - low > tolerance:
        left, right = high - share * (high - low), low + share * (high - low)
        if function(left) < function(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def vptat(run):
    return run.values["run_v2"] - run.values["run_v1"]


def gain_error(run):
    return (run.values["run_vref1"] - run.values["run_v1"]) / (4 * vptat(run)) - 1


def fit(runs, vdd):
    """Model parameters from the fit, code and line runs."""
    found = {(run.name, run.code, run.celsius): run for run in runs}

    def take(name, code, celsius):
        if (name, code, celsius) not in found:
            raise MeasureError(f"the fit has no {name} run at code {code}, {celsius:g} C")
        return found[(name, code, celsius)]

    fits = [take("fit", DEFAULT_CODE, celsius) for celsius in FIT_CELSIUS]
    middle = take("fit", DEFAULT_CODE, REFERENCE_CELSIUS)
    codes = [take("code", code, REFERENCE_CELSIUS) for code in OTHER_CODES]
    line = take("line", DEFAULT_CODE, REFERENCE_CELSIUS)
    offsets = [celsius - REFERENCE_CELSIUS for celsius in FIT_CELSIUS]
    if any(not vptat(run) > 0 for run in [*fits, *codes]):
        raise MeasureError("V2 - V1 is not positive in every fit run")
    if line.vdd == vdd:
        raise MeasureError("the line run is at the corner's supply")

    # trim unit from the other codes' steps against the default code's, at one temperature
    def misfit(unit):
        base = math.log(ratio(DEFAULT_CODE, unit))
        return sum((math.log(ratio(run.code, unit)) / base - vptat(run) / vptat(middle)) ** 2 for run in codes)

    low, high = TRIM_UNIT / 4, TRIM_UNIT * 4
    unit = golden_section(misfit, low, high)
    if not low * 1.001 < unit < high * 0.999:
        raise MeasureError(f"the trim unit's fit ends at {unit:.4g}, the edge of {low:g} to {high:g}")
    default_log = math.log(ratio(DEFAULT_CODE, unit))

    veb = polynomial(offsets, [run.values["run_v1"] for run in fits], 2)
    ideality = polynomial(offsets, [vptat(run) / (thermal_voltage(run.celsius) * default_log) for run in fits], 2)
    gain = polynomial(offsets, [gain_error(run) for run in fits], 1)
    logs = [math.log(ratio(run.code, unit)) - default_log for run in codes]
    gain_trim = sum(log * (gain_error(run) - gain[0]) for log, run in zip(logs, codes)) / sum(log**2 for log in logs)
    shift = polynomial(offsets, [run.values["run_vref2"] - run.values["run_vref1"] for run in fits], 2)
    line_gain = (line.values["run_vref1"] - middle.values["run_vref1"]) / (line.vdd - middle.vdd)
    return {
        "corner_supply": vdd,
        "reference_celsius": REFERENCE_CELSIUS,
        "default_code": DEFAULT_CODE,
        "veb_at_reference": veb[0],
        "veb_slope": veb[1],
        "veb_curvature": veb[2],
        "diode_units": DIODE_UNITS,
        "sink_units": SINK_UNITS,
        "second_ratio": SECOND_RATIO,
        "trim_unit": unit,
        "ideality_at_reference": ideality[0],
        "ideality_slope": ideality[1],
        "ideality_curvature": ideality[2],
        "gain_error_at_reference": gain[0],
        "gain_error_slope": gain[1],
        "gain_error_trim": gain_trim,
        "line_gain": line_gain,
        "shift_at_reference": shift[0],
        "shift_slope": shift[1],
        "shift_curvature": shift[2],
    }


def predict(parameters, celsius, vdd, code):
    """VREF1 and VREF2 of the running model, by the equations of model/bgr_model.sv."""
    p = parameters
    offset = celsius - p["reference_celsius"]
    veb = p["veb_at_reference"] + p["veb_slope"] * offset + p["veb_curvature"] * offset**2
    ideality = p["ideality_at_reference"] + p["ideality_slope"] * offset + p["ideality_curvature"] * offset**2
    units = p["second_ratio"] / p["sink_units"]
    ratio_now = units * (p["diode_units"] + p["trim_unit"] * code)
    default_ratio = units * (p["diode_units"] + p["trim_unit"] * p["default_code"])
    step = ideality * thermal_voltage(celsius) * math.log(ratio_now)
    error = (
        p["gain_error_at_reference"]
        + p["gain_error_slope"] * offset
        + p["gain_error_trim"] * math.log(ratio_now / default_ratio)
    )
    vref1 = veb + 4 * step * (1 + error) + p["line_gain"] * (vdd - p["corner_supply"])
    shift = p["shift_at_reference"] + p["shift_slope"] * offset + p["shift_curvature"] * offset**2
    return vref1, vref1 + shift


def largest_error(model, transistors):
    """Largest |model - transistors| over the temperatures, which must be the same in both."""
    if not transistors:
        raise MeasureError("no transistor values to compare with")
    if sorted(model) != sorted(transistors):
        raise MeasureError(f"the model ran at {sorted(model)} C, the transistors at {sorted(transistors)} C")
    return max(abs(model[celsius] - transistors[celsius]) for celsius in transistors)


def parameter_text(parameters, corner):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"// generated by model/characterise.py, the model bench of signoff/bgr.toml, at {corner}; do not edit"]
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"localparam real {name.upper()} = {value!r};")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    values = {}
    for line in text.split("\n")[1:]:
        if not line.strip():
            continue
        match = PARAMETER_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"unparsed parameter line '{line}'")
        values[match[1].lower()] = trim.number(match[2], match[1])
    return values


def tool(command, what, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} ran longer than {ICARUS_TIMEOUT_S} s") from None
    if done.returncode != 0:
        detail = (done.stderr.strip() or done.stdout.strip()).split("\n")[-1]
        raise MeasureError(f"{what} exited with code {done.returncode}: {detail}")
    return done.stdout + done.stderr


def run_model(folder, parameters_path, vdd, code, temperatures):
    """Model VREF1 and VREF2 at each temperature, from Icarus."""
    compiled = folder / "bgr_model.vvp"
    for path in (MODEL, DRIVER):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    tool(
        ["iverilog", "-g2012", f'-DBGR_PARAMS="{parameters_path}"', "-o", str(compiled), str(MODEL), str(DRIVER)],
        "iverilog",
        folder,
    )
    plusargs = [f"+vdd={vdd!r}", f"+code={code}", f"+count={len(temperatures)}"]
    plusargs += [f"+celsius{index}={celsius!r}" for index, celsius in enumerate(temperatures)]
    output = tool(["vvp", "-n", str(compiled), *plusargs], "vvp", folder)
    (folder / "bgr_model.log").write_text(output)
    return parse_model(output, temperatures)


def parse_model(text, temperatures):
    values, done = {}, False
    for line in text.split("\n"):
        line = line.strip()
        if not line:
            continue
        if done:
            raise MeasureError(f"vvp: a line after the end: '{line}'")
        if match := MODEL_LINE.fullmatch(line):
            celsius = trim.number(match[1], "model temperature")
            values[celsius] = (
                trim.number(match[2], f"model VREF1 at {celsius:g} C"),
                trim.number(match[3], f"model VREF2 at {celsius:g} C"),
            )
        elif line == "model: done":
            done = True
        else:
            raise MeasureError(f"vvp: unparsed line '{line}'")
    if not done:
        raise MeasureError("vvp: the output ends before the model is done")
    if sorted(values) != sorted(float(celsius) for celsius in temperatures):
        raise MeasureError(f"vvp: the model ran at {sorted(values)} C, not at {list(temperatures)} C")
    return values


def bench(environ, simulate=trim.run_ngspice, model=run_model):
    folder = pathlib.Path(trim.required(environ, "SIGNOFF_DIR")).resolve()
    header = trim.existing(environ, "SIGNOFF_HEADER")
    netlist = trim.existing(environ, "SIGNOFF_NETLIST")
    corner = trim.required(environ, "SIGNOFF_CORNER")
    vdd = trim.number(trim.required(environ, "SIGNOFF_VDD"), "$SIGNOFF_VDD")
    celsius = trim.number(trim.required(environ, "SIGNOFF_TEMP"), "$SIGNOFF_TEMP")
    for path in (trim.TOP, trim.LOADS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if not folder.is_dir():
        raise MeasureError(f"$SIGNOFF_DIR: {folder} is no folder")

    expected = plan(vdd, celsius)
    deck = folder / "model.sp"
    deck.write_text(build_deck(header, netlist, trim.LOADS, trim.top_block(trim.TOP.read_text()), expected))
    returncode, stdout, stderr = simulate(deck)
    stops = [match[1] for match in map(STOP_LINE.fullmatch, stdout.split("\n")) if match]
    if stops:
        raise MeasureError(f"ngspice stopped: {stops[0]}")
    errors = trim.ngspice_errors(stdout + "\n" + stderr)
    if errors:
        raise MeasureError(f"ngspice: {'; '.join(errors[:3])}")
    if returncode != 0:
        raise MeasureError(f"ngspice exited with code {returncode}")
    steps = parse_log(stdout)
    check_steps(steps, expected)
    trim.check_temperatures(stdout, steps)

    ramps = [step for step in steps if isinstance(step, Trace)]
    traces = {ramp.name: read_wrdata(folder / f"ramp_{ramp.name}.txt", TRACE_SIGNALS) for ramp in ramps}
    runs = [step for step in steps if isinstance(step, Run)]
    parameters = fit(runs, vdd)
    parameters.update(start_figures(traces["slow"], traces["start"]))
    parameters_path = folder / f"bgr_params_{corner}.svh"
    parameters_path.write_text(parameter_text(parameters, corner))

    sweep = {run.celsius: run.values["run_vref1"] for run in runs if run.name == "sweep"}
    modelled = model(folder, parameters_path, vdd, DEFAULT_CODE, SWEEP)
    fitted = {celsius: predict(parameters, celsius, vdd, DEFAULT_CODE)[0] for celsius in sweep}
    others = [
        abs(predict(parameters, run.celsius, vdd, run.code)[0] - run.values["run_vref1"])
        for run in runs
        if run.name == "code"
    ]
    figures = {
        "vref1_err_mv": largest_error({celsius: values[0] for celsius, values in modelled.items()}, sweep) * 1e3,
        "fit_err_mv": largest_error(fitted, sweep) * 1e3,
        "code_err_mv": max(others) * 1e3,
        "start_supply_v": parameters["start_supply"],
        "stop_supply_v": parameters["stop_supply"],
        "start_time_ms": parameters["start_time"] * 1e3,
    }
    figures.update((name, parameters[name]) for name in FITTED)
    return figures


def main(environ=None, simulate=trim.run_ngspice, model=run_model, out=sys.stdout, err=sys.stderr):
    try:
        figures = bench(os.environ if environ is None else environ, simulate, model)
    except MeasureError as error:
        print(f"model: {error}", file=err)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
