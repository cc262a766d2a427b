#!/usr/bin/env python3
"""Characterises the reference's blocks at one corner, writes the parameters of its real-number model,
and compares the model with the transistors at points that the fit did not use."""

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
CODES = tuple(range(8))
FIT_CELSIUS = (0, 35, 70)
REFERENCE_CELSIUS = 35
SUPPLY_RANGE = (2.8, 4.5)

# held-out temperatures between the fit points, taken in pairs of one below and one above 35 C
CHECK_PAIRS = ((10, 60), (25, 45))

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
READ_WINDOW = 1e-3

# test mode as the tester runs it: VTEST is held at the first level from power-up, then moved to the
# second, and each level is read over the last part of its hold
TEST_START = trim.NULL_START
TEST_HOLD = trim.LEVEL_HOLD
TEST_READ = trim.READ_WINDOW
TEST_END = TEST_START + TEST_HOLD
TEST_LEVELS = (-2e-3, 2e-3)
LEVEL_TOLERANCE = 1e-6

# ngspice puts about six digits of a vector into an alter, so each level is rounded to 10 uV first
LEVEL_RESOLUTION = trim.LEVEL_RESOLUTION

# the start-up time is the settle time after the startup bench's 10 us ramp to 2.8 V, which passes the
# start supply within its first 10 us; the start and stop supply are where VREF1 passes half its level
# at 2.8 V on a slow ramp up and down, because the rail's default and its capacitors draw more than the
# running current at supplies where the reference itself is still off
START_SUPPLY = 2.8
START_RAMP = 10e-6
START_END = 10e-3
START_SHARE = 0.5
SLOW_RISE = 10e-3
SLOW_HOLD = 15e-3
SLOW_END = 25e-3
SUPPLY_TOLERANCE = trim.SUPPLY_TOLERANCE
SENTINEL = trim.SENTINEL
ICARUS_TIMEOUT_S = 120

Point = collections.namedtuple("Point", "name code celsius vdd test")
Ramp = collections.namedtuple("Ramp", "name celsius pwl end")
Run = collections.namedtuple("Run", "name code celsius vdd test step plot values")
Trace = collections.namedtuple("Trace", "name celsius plot")

SIGNALS = {
    **{name: f"v({net})" for name, net in PROBES.items()},
    "run_vref1": "v(vref1)",
    "run_vref2": "v(vref2)",
    "run_vref2r": "v(vref2r)",
    "run_vtest": "v(vtest)",
    "run_idd": "i(vsup)",
    "run_vdd": "v(vdd)",
}
VALUES = (*SIGNALS, "run_level", "run_end")
VECTORS = (*VALUES, "application_vref1", "test_level")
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
    "follower_gain",
    "test_threshold",
    "test_shift_at_reference",
    "test_shift_slope",
    "test_shift_curvature",
    "test_gain_at_reference",
    "test_gain_slope",
    "null_offset_at_reference",
    "null_offset_slope",
    "start_supply",
    "stop_supply",
    "start_time",
)

SETTINGS = ("corner_supply", "reference_celsius", "default_code", "diode_units", "sink_units", "second_ratio")
START_UP = ("start_supply", "stop_supply", "start_time")
FITTED = [name for name in PARAMETERS if name not in SETTINGS + START_UP]

RUN_LINE = re.compile(r"model: run name=(\S+) code=(\S+) celsius=(\S+) vdd=(\S+) test=(\S+) step=(\S+) plot=(\S+)")
RAMP_LINE = re.compile(r"model: ramp name=(\S+) celsius=(\S+) plot=(\S+)")
STOP_LINE = re.compile(r"model: stop, (.*)")
MODEL_LINE = re.compile(
    r"model: point=(\S+) vdd=(\S+) code=(\S+) celsius=(\S+) vtest=(\S+) vref1=(\S+) vref2=(\S+) vref2r=(\S+)"
)
PARAMETER_LINE = re.compile(r"localparam real ([A-Z_]+) = (\S+);")


