#!/usr/bin/env python3
"""Production trim of the reference at one corner, through its test pins, and VREF1 over temperature
with the code that it finds."""

import argparse
import collections
import math
import os
import pathlib
import random
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import STUCK_NA, MeasureError, box_tc_ppm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "bgr_top.spice"
LOADS = ROOT / "benches" / "loads.spice"

BITS = (2, 1, 0)
COLD, HOT = 0, 70
SWEEP = (0, 10, 20, 30, 40, 50, 60, 70)
ROOM = 27
RUN_END = 10e-3
SENTINEL = 1e29
SUPPLY_TOLERANCE = 1e-3
TIMEOUT_S = 1800

# the tester's null: VTEST is held at the first level from power-up, because switching the test sinks
# on later kicks NB and upsets VREF1 for milliseconds; each level is read over the last part of its hold
FIRST_LEVEL = 1.2
FOLLOWER_GAIN = 0.7
NULL_TOLERANCE = 0.1e-3
# the log prints VREF2 and VREF2R to 7 digits, so a gap read back from it is known to 0.2 uV, and a
# gap that close to the tolerance was decided by the deck on values this script does not see
GAP_RESOLUTION = 0.2e-6
LEVEL_RESOLUTION = 1e-5
NULL_START = 10e-3
LEVEL_HOLD = 1e-3
READ_WINDOW = 0.2e-3
MAX_LEVELS = 6
NULL_END = NULL_START + (MAX_LEVELS - 1) * LEVEL_HOLD

# noisy tester
# a reading's error is taken over the band from the 10 minutes between the cold and hot reads up to the
# noise bandwidth of the 0.2 ms average, and the largest sigma of the end codes applies to every reading
CODES = tuple(range(8))
SEEDS = tuple(range(200))
READ_SPACING_S = 600.0
READ_BAND = (1 / READ_SPACING_S, 1 / (2 * READ_WINDOW))
NOISE_SWEEP = (1e-3, 1e4)
NOISE_POINTS_PER_DECADE = 20
NOISE_TOTAL_TOLERANCE = 0.03
NOISE_STATES = ((0, COLD), (0, HOT), (7, COLD), (7, HOT))
SETTLED_FROM = 14e-3
SETTLED_TO = 15e-3

# pad and probe leakage at 70 C, from each pin to VSS, in amperes on VREF2 and VREF2R
LEAKAGE = 1e-9
CASES = {
    "none": (0.0, 0.0),
    "equal": (LEAKAGE, LEAKAGE),
    "vref2_high": (1.25 * LEAKAGE, LEAKAGE),
    "vref2r_high": (LEAKAGE, 1.25 * LEAKAGE),
}

Run = collections.namedtuple("Run", "code celsius plot vref1 idd_na vdd end")
Level = collections.namedtuple("Level", "case code celsius step plot vtest vref2 vref2r vref1 idd_na vdd time")
Null = collections.namedtuple("Null", "case code celsius reading vref1 levels nulled")
Step = collections.namedtuple("Step", "case bit kept code")
Log = collections.namedtuple("Log", "levels runs steps chosen done stop missed")

FIXTURE = """\
* supply, 10 ohm source
VSUP sup 0 pwl(0 0 100u {vdd})
RSUP sup vdd 10

* code 000, pins tied through 10 kohm
* each pin also has 1e15 ohm to the other rail, so that alter can move it
* between the rails without a reset
RTH2 vdd trim2 1e15
RTL2 0 trim2 10k
RTH1 vdd trim1 1e15
RTL1 0 trim1 10k
RTH0 vdd trim0 1e15
RTL0 0 trim0 10k

* VTEST from the tester through 1 kohm, at VSS in the application
VT vtsrc 0 dc 0
RVT vtsrc vtest 1k
CVT vtest 0 20p

XDUT vdd 0 trim2 trim1 trim0 vtest vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads
"""

TESTER = """\
* tester inputs on VREF2 and VREF2R, with the pads' leakage to VSS
RIN2 vref2 0 1G
CIN2 vref2 0 20p
RIN2R vref2r 0 1G
CIN2R vref2r 0 20p
ILK2 vref2 0 dc 0
ILK2R vref2r 0 dc 0
"""

LEVEL_VALUES = ("run_level", "run_vref2", "run_vref2r", "run_vref1", "run_idd", "run_vdd", "run_time")
RUN_VALUES = ("run_vref1", "run_idd", "run_vdd", "run_end")
VECTORS = ("code", "pin", "cold", "hot", "level", "previous", "gap", "previous_gap", "step", "stop_at", "from_at",
           "next", *LEVEL_VALUES, "run_end")

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit|breakpoint in the past"
)
LEVEL_LINE = re.compile(r"trim: level case=(\S+) code=(\S+) celsius=(\S+) step=(\S+) plot=(\S+)")
RUN_LINE = re.compile(r"trim: run code=(\S+) celsius=(\S+) plot=(\S+)")
STEP_LINE = re.compile(r"trim: step case=(\S+) bit=(\S+) kept=(\S+) code=(\S+)")
CHOSEN_LINE = re.compile(r"trim: chosen case=(\S+) code=(\S+)")
STOP_LINE = re.compile(r"trim: stop, (.*)")
MISSED_LINE = re.compile(r"trim: missed case=(\S+) code=(\S+) celsius=(\S+)")
VALUE_LINE = re.compile(r"(\w+) = (\S+)")
TOTAL_LINE = re.compile(r"^onoise_total = (\S+)\s*$", re.M)
SOLVER_LINE = re.compile(r"Using (.+) as Direct Linear Solver")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def measured(name, signal, start, stop):
    # a measure that finds nothing leaves its vector as it was, so each one is primed with a sentinel
    sentinel = "1e30" if name == "run_idd" else "-1e30"
    return [f"let {name} = {sentinel}", f"meas tran {name} avg {signal} from={start} to={stop}"]


def found_nothing(names):
    return " | ".join(f"{name} > 1e29" if name == "run_idd" else f"{name} < -1e29" for name in names)


def restart_lines(celsius, vtest, leak2, leak2r):
    """A reset, which also undoes every alter, and the pins, the tester and the temperature of the next tran.
    The reset keeps a paused tran from leaving a breakpoint in the past for the next one."""
    lines = ["reset", f"option temp={celsius}"]
    for bit in BITS:
        lines += [
            f"let pin = floor(code / {1 << bit}) - 2 * floor(code / {2 << bit})",
            "if pin = 1",
            f"  alter rth{bit} = 10e3",
            f"  alter rtl{bit} = 1e15",
            "else",
            f"  alter rth{bit} = 1e15",
            f"  alter rtl{bit} = 10e3",
            "end",
        ]
    return lines + [f"alter vt dc = {vtest}", f"alter ilk2 dc = {leak2:g}", f"alter ilk2r dc = {leak2r:g}"]


def null_lines(case, celsius):
    """One power-up in test mode at the code in the vector code, and the tester's null of VTEST."""
    leak2, leak2r = CASES[case] if celsius == HOT else (0.0, 0.0)
    where = f"case {case}, code $&code, {celsius} C"
    read = [
        *measured("run_vref2", "v(vref2)", "$&from_at", "$&stop_at"),
        *measured("run_vref2r", "v(vref2r)", "$&from_at", "$&stop_at"),
        *measured("run_vref1", "v(vref1)", "$&from_at", "$&stop_at"),
        *measured("run_idd", "i(vsup)", "$&from_at", "$&stop_at"),
        *measured("run_vdd", "v(vdd)", "$&from_at", "$&stop_at"),
    ]
    return [
        f"* null, case {case}, {celsius} C",
        f"let level = {FIRST_LEVEL:g}",
        *restart_lines(celsius, "$&level", leak2, leak2r),
        "let step = 0",
        "let gap = 0",
        f"let stop_at = {NULL_START:g}",
        "delete all",
        "stop when time = $&stop_at",
        f"tran 5u {NULL_END:g}",
        f"while step < {MAX_LEVELS}",
        f"  let from_at = stop_at - {READ_WINDOW:g}",
        *(f"  {line}" for line in read),
        "  let run_level = level",
        "  let run_time = time[length(time) - 1]",
        f'  echo "trim: level case={case} code=$&code celsius={celsius} step=$&step plot=$curplot"',
        f"  print {' '.join(LEVEL_VALUES)}",
        f"  if {found_nothing(['run_vref2', 'run_vref2r', 'run_vref1', 'run_idd', 'run_vdd'])}",
        f'    echo "trim: stop, a measure found nothing at {where}"',
        "    quit 1",
        "  end",
        f"  if run_idd > -{STUCK_NA:g}e-9",
        f'    echo "trim: stop, the reference is stuck at {where}"',
        "    quit 1",
        "  end",
        "  let previous_gap = gap",
        "  let gap = run_vref2 - run_vref2r",
        f"  if abs(gap) <= {NULL_TOLERANCE:g}",
        "    break",
        "  end",
        # a part with no null fails the test, and the run ends with what the tester saw
        f"  if step = {MAX_LEVELS - 1}",
        f'    echo "trim: missed case={case} code=$&code celsius={celsius}"',
        "    quit 0",
        "  end",
        # the first step assumes the follower's gain, the later ones are secants
        "  if step = 0",
        f"    let next = level + gap / {FOLLOWER_GAIN:g}",
        "  else",
        "    if gap = previous_gap",
        f'      echo "trim: stop, two levels read alike at {where}"',
        "      quit 1",
        "    end",
        "    let next = level - gap * (level - previous) / (gap - previous_gap)",
        "  end",
        "  let previous = level",
        f"  let level = floor(next / {LEVEL_RESOLUTION:g} + 0.5) * {LEVEL_RESOLUTION:g}",
        "  alter vt dc = $&level",
        "  let step = step + 1",
        f"  let stop_at = stop_at + {LEVEL_HOLD:g}",
        "  delete all",
        "  stop when time = $&stop_at",
        "  resume",
        "end",
    ]


def search_lines(case):
    lines = [f"* search, case {case}, MSB first", "let code = 0"]
    for bit in BITS:
        lines += [
            f"let code = code + {1 << bit}",
            *null_lines(case, COLD),
            "let cold = level",
            *null_lines(case, HOT),
            "let hot = level",
            "if hot < cold",
            f'  echo "trim: step case={case} bit={bit} kept=1 code=$&code"',
            "else",
            f"  let code = code - {1 << bit}",
            f'  echo "trim: step case={case} bit={bit} kept=0 code=$&code"',
            "end",
        ]
    return lines + [f'echo "trim: chosen case={case} code=$&code"', ""]