def second_supply(vdd):
    low, high = SUPPLY_RANGE
    return low if vdd - low > high - vdd else high


def check_points():
    """Every code at both ends of the supply range, once below and once above 35 C, and in test mode at
    one of the two."""
    points = []
    for side, vdd in enumerate(SUPPLY_RANGE):
        for code in CODES:
            pair = CHECK_PAIRS[(code + side) % 2]
            tested = pair[(code // 2 + side) % 2]
            for celsius in pair:
                points.append(Point("check", code, celsius, vdd, False))
                if celsius == tested:
                    points.append(Point("check_test", code, celsius, vdd, True))
    return points


def plan(vdd, corner_celsius):
    slow = f"0 0 {SLOW_RISE:g} {START_SUPPLY:g} {SLOW_HOLD:g} {START_SUPPLY:g} {SLOW_END:g} 0"
    steps = [
        Ramp("slow", corner_celsius, slow, SLOW_END),
        Ramp("start", corner_celsius, f"0 0 {START_RAMP:g} {START_SUPPLY:g}", START_END),
    ]
    for celsius in FIT_CELSIUS:
        steps.append(Point("fit", DEFAULT_CODE, celsius, vdd, False))
        steps.append(Point("test", DEFAULT_CODE, celsius, vdd, True))
    steps += [Point("code", code, REFERENCE_CELSIUS, vdd, False) for code in OTHER_CODES]
    steps.append(Point("line", DEFAULT_CODE, REFERENCE_CELSIUS, second_supply(vdd), False))
    return steps + check_points()


def levels(point):
    """The records that a step leaves in the log: one per ramp or application run, one per test level."""
    if isinstance(point, Point) and point.test:
        return [(point, step) for step in range(len(TEST_LEVELS))]
    return [(point, 0)]


def describe(step, level=0):
    if isinstance(step, (Ramp, Trace)):
        return f"{step.name} ramp at {step.celsius:g} C"
    where = f"{step.name} run at code {step.code}, {step.celsius:g} C, {step.vdd:g} V"
    return f"{where}, level {level}" if step.test else where


def code_lines(code):
    lines = []
    for bit in trim.BITS:
        high = code >> bit & 1
        lines.append(f"alter rth{bit} = {'10e3' if high else '1e15'}")
        lines.append(f"alter rtl{bit} = {'1e15' if high else '10e3'}")
    return lines


def setup_lines(code, celsius, pwl, vtest):
    """A fresh start for each power-up. The reset keeps a paused tran from leaving a breakpoint in the
    past, and it undoes every alter, so the pins, the supply and VTEST are set again after it."""
    return [
        "reset",
        f"option temp={celsius:g}",
        *code_lines(code),
        f"alter @vsup[pwl] = [ {pwl} ]",
        f"alter vt dc = {vtest}",
        "delete all",
    ]


def read_lines(point, level, start, stop):
    lines = []
    for name, signal in SIGNALS.items():
        lines += trim.measured(name, signal, f"{start:g}", f"{stop:g}")
    return lines + [
        "let run_end = time[length(time) - 1]",
        f'echo "model: run name={point.name} code={point.code} celsius={point.celsius:g} vdd={point.vdd:g}'
        f' test={int(point.test)} step={level} plot=$curplot"',
        f"print {' '.join(VALUES)}",
        f"if {trim.found_nothing(SIGNALS)}",
        f'  echo "model: stop, a measure found nothing in the {describe(point, level)}"',
        "  quit 1",
        "end",
    ]


def level_line(offset):
    shifted = f"application_vref1 {'-' if offset < 0 else '+'} {abs(offset)!r}"
    return f"let test_level = floor(({shifted}) / {LEVEL_RESOLUTION:g} + 0.5) * {LEVEL_RESOLUTION:g}"


def point_lines(point):
    pwl = f"0 0 100u {point.vdd:g}"
    if not point.test:
        return [
            f"* {describe(point)}",
            *setup_lines(point.code, point.celsius, pwl, 0),
            f"tran 5u {RUN_END:g}",
            "let run_level = 0",
            *read_lines(point, 0, RUN_END - READ_WINDOW, RUN_END),
            "let application_vref1 = run_vref1",
            "",
        ]

    # the levels lie about the application's VREF1 at the same point, from the run just before
    first, second = TEST_LEVELS
    return [
        f"* {describe(point)}",
        level_line(first),
        *setup_lines(point.code, point.celsius, pwl, "$&test_level"),
        f"stop when time = {TEST_START:g}",
        f"tran 5u {TEST_END:g}",
        "let run_level = test_level",
        *read_lines(point, 0, TEST_START - TEST_READ, TEST_START),
        level_line(second),
        "alter vt dc = $&test_level",
        "delete all",
        "resume",
        "let run_level = test_level",
        *read_lines(point, 1, TEST_END - TEST_READ, TEST_END),
        "",
    ]


def ramp_lines(ramp):
    return [
        f"* {describe(ramp)}",
        *setup_lines(DEFAULT_CODE, ramp.celsius, ramp.pwl, 0),
        f"tran 5u {ramp.end:g}",
        f'echo "model: ramp name={ramp.name} celsius={ramp.celsius:g} plot=$curplot"',
        f"wrdata ramp_{ramp.name}.txt {' '.join(TRACE_SIGNALS)}",
        "",
    ]


def build_deck(header, netlist, loads, top, steps):
    # every tran opens a plot of its own, so the vectors that outlive a run are made before the first
    # one: they stay in the const plot, and let updates them there
    control = [
        ".control",
        f"save {' '.join(sorted(set(SIGNALS.values()) | set(TRACE_SIGNALS)))}",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        *(f"let {name} = 0" for name in VECTORS),
        "",
    ]
    for step in steps:
        control += ramp_lines(step) if isinstance(step, Ramp) else point_lines(step)
    control += ['echo "model: done"', ".endc"]
    title = "model: block figures, start-up, and the outputs at held-out points at one corner"
    return trim.corner_deck(title, header, netlist, loads, top, trim.FIXTURE, "\n".join(control))


def flag(text, what):
    value = trim.integer(text, what)
    if value not in (0, 1):
        raise MeasureError(f"{what}: '{text}' is neither 0 nor 1")
    return bool(value)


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
            test = flag(match[5], f"mode of a {name} run")
            step = trim.integer(match[6], f"level of a {name} run")
            where = f"the {describe(Point(name, code, celsius, vdd, test), step)}"
            values, index = trim.read_values(lines, index, VALUES, where)
            steps.append(Run(name, code, celsius, vdd, test, step, match[7], values))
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


def check_run(run, application):
    """Each record against the sentinels, the end of its run, the supply and VTEST. A test level must
    follow the application run at the same point, whose VREF1 sets the level."""
    where = f"the {describe(run, run.step)}"
    values = run.values
    if any(abs(value) >= SENTINEL for value in values.values()):
        raise MeasureError(f"{where}: a measure found nothing")
    if run.test:
        due = TEST_START + run.step * TEST_HOLD
        if not abs(values["run_end"] - due) <= 1e-4 * due:
            raise MeasureError(f"{where}: read at {values['run_end']:g} s, not at {due:g} s")
    elif not values["run_end"] >= RUN_END * (1 - 1e-4):
        raise MeasureError(f"{where}: ends at {values['run_end']:g} s, before {RUN_END:g} s")
    idd_na = -values["run_idd"] * 1e9
    if not idd_na >= STUCK_NA:
        raise MeasureError(f"stuck: {where} draws {idd_na:.4g} nA over its reading, below {STUCK_NA:g} nA")
    if not abs(values["run_vdd"] - run.vdd) <= SUPPLY_TOLERANCE:
        raise MeasureError(f"{where}: the supply is {values['run_vdd']:.4g} V, not {run.vdd:g} V")

    level = 0.0
    if run.test:
        point = (run.code, run.celsius, run.vdd)
        if application is None or (application.code, application.celsius, application.vdd) != point:
            raise MeasureError(f"{where}: no application run at the same point just before it")
        level = application.values["run_vref1"] + TEST_LEVELS[run.step]
    if not abs(values["run_level"] - level) <= LEVEL_RESOLUTION / 2 + 1e-9:
        raise MeasureError(f"{where}: the tester's level is {values['run_level']:.7g} V, not {level:.7g} V")
    if not abs(values["run_vtest"] - values["run_level"]) <= LEVEL_TOLERANCE:
        raise MeasureError(
            f"{where}: VTEST is {values['run_vtest']:.7g} V, not the level of {values['run_level']:.7g} V"
        )


def check_steps(steps, expected):
    found = [describe(step, getattr(step, "step", 0)) for step in steps]
    wanted = [describe(point, level) for step in expected for point, level in levels(step)]
    if found != wanted:
        missing = [item for item in wanted if item not in found] or ["none"]
        extra = [item for item in found if item not in wanted] or ["none"]
        if missing == extra == ["none"]:
            raise MeasureError("the log has the planned runs in another order")
        raise MeasureError(
            f"the log's runs are not the planned ones: missing {'; '.join(missing)}; not planned {'; '.join(extra)}"
        )
    starts = [step.plot for step in steps if getattr(step, "step", 0) == 0]
    if len(set(starts)) != len(starts):
        raise MeasureError("two runs share a plot, so a tran made no new one")
    application = None
    for before, step in zip([None, *steps], steps):
        if not isinstance(step, Run):
            continue
        if step.step > 0 and step.plot != before.plot:
            raise MeasureError(f"the {describe(step, step.step)} lies in another plot than the level before it")
        check_run(step, application)
        if not step.test:
            application = step


def crossing(time, values, level, rising, start, stop):
    """First time in start..stop at which values pass level, upwards or downwards."""
    for index in range(1, len(time)):
        if not start <= time[index] <= stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    direction = "rises" if rising else "falls"
    raise MeasureError(f"VREF1 never {direction} through {level:.4g} V from {start:g} to {stop:g} s")


def start_figures(slow, start):
    """Start and stop supply from the slow ramp up and down, start-up time from the fast ramp."""
    time, vdd, vref1 = slow["time"], slow["v(vdd)"], slow["v(vref1)"]
    if not time[-1] >= SLOW_END * (1 - 1e-4):
        raise MeasureError(f"the slow ramp ends at {time[-1]:g} s, before {SLOW_END:g} s")
    held = -window_mean(time, slow["i(vsup)"], SLOW_HOLD - 1e-3, SLOW_HOLD) * 1e9
    check_running(held, "the ms before the supply falls")
    level = window_mean(time, vref1, SLOW_HOLD - 1e-3, SLOW_HOLD)
    if not VREF1_RANGE[0] <= level <= VREF1_RANGE[1]:
        raise MeasureError(f"VREF1 is {level:.4g} V before the supply falls, outside {VREF1_RANGE[0]} to "
                           f"{VREF1_RANGE[1]} V")
    rise = crossing(time, vref1, START_SHARE * level, True, 0, SLOW_RISE)
    fall = crossing(time, vref1, START_SHARE * level, False, SLOW_HOLD, SLOW_END)
    if any(value >= START_SHARE * level for moment, value in zip(time, vref1) if moment > fall):
        raise MeasureError("VREF1 rises again after it fell")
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


def test_figures(first, second):
    """The followers' gain, the null offset and the test shift from the two levels of one power-up."""
    where = f"the {describe(first, first.step)}"
    step = second.values["run_vtest"] - first.values["run_vtest"]
    if not step > 0:
        raise MeasureError(f"{where}: VTEST does not rise from the first level to the second")
    gain = (second.values["run_vref2r"] - first.values["run_vref2r"]) / step
    if not gain > 0:
        raise MeasureError(f"{where}: VREF2R does not rise with VTEST")
    gaps = [run.values["run_vref2"] - run.values["run_vref2r"] for run in (first, second)]
    if gaps[0] == gaps[1]:
        raise MeasureError(f"{where}: VREF2 - VREF2R does not move with VTEST")
    null = first.values["run_vtest"] + gaps[0] * step / (gaps[0] - gaps[1])
    vref1 = (first.values["run_vref1"] + second.values["run_vref1"]) / 2
    shift = sum(run.values["run_vref2"] - run.values["run_vref1"] for run in (first, second)) / 2
    return gain, null - vref1, shift


def fit(runs, vdd):
    """Model parameters from the fit, test, code and line runs."""
    found = {(run.name, run.code, run.celsius, run.step): run for run in runs}

    def take(name, code, celsius, step=0):
        if (name, code, celsius, step) not in found:
            raise MeasureError(f"the fit has no {name} run at code {code}, {celsius:g} C, level {step}")
        return found[(name, code, celsius, step)]

    fits = [take("fit", DEFAULT_CODE, celsius) for celsius in FIT_CELSIUS]
    tests = [test_figures(take("test", DEFAULT_CODE, celsius, 0), take("test", DEFAULT_CODE, celsius, 1))
             for celsius in FIT_CELSIUS]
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

    # the follower's gain from VREF1 to VREF2 as the code moves VREF1
    steps = [
        (run.values["run_vref1"] - middle.values["run_vref1"], run.values["run_vref2"] - middle.values["run_vref2"])
        for run in codes
    ]
    follower = sum(x * y for x, y in steps) / sum(x * x for x, _ in steps)
    if not 0 < follower < 1.5:
        raise MeasureError(f"VREF2 follows VREF1 across the codes with a gain of {follower:.4g}")

    test_gain = polynomial(offsets, [figures[0] for figures in tests], 1)
    null_offset = polynomial(offsets, [figures[1] for figures in tests], 1)
    test_shift = polynomial(offsets, [figures[2] for figures in tests], 2)
    parameters = {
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
        "follower_gain": follower,
        "test_shift_at_reference": test_shift[0],
        "test_shift_slope": test_shift[1],
        "test_shift_curvature": test_shift[2],
        "test_gain_at_reference": test_gain[0],
        "test_gain_slope": test_gain[1],
        "null_offset_at_reference": null_offset[0],
        "null_offset_slope": null_offset[1],
    }

    # the application ties VTEST to VSS and a tester drives it near VREF1, so half of VREF1 parts them
    parameters["test_threshold"] = 0.5 * predict({**parameters, "test_threshold": math.inf}, REFERENCE_CELSIUS, vdd,
                                                 DEFAULT_CODE, 0.0)[0]
    return parameters


def predict(parameters, celsius, vdd, code, vtest):
    """VREF1, VREF2 and VREF2R of the running model, by the equations of model/bgr_model.sv."""
    p = parameters
    offset = celsius - p["reference_celsius"]
    veb = p["veb_at_reference"] + p["veb_slope"] * offset + p["veb_curvature"] * offset**2
    ideality = p["ideality_at_reference"] + p["ideality_slope"] * offset + p["ideality_curvature"] * offset**2
    units = p["second_ratio"] / p["sink_units"]
    ratio_now = units * (p["diode_units"] + p["trim_unit"] * code)
    default_ratio = units * (p["diode_units"] + p["trim_unit"] * p["default_code"])
    line = p["line_gain"] * (vdd - p["corner_supply"])

    def vref1_at(ratio_of_code):
        step = ideality * thermal_voltage(celsius) * math.log(ratio_of_code)
        error = (
            p["gain_error_at_reference"]
            + p["gain_error_slope"] * offset
            + p["gain_error_trim"] * math.log(ratio_of_code / default_ratio)
        )
        return veb + 4 * step * (1 + error) + line

    vref1 = vref1_at(ratio_now)
    if vtest >= p["test_threshold"]:
        follower = p["test_gain_at_reference"] + p["test_gain_slope"] * offset
        shift = p["test_shift_at_reference"] + p["test_shift_slope"] * offset + p["test_shift_curvature"] * offset**2
    else:
        follower = p["follower_gain"]
        shift = p["shift_at_reference"] + p["shift_slope"] * offset + p["shift_curvature"] * offset**2
    vref2 = vref1 + shift + (follower - 1) * (vref1 - vref1_at(default_ratio))
    if vtest < p["test_threshold"]:
        return vref1, vref2, 0.0
    null_offset = p["null_offset_at_reference"] + p["null_offset_slope"] * offset
    return vref1, vref2, max(0.0, vref2 + follower * (vtest - vref1 - null_offset))


def largest_error(model, transistors):
    """Largest |model - transistors| over points given in the same order in both."""
    if not transistors:
        raise MeasureError("no transistor values to compare with")
    if len(model) != len(transistors):
        raise MeasureError(f"{len(model)} model values against {len(transistors)} transistor values")
    errors = [abs(ours - theirs) for ours, theirs in zip(model, transistors)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a value that is not finite")
    return max(errors)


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


def run_model(folder, parameters_path, points):
    """VREF1, VREF2 and VREF2R of the model at each point (supply, code, temperature, VTEST), from Icarus."""
    compiled = folder / "bgr_model.vvp"
    for path in (MODEL, DRIVER):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    tool(
        ["iverilog", "-g2012", f'-DBGR_PARAMS="{parameters_path}"', "-o", str(compiled), str(MODEL), str(DRIVER)],
        "iverilog",
        folder,
    )
    plusargs = [f"+count={len(points)}"]
    for index, (vdd, code, celsius, vtest) in enumerate(points):
        plusargs += [f"+vdd{index}={vdd!r}", f"+code{index}={code}", f"+celsius{index}={celsius!r}",
                     f"+vtest{index}={vtest!r}"]
    output = tool(["vvp", "-n", str(compiled), *plusargs], "vvp", folder)
    (folder / "bgr_model.log").write_text(output)
    return parse_model(output, points)


def parse_model(text, points):
    values, done = [], False
    for line in text.split("\n"):
        line = line.strip()
        if not line:
            continue
        if done:
            raise MeasureError(f"vvp: a line after the end: '{line}'")
        if match := MODEL_LINE.fullmatch(line):
            index = trim.integer(match[1], "model point")
            if index >= len(points):
                raise MeasureError(f"vvp: point {index}, beyond the {len(points)} points asked for")
            if index != len(values):
                raise MeasureError(f"vvp: point {index} where point {len(values)} is due")
            vdd, code, celsius, vtest = points[index]
            given = (
                trim.number(match[2], f"model supply at point {index}"),
                trim.integer(match[3], f"model code at point {index}"),
                trim.number(match[4], f"model temperature at point {index}"),
                trim.number(match[5], f"model VTEST at point {index}"),
            )
            asked = (vdd, code, celsius, vtest)
            if not all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(given, asked)):
                raise MeasureError(f"vvp: point {index} ran at {given}, not at {asked}")
            values.append(tuple(trim.number(match[group], f"model {name} at point {index}")
                                for group, name in ((6, "VREF1"), (7, "VREF2"), (8, "VREF2R"))))
        elif line == "model: done":
            done = True
        else:
            raise MeasureError(f"vvp: unparsed line '{line}'")
    if not done:
        raise MeasureError("vvp: the output ends before the model is done")
    if len(values) != len(points):
        raise MeasureError(f"vvp: the model gave {len(values)} points, not {len(points)}")
    return values


def point_table(runs, modelled):
    lines = ["name code celsius vdd vtest vref1 model_vref1 vref2 model_vref2 vref2r model_vref2r"]
    for run, (vref1, vref2, vref2r) in zip(runs, modelled):
        values = run.values
        lines.append(
            f"{run.name} {run.code} {run.celsius:g} {run.vdd:g} {values['run_vtest']:.7f}"
            f" {values['run_vref1']:.7f} {vref1:.7f} {values['run_vref2']:.7f} {vref2:.7f}"
            f" {values['run_vref2r']:.7f} {vref2r:.7f}"
        )
    return "\n".join(lines) + "\n"


def figures_of(parameters, runs, modelled):
    """The model's errors at the held-out points, and the fit's own error at its points."""
    checks = [run for run in runs if run.name.startswith("check")]
    if len(checks) != len(modelled):
        raise MeasureError(f"{len(modelled)} model points against {len(checks)} held-out runs")
    pairs = list(zip(checks, modelled))
    application = [(run, values) for run, values in pairs if not run.test]
    test = [(run, values) for run, values in pairs if run.test]
    if not application or not test:
        raise MeasureError("the held-out runs have no application run or no test level")

    def error(group, index, name):
        return largest_error([values[index] for _, values in group], [run.values[name] for run, _ in group]) * 1e3

    fitted = [run for run in runs if not run.name.startswith("check")]
    predicted = [predict(parameters, run.celsius, run.vdd, run.code, run.values["run_vtest"])[0] for run in fitted]
    return {
        "vref1_err_mv": error(pairs, 0, "run_vref1"),
        "vref2_err_mv": error(application, 1, "run_vref2"),
        "vref2r_err_mv": error(test, 2, "run_vref2r"),
        "test_vref2_err_mv": error(test, 1, "run_vref2"),
        "vref2r_idle_mv": error(application, 2, "run_vref2r"),
        "fit_err_mv": largest_error(predicted, [run.values["run_vref1"] for run in fitted]) * 1e3,
    }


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
    trim.check_ngspice(returncode, stdout, stderr)
    steps = parse_log(stdout)
    check_steps(steps, expected)
    trim.check_temperatures(stdout, [step.celsius for step in steps])

    ramps = [step for step in steps if isinstance(step, Trace)]
    traces = {ramp.name: read_wrdata(folder / f"ramp_{ramp.name}.txt", TRACE_SIGNALS) for ramp in ramps}
    runs = [step for step in steps if isinstance(step, Run)]
    parameters = fit([run for run in runs if not run.name.startswith("check")], vdd)
    parameters.update(start_figures(traces["slow"], traces["start"]))
    parameters_path = folder / f"bgr_params_{corner}.svh"
    parameters_path.write_text(parameter_text(parameters, corner))

    checks = [run for run in runs if run.name.startswith("check")]
    points = [(run.vdd, run.code, run.celsius, run.values["run_vtest"]) for run in checks]
    modelled = model(folder, parameters_path, points)
    (folder / "model_points.txt").write_text(point_table(checks, modelled))
    figures = figures_of(parameters, runs, modelled)
    figures.update(
        {
            "start_supply_v": parameters["start_supply"],
            "stop_supply_v": parameters["stop_supply"],
            "start_time_ms": parameters["start_time"] * 1e3,
        }
    )
    figures.update((name, parameters[name]) for name in FITTED)
    return figures


def main(environ=None, simulate=trim.run_ngspice, model=run_model, out=sys.stdout, err=sys.stderr):
    try:
        figures = bench(os.environ if environ is None else environ, simulate, model)
    except MeasureError as error:
        print(f"model: {error}", file=err)
        return 1
    trim.print_figures(figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