def sweep_lines(temperatures=(*SWEEP, ROOM)):
    """VREF1 in the application, VTEST at VSS, over temperature with the code in the vector code."""
    lines = ["* sweep with the chosen code"]
    for celsius in temperatures:
        lines += [
            *restart_lines(celsius, 0, 0.0, 0.0),
            f"tran 5u {RUN_END:g}",
            *measured("run_vref1", "v(vref1)", f"{RUN_END - 1e-3:g}", f"{RUN_END:g}"),
            *measured("run_idd", "i(vsup)", f"{RUN_END - 1e-3:g}", f"{RUN_END:g}"),
            *measured("run_vdd", "v(vdd)", f"{RUN_END - 1e-3:g}", f"{RUN_END:g}"),
            "let run_end = time[length(time) - 1]",
            f'echo "trim: run code=$&code celsius={celsius} plot=$curplot"',
            f"print {' '.join(RUN_VALUES)}",
            f"if {found_nothing(['run_vref1', 'run_idd', 'run_vdd'])}",
            f'  echo "trim: stop, a measure found nothing at code $&code, {celsius} C"',
            "  quit 1",
            "end",
            f"if run_idd > -{STUCK_NA:g}e-9",
            f'  echo "trim: stop, the reference is stuck at code $&code, {celsius} C"',
            "  quit 1",
            "end",
        ]
    return lines


def plan(leakage):
    return list(CASES) if leakage else ["none"]


def control(leakage):
    # every tran opens a plot of its own, so the vectors that outlive a run are made before the first
    # one: they stay in the const plot, and let updates them there
    lines = [".control", "save v(vref1) v(vref2) v(vref2r) v(vdd) i(vsup)", "set numdgt=10"]
    lines += [f"let {name} = 0" for name in VECTORS]
    lines.append("")
    for case in plan(leakage):
        lines += search_lines(case)
    if not leakage:
        lines += sweep_lines()
    return "\n".join([*lines, 'echo "trim: done"', ".endc"])


def grid_control(codes=None):
    """A null at every code at 0 and 70 C or, given codes, VREF1 over temperature at each of them."""
    lines = [".control", "save v(vref1) v(vref2) v(vref2r) v(vdd) i(vsup)", "set numdgt=10"]
    lines += [f"let {name} = 0" for name in VECTORS]
    if codes is None:
        for code in CODES:
            lines += ["", f"let code = {code}", *null_lines("none", COLD), *null_lines("none", HOT)]
    else:
        for code in codes:
            lines += ["", f"let code = {code}", *sweep_lines(SWEEP)]
    return "\n".join([*lines, 'echo "trim: done"', ".endc"])


def top_block(text):
    found = re.search(r"(?ims)^\.subckt\s+bgr_top\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"{TOP}: no .subckt bgr_top ... .ends block")
    return found[0]


def corner_deck(title, header, netlist, loads, top, fixture, control_text):
    """A deck of the whole reference in a bench fixture, with the corner's header and cells."""
    return "\n".join(
        [title, f".include {header}", f".include {netlist}", f".include {loads}", "", top, "", fixture, control_text,
         ".end", ""]
    )


def build_deck(header, netlist, loads, top, leakage=False):
    title = "trim: code search through the test pins" + (" with pad leakage" if leakage else " and VREF1 over temperature")
    return corner_deck(title, header, netlist, loads, top, FIXTURE + "\n" + TESTER, control(leakage))


def ngspice_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def check_ngspice(returncode, stdout, stderr):
    """Fails on any error line that ngspice wrote, then on its exit code."""
    errors = ngspice_errors(stdout + "\n" + stderr)
    if errors:
        raise MeasureError(f"ngspice: {'; '.join(errors[:3])}")
    if returncode != 0:
        raise MeasureError(f"ngspice exited with code {returncode}")


def print_figures(figures, out):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}", file=out)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: '{text}' is not finite")
    return value


def integer(text, what):
    value = number(text, what)
    if value != int(value):
        raise MeasureError(f"{what}: '{text}' is not a whole number")
    return int(value)


def read_values(lines, index, names, where):
    values = {}
    for name in names:
        while index < len(lines) and not lines[index]:
            index += 1
        value = VALUE_LINE.fullmatch(lines[index]) if index < len(lines) else None
        if not value or value[1] != name:
            raise MeasureError(f"{where} has no line '{name} = ...'")
        values[name] = number(value[2], f"{name} of {where}")
        index += 1
    return values, index


def parse_log(text):
    lines = [line.strip() for line in text.split("\n")]
    levels, runs, steps, chosen, done, stop, missed = [], [], [], {}, False, None, None
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.startswith("trim: "):
            continue
        if done:
            raise MeasureError(f"a line after the end: '{line}'")
        if match := LEVEL_LINE.fullmatch(line):
            case = match[1]
            code = integer(match[2], "level code")
            celsius = number(match[3], "level temperature")
            step = integer(match[4], "level step")
            where = f"level {step} of case {case} at code {code}, {celsius:g} C"
            values, index = read_values(lines, index, LEVEL_VALUES, where)
            levels.append(
                Level(case, code, celsius, step, match[5], values["run_level"], values["run_vref2"],
                      values["run_vref2r"], values["run_vref1"], -values["run_idd"] * 1e9, values["run_vdd"],
                      values["run_time"])
            )
        elif match := RUN_LINE.fullmatch(line):
            code = integer(match[1], "run code")
            celsius = number(match[2], "run temperature")
            values, index = read_values(lines, index, RUN_VALUES, f"the run at code {code}, {celsius:g} C")
            runs.append(
                Run(code, celsius, match[3], values["run_vref1"], -values["run_idd"] * 1e9, values["run_vdd"],
                    values["run_end"])
            )
        elif match := STEP_LINE.fullmatch(line):
            kept = integer(match[3], "step decision")
            if kept not in (0, 1):
                raise MeasureError(f"step of bit {match[2]}: decision '{match[3]}' is neither 0 nor 1")
            steps.append(Step(match[1], integer(match[2], "step bit"), bool(kept), integer(match[4], "step code")))
        elif match := CHOSEN_LINE.fullmatch(line):
            if match[1] in chosen:
                raise MeasureError(f"the log chooses a code twice in case {match[1]}")
            chosen[match[1]] = integer(match[2], "chosen code")
        elif match := STOP_LINE.fullmatch(line):
            stop = match[1]
        elif match := MISSED_LINE.fullmatch(line):
            if missed is not None:
                raise MeasureError("the log misses a null twice")
            missed = (match[1], integer(match[2], "missed code"), number(match[3], "missed temperature"))
        elif line == "trim: done":
            done = True
        else:
            raise MeasureError(f"unparsed line '{line}'")
    if missed is not None and done:
        raise MeasureError("the log misses a null and still ends its runs")
    return Log(levels, runs, steps, chosen, done, stop, missed)


def check_supply(where, idd_na, vdd, corner_vdd):
    if not idd_na >= STUCK_NA:
        raise MeasureError(f"stuck: {where} draws {idd_na:.4g} nA, below {STUCK_NA:g} nA")
    if not abs(vdd - corner_vdd) <= SUPPLY_TOLERANCE:
        raise MeasureError(f"{where}: the supply is {vdd:.4g} V, not the corner's {corner_vdd:g} V")


def sentinel_free(where, values):
    if any(abs(value) >= SENTINEL for value in values):
        raise MeasureError(f"{where}: a measure found nothing")


def rounded(level):
    return math.floor(level / LEVEL_RESOLUTION + 0.5) * LEVEL_RESOLUTION


def group_nulls(levels, vdd, missed=None):
    """The nulls of the log, each the levels of one power-up, checked against the tester's rule.
    Only the last may have found no null, and only where the log says so."""
    nulls, index = [], 0
    while index < len(levels):
        first = levels[index]
        where = f"the null of case {first.case} at code {first.code}, {first.celsius:g} C"
        group = [first]
        index += 1
        while index < len(levels) and levels[index].step > 0:
            group.append(levels[index])
            index += 1
        for step, level in enumerate(group):
            at = f"level {step} of {where}"
            if (level.case, level.code, level.celsius, level.plot) != (first.case, first.code, first.celsius, first.plot):
                raise MeasureError(f"{at} belongs to another power-up")
            if level.step != step:
                raise MeasureError(f"{where}: level {level.step} where level {step} is due")
            if not 0 <= level.code <= 7:
                raise MeasureError(f"{at}: code outside 0 to 7")
            sentinel_free(at, (level.vref2, level.vref2r, level.vref1, level.idd_na * 1e-9, level.vdd))
            check_supply(at, level.idd_na, level.vdd, vdd)
            due = NULL_START + step * LEVEL_HOLD
            if not abs(level.time - due) <= 1e-4 * due:
                raise MeasureError(f"{at}: read at {level.time:g} s, not at {due:g} s")

        # the levels that the tester applies, from the readings before them
        gaps = [level.vref2 - level.vref2r for level in group]
        for step, level in enumerate(group):
            if step == 0:
                expected = FIRST_LEVEL
            elif step == 1:
                expected = rounded(group[0].vtest + gaps[0] / FOLLOWER_GAIN)
            else:
                before, now = group[step - 2], group[step - 1]
                if gaps[step - 1] == gaps[step - 2]:
                    raise MeasureError(f"level {step} of {where}: the two levels before it read alike, so no secant")
                expected = rounded(now.vtest - gaps[step - 1] * (now.vtest - before.vtest) / (gaps[step - 1] - gaps[step - 2]))
            # ngspice and this script may round a level apart by one step of the resolution
            if not abs(level.vtest - expected) <= LEVEL_RESOLUTION * 1.01:
                raise MeasureError(f"level {step} of {where}: VTEST is {level.vtest:.7g} V, the rule gives {expected:.7g} V")
        if any(abs(gap) <= NULL_TOLERANCE - GAP_RESOLUTION for gap in gaps[:-1]):
            raise MeasureError(f"{where}: the tester went on after a null")
        if len(group) > MAX_LEVELS:
            raise MeasureError(f"{where}: {len(group)} levels, more than {MAX_LEVELS}")
        nulled = abs(gaps[-1]) <= NULL_TOLERANCE + GAP_RESOLUTION
        if not nulled:
            said = index == len(levels) and missed == (first.case, first.code, first.celsius)
            if not (said and len(group) == MAX_LEVELS):
                raise MeasureError(
                    f"{where}: no null within {len(group)} levels, VREF2 - VREF2R ends at {gaps[-1] * 1e3:.3g} mV"
                )
        elif index == len(levels) and missed is not None:
            raise MeasureError(f"{where}: the log says the null was missed, its values give a null")
        last = group[-1]
        nulls.append(Null(first.case, first.code, first.celsius, last.vtest, last.vref1, group, nulled))
    plots = [null.levels[0].plot for null in nulls]
    if len(set(plots)) != len(plots):
        raise MeasureError("two nulls share a plot, so a tran made no new one")
    return nulls


def derive_code(case, nulls):
    """The code, each step and the drift of the reading from 0 to 70 C, from one case's nulls alone."""
    if len(nulls) != 2 * len(BITS):
        raise MeasureError(f"case {case}: {len(nulls)} nulls, {2 * len(BITS)} expected")
    code, steps, drifts = 0, [], {}
    for index, bit in enumerate(BITS):
        trial = code | 1 << bit
        cold, hot = nulls[2 * index], nulls[2 * index + 1]
        for null, celsius in ((cold, COLD), (hot, HOT)):
            if null.code != trial or null.celsius != celsius:
                raise MeasureError(
                    f"case {case}, step of bit {bit}: a null at code {null.code}, {null.celsius:g} C,"
                    f" where code {trial} at {celsius} C is due"
                )
        # the readings are levels of the tester's source, so two can be equal; the bit is kept only on a fall
        drifts[bit] = hot.reading - cold.reading
        kept = drifts[bit] < 0
        if kept:
            code = trial
        steps.append(Step(case, bit, kept, code))
    return code, steps, drifts


def describe(steps):
    words = [f"bit {step.bit} {'kept' if step.kept else 'cleared'} to code {step.code}" for step in steps]
    return ", ".join(words) or "no steps"


def check_searches(log, vdd, cases):
    """Each case's code, steps and drifts, from its nulls, against what the log says."""
    nulls = group_nulls(log.levels, vdd)
    found = [null.case for null in nulls]
    if sorted(set(found)) != sorted(cases) or found != sorted(found, key=cases.index):
        raise MeasureError(f"the log nulls cases {sorted(set(found))}, {list(cases)} expected in that order")
    searches = {}
    for case in cases:
        own = [null for null in nulls if null.case == case]
        code, steps, drifts = derive_code(case, own)
        said = [step for step in log.steps if step.case == case]
        if said != steps:
            raise MeasureError(f"case {case}: the log says {describe(said)}; its values give {describe(steps)}")
        if case not in log.chosen:
            raise MeasureError(f"case {case}: the log names no chosen code")
        if log.chosen[case] != code:
            raise MeasureError(f"case {case}: the log chose code {log.chosen[case]}, its values give {code}")
        searches[case] = (code, own, drifts)
    if sorted(log.chosen) != sorted(cases):
        raise MeasureError(f"the log chooses codes for cases {sorted(log.chosen)}, not {sorted(cases)}")
    return searches


def check_run(run, vdd):
    where = f"the run at code {run.code}, {run.celsius:g} C"
    if not 0 <= run.code <= 7:
        raise MeasureError(f"{where}: code outside 0 to 7")
    sentinel_free(where, (run.vref1, run.idd_na * 1e-9, run.vdd))
    if not run.end >= RUN_END * (1 - 1e-4):
        raise MeasureError(f"{where}: ends at {run.end:g} s, before {RUN_END:g} s")
    check_supply(where, run.idd_na, run.vdd, vdd)


def check_start(log):
    if log.stop is not None:
        raise MeasureError(f"ngspice stopped: {log.stop}")
    if not log.done and log.missed is None:
        raise MeasureError("the log ends before the last run is done")


def null_error_mv(nulls):
    return max(abs(null.reading - null.vref1) for null in nulls) * 1e3


def drift_errors(nulls):
    """At each step of a search that derive_code has checked, the drift of the reading less that of VREF1."""
    return {
        bit: (hot.reading - cold.reading) - (hot.vref1 - cold.vref1)
        for bit, cold, hot in zip(BITS, nulls[0::2], nulls[1::2])
    }


def missed_figures(log, vdd):
    """A missed null fails the part: only how far the tester got is a figure, and the trim's own are left out."""
    nulls = group_nulls(log.levels, vdd, log.missed)
    if log.missed is None or nulls[-1].nulled:
        raise MeasureError("the log names no missed null")
    if log.runs:
        raise MeasureError("the log has sweep runs after a missed null")
    return {"nulls_missed": 1, "null_err_mv": null_error_mv(nulls)}


def check_log(log, vdd):
    """Figures of the trim: the code, and VREF1 in the application at that code."""
    check_start(log)
    if log.missed is not None:
        return missed_figures(log, vdd)
    code, nulls, drifts = check_searches(log, vdd, ["none"])["none"]
    for run in log.runs:
        check_run(run, vdd)
    plots = [run.plot for run in log.runs] + [null.levels[0].plot for null in nulls]
    if len(set(plots)) != len(plots):
        raise MeasureError("two runs share a plot, so a tran made no new one")

    temperatures = [run.celsius for run in log.runs]
    if temperatures != [*SWEEP, ROOM]:
        raise MeasureError(f"sweep at {temperatures} C, {[*SWEEP, ROOM]} C expected")
    if any(run.code != code for run in log.runs):
        raise MeasureError(f"the sweep ran at codes {[run.code for run in log.runs]}, not at the chosen {code}")

    room = log.runs[-1]
    figures = {
        "code": code,
        "vref1_v": room.vref1,
        "tc_ppm": box_tc_ppm(list(SWEEP), [run.vref1 for run in log.runs[:-1]]),
        "idd_na": room.idd_na,
        "null_err_mv": null_error_mv(nulls),
        "nulls_missed": 0,
        "null_levels": max(len(null.levels) for null in nulls),
        "test_idd_na": max(level.idd_na for null in nulls for level in null.levels),
    }
    for bit, drift in drifts.items():
        figures[f"drift_bit{bit}_mv"] = drift * 1e3
    errors = drift_errors(nulls)
    for bit, error in errors.items():
        figures[f"drift_err_bit{bit}_mv"] = error * 1e3
    figures["drift_err_mv"] = max(abs(error) for error in errors.values()) * 1e3
    return figures


def check_leakage_log(log, vdd):
    """The codes that the search chooses with and without pad leakage at 70 C, and how far it moves a reading."""
    check_start(log)
    if log.missed is not None:
        return missed_figures(log, vdd)
    if log.runs:
        raise MeasureError("the leakage search has sweep runs")
    searches = check_searches(log, vdd, list(CASES))
    code = searches["none"][0]
    clean = {(null.code, null.celsius): null.reading for null in searches["none"][1]}
    shifts = [
        abs(null.reading - clean[(null.code, null.celsius)])
        for case, (_, nulls, _) in searches.items()
        if case != "none"
        for null in nulls
        if (null.code, null.celsius) in clean
    ]
    figures = {"code": code}
    figures.update((f"code_{case}", searches[case][0]) for case in CASES if case != "none")
    figures["codes_moved"] = sum(searches[case][0] != code for case in CASES if case != "none")
    figures["leak_shift_mv"] = max(shifts) * 1e3
    figures["null_err_mv"] = null_error_mv([null for _, nulls, _ in searches.values() for null in nulls])
    figures["nulls_missed"] = 0
    return figures


def check_temperatures(text, analyses):
    used = [float(value) for value in TEMP_LINE.findall(text)]
    if used != analyses:
        raise MeasureError(f"ngspice ran at {used} C, the log names {analyses} C")


def analysed(log):
    """The temperature of each analysis in the log, in order: a tran or a resume for each level, a tran for each run."""
    return [level.celsius for level in log.levels] + [run.celsius for run in log.runs]


def check_grid(log, vdd):
    """The reading at every code at 0 and 70 C, and the nulls that gave them."""
    check_start(log)
    if log.missed is not None:
        case, code, celsius = log.missed
        raise MeasureError(f"no null at code {code}, {celsius:g} C, so the tester fails the part there")
    if log.steps or log.chosen or log.runs:
        raise MeasureError("the grid log has steps of a search or sweep runs")
    nulls = group_nulls(log.levels, vdd)
    due = [(code, celsius) for code in CODES for celsius in (COLD, HOT)]
    found = [(null.code, null.celsius) for null in nulls]
    if found != due:
        raise MeasureError(f"nulls at {found}, {due} expected")
    return {(null.code, null.celsius): null.reading for null in nulls}, nulls


def check_sweeps(log, vdd, codes):
    """VREF1 over temperature at each of the codes, in the order of the deck."""
    check_start(log)
    if log.levels or log.steps or log.chosen or log.missed is not None:
        raise MeasureError("the sweep log has nulls or steps of a search")
    for run in log.runs:
        check_run(run, vdd)
    due = [(code, celsius) for code in codes for celsius in SWEEP]
    found = [(run.code, run.celsius) for run in log.runs]
    if found != due:
        raise MeasureError(f"sweep runs at {found}, {due} expected")
    plots = [run.plot for run in log.runs]
    if len(set(plots)) != len(plots):
        raise MeasureError("two runs share a plot, so a tran made no new one")
    return {code: [run.vref1 for run in log.runs if run.code == code] for code in codes}


def check_readings(readings):
    for code in CODES:
        for celsius in (COLD, HOT):
            value = readings.get((code, celsius))
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"no reading at code {code}, {celsius} C")


def search(readings, error=lambda: 0.0):
    """The code that the tester's rule picks when each reading, cold then hot, MSB first, is off by error().
    A reading lands on the tester's grid of levels, so a tie clears the bit as on the tester."""
    check_readings(readings)
    code = 0
    for bit in BITS:
        trial = code | 1 << bit
        cold = rounded(readings[(trial, COLD)] + error())
        hot = rounded(readings[(trial, HOT)] + error())
        if hot < cold:
            code = trial
    return code


def noisy_codes(readings, sigma, seeds=SEEDS):
    if not (math.isfinite(sigma) and sigma >= 0):
        raise MeasureError(f"the reading sigma is {sigma:g} V")
    codes = []
    for seed in seeds:
        draws = random.Random(seed)
        codes.append(search(readings, lambda: draws.gauss(0.0, sigma)))
    return codes


def worst_tc(codes, sweeps):
    """The largest box coefficient over the codes, and its code."""
    if not codes:
        raise MeasureError("no codes to judge")
    coefficients = {}
    for code in sorted(set(codes)):
        if code not in sweeps:
            raise MeasureError(f"no sweep of VREF1 at code {code}")
        if len(sweeps[code]) != len(SWEEP):
            raise MeasureError(f"the sweep at code {code} has {len(sweeps[code])} points, not {len(SWEEP)}")
        coefficients[code] = box_tc_ppm(list(SWEEP), sweeps[code])
    worst = max(coefficients, key=coefficients.get)
    return coefficients[worst], worst


def band_rms(rows, low, high):
    """RMS of a noise density in V/sqrt(Hz) from low to high in Hz, each interval taken as a power law,
    as ngspice integrates it."""
    if not 0 < low < high:
        raise MeasureError(f"no band from {low:g} to {high:g} Hz")
    if len(rows) < 2:
        raise MeasureError("a noise density needs two or more frequencies")
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        if not f1 > f0 > 0:
            raise MeasureError(f"the noise frequencies do not rise at {f0:g} and {f1:g} Hz")
    for frequency, density in rows:
        if not (math.isfinite(density) and density > 0):
            raise MeasureError(f"the noise density at {frequency:g} Hz is {density:g}")
    if low < rows[0][0] * (1 - 1e-9) or high > rows[-1][0] * (1 + 1e-9):
        raise MeasureError(f"the noise run spans {rows[0][0]:g} to {rows[-1][0]:g} Hz, not {low:g} to {high:g} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        slope = 2 * math.log(d1 / d0) / math.log(f1 / f0)
        at_start = d0 * d0 * (start / f0) ** slope
        if abs(slope + 1) < 1e-9:
            power += at_start * start * math.log(stop / start)
        else:
            power += at_start * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return math.sqrt(power)


def raw_name(state):
    code, celsius = state
    return f"settle_code{code}_{celsius}c.raw"


def spectrum_name(state):
    code, celsius = state
    return f"noise_code{code}_{celsius}c.txt"


def settle_control(levels):
    """Test mode at each state, VTEST held at its null from power-up, every node saved at the end."""
    lines = [".control", "set filetype=ascii", "let code = 0", "let pin = 0"]
    for state, level in levels.items():
        code, celsius = state
        lines += [
            "",
            f"let code = {code}",
            *restart_lines(celsius, f"{level:.9g}", 0.0, 0.0),
            f"tran 10u {SETTLED_TO:g} {SETTLED_FROM:g}",
            f"write {raw_name(state)}",
        ]
    return "\n".join([*lines, ".endc"])


def small_signal():
    # smallsignal imports this module, so it is imported once this one is loaded
    import smallsignal

    return smallsignal


def noise_fixture(nodes):
    """The trim fixture with the supply at DC, the ac input on the tester's VTEST source, and the
    operating point seeded from the end of the settle run."""
    text = FIXTURE
    for old, new in (("VSUP sup 0 pwl(0 0 100u {vdd})", "VSUP sup 0 dc {vdd}"), ("VT vtsrc 0 dc 0", "VT vtsrc 0 dc 0 ac 1")):
        if text.count(old) != 1:
            raise MeasureError(f"the trim fixture has no single line '{old}'")
        text = text.replace(old, new)
    return "\n".join([text, TESTER, small_signal().nodesets(nodes), ""])


def noise_control(state, level):
    """.noise of VREF2 - VREF2R at the null's operating point, with its gain from the tester's VTEST source."""
    code, celsius = state
    low, high = NOISE_SWEEP
    return "\n".join([
        ".control",
        "set numdgt=10",
        "let pin = 0",
        f"let code = {code}",
        *restart_lines(celsius, f"{level:.9g}", 0.0, 0.0),
        *small_signal().op_lines(),
        f"noise v(vref2,vref2r) vt dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {spectrum_name(state)} onoise_spectrum inoise_spectrum",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])


def check_sparse(stdout):
    # KLU gives wrong .noise results, so every analysis must report Sparse
    solvers = SOLVER_LINE.findall(stdout)
    if not solvers or any(not solver.startswith("SPARSE") for solver in solvers):
        raise MeasureError(f"the noise run used {sorted(set(solvers)) or 'no named'} solver, not Sparse alone")


def noise_total(stdout):
    found = TOTAL_LINE.findall(stdout)
    if len(found) != 1:
        raise MeasureError(f"the noise run printed {len(found)} lines 'onoise_total = ...', not one")
    return number(found[0], "onoise_total")


def reading_error(rows):
    """Sigma of the null's level, the noise of VREF2 - VREF2R over the read band divided by the gain from VTEST.
    The gain is taken at the lowest frequency, because the tester moves VTEST by the averaged gap over
    the DC gain, and the input-referred density would grow wherever the followers roll off."""
    output = [(frequency, onoise) for frequency, onoise, _ in rows]
    frequency, onoise, inoise = rows[0]
    if not (math.isfinite(inoise) and inoise > 0 and onoise > 0):
        raise MeasureError(f"no gain from VTEST at {frequency:g} Hz: onoise {onoise:g}, inoise {inoise:g}")
    return band_rms(output, *READ_BAND) / (onoise / inoise), output


def check_total(rows, total):
    """The density read back, integrated over the whole sweep, against ngspice's own total."""
    own = band_rms(rows, rows[0][0], rows[-1][0])
    if not abs(own - total) <= NOISE_TOTAL_TOLERANCE * total:
        raise MeasureError(f"the noise density integrates to {own:.4g} V, ngspice's total is {total:.4g} V")
    return own


def run_ngspice(deck):
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_S,
        )
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran longer than {TIMEOUT_S} s") from None
    deck.with_suffix(".log").write_text(done.stdout)
    deck.with_suffix(".err").write_text(done.stderr)
    return done.returncode, done.stdout, done.stderr


def required(environ, name):
    value = environ.get(name, "")
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def existing(environ, name):
    path = pathlib.Path(required(environ, name)).resolve()
    if not path.is_file():
        raise MeasureError(f"${name}: {path} is no file")
    return path


def simulated(deck, simulate):
    returncode, stdout, stderr = simulate(deck)
    stops = [match[1] for match in map(STOP_LINE.fullmatch, stdout.split("\n")) if match]
    if stops:
        raise MeasureError(f"ngspice stopped: {stops[0]}")
    check_ngspice(returncode, stdout, stderr)
    return stdout


def reading_sigma(folder, cells, top, state, level, simulate):
    """Sigma of one reading at a code and temperature, from .noise at the running operating point in test mode."""
    smallsignal = small_signal()
    header, netlist = cells
    code, celsius = state
    where = f"code {code}, {celsius} C"
    nodes, idd_tran = smallsignal.settled_state(smallsignal.read_raw(folder / raw_name(state)))
    if not idd_tran >= STUCK_NA:
        raise MeasureError(f"stuck: the settle run at {where} draws {idd_tran:.4g} nA")
    deck = folder / f"trim_noise_code{code}_{celsius}c.sp"
    deck.write_text(corner_deck(f"trim: reading noise in test mode at {where}", header, netlist, LOADS, top,
                                noise_fixture(nodes), noise_control(state, level)))
    stdout = simulated(deck, simulate)
    check_sparse(stdout)
    check_temperatures(stdout, [float(celsius)] * 2)
    smallsignal.running_op(stdout, idd_tran, nodes)
    rows = smallsignal.read_table(folder / spectrum_name(state), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    sigma, output = reading_error(rows)
    check_total(output, noise_total(stdout))
    return sigma


def noisy_figures(readings, sweeps, nulls, sigmas, codes):
    sigma = max(sigmas.values())
    code = search(readings)
    worst, worst_code = worst_tc(codes, sweeps)
    figures = {
        "code": code,
        "tc_ppm": box_tc_ppm(list(SWEEP), sweeps[code]),
        "tc_worst_ppm": worst,
        "code_worst": worst_code,
        "code_low": min(codes),
        "code_high": max(codes),
        "codes_distinct": len(set(codes)),
        "codes_moved": sum(noisy != code for noisy in codes),
        "seeds": len(codes),
        "sigma_mv": sigma * 1e3,
        "sigma_least_mv": min(sigmas.values()) * 1e3,
        "null_err_mv": null_error_mv(nulls),
    }
    figures.update((f"seeds_code{value}", codes.count(value)) for value in CODES)
    return figures


def noisy_bench(folder, cells, vdd, top, simulate):
    """Readings at every code, their noise at the end codes, the search again for each seed, and VREF1
    over temperature at the codes that the seeds chose."""
    header, netlist = cells
    bench_fixture = FIXTURE + "\n" + TESTER

    # noiseless readings
    deck = folder / "trim_noise.sp"
    deck.write_text(corner_deck("trim: a null at every code at 0 and 70 C", header, netlist, LOADS, top,
                                bench_fixture, grid_control()))
    stdout = simulated(deck, simulate)
    log = parse_log(stdout)
    readings, nulls = check_grid(log, vdd)
    check_temperatures(stdout, analysed(log))

    # reading noise at the end codes
    levels = {state: readings[state] for state in NOISE_STATES}
    settle = folder / "trim_settle.sp"
    settle.write_text(corner_deck("trim: test mode after start-up", header, netlist, LOADS, top, bench_fixture,
                                  settle_control(levels)))
    check_temperatures(simulated(settle, simulate), [float(celsius) for _, celsius in NOISE_STATES])
    sigmas = {state: reading_sigma(folder, cells, top, state, level, simulate) for state, level in levels.items()}

    # seeds, then VREF1 at their codes
    codes = noisy_codes(readings, max(sigmas.values()))
    swept = sorted(set(codes) | {search(readings)})
    deck = folder / "trim_noise_sweep.sp"
    deck.write_text(corner_deck("trim: VREF1 over temperature at the codes of the noisy search", header, netlist,
                                LOADS, top, bench_fixture, grid_control(swept)))
    stdout = simulated(deck, simulate)
    log = parse_log(stdout)
    sweeps = check_sweeps(log, vdd, swept)
    check_temperatures(stdout, analysed(log))
    return noisy_figures(readings, sweeps, nulls, sigmas, codes)


def bench(environ, simulate=run_ngspice, leakage=False, noise=False):
    folder = pathlib.Path(required(environ, "SIGNOFF_DIR")).resolve()
    header = existing(environ, "SIGNOFF_HEADER")
    netlist = existing(environ, "SIGNOFF_NETLIST")
    vdd = number(required(environ, "SIGNOFF_VDD"), "$SIGNOFF_VDD")
    for path in (TOP, LOADS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if not folder.is_dir():
        raise MeasureError(f"$SIGNOFF_DIR: {folder} is no folder")
    if noise:
        return noisy_bench(folder, (header, netlist), vdd, top_block(TOP.read_text()), simulate)

    deck = folder / ("trim_leakage.sp" if leakage else "trim.sp")
    deck.write_text(build_deck(header, netlist, LOADS, top_block(TOP.read_text()), leakage))
    stdout = simulated(deck, simulate)
    log = parse_log(stdout)
    figures = check_leakage_log(log, vdd) if leakage else check_log(log, vdd)
    check_temperatures(stdout, analysed(log))
    return figures


def main(argv=None, environ=None, simulate=run_ngspice, out=sys.stdout, err=sys.stderr):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--leakage", action="store_true", help="search with and without pad leakage at 70 C")
    modes.add_argument("--noise", action="store_true", help="search over seeded reading noise from .noise")
    arguments = parser.parse_args(argv)
    try:
        figures = bench(os.environ if environ is None else environ, simulate, arguments.leakage, arguments.noise)
    except MeasureError as error:
        print(f"trim: {error}", file=err)
        return 1
    print_figures(figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
