#!/usr/bin/env python3
"""Production trim of the reference at one corner, and VREF1 over temperature with the code it finds."""

import collections
import math
import os
import pathlib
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
TIMEOUT_S = 900

Run = collections.namedtuple("Run", "code celsius plot vref1 idd_na vdd end")
Step = collections.namedtuple("Step", "bit kept code")
Log = collections.namedtuple("Log", "runs steps chosen done stop")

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

XDUT vdd 0 trim2 trim1 trim0 vref1 vref2 bgr_top
XLOADS vref1 vref2 0 bgr_loads
"""

# a measure that finds nothing leaves its vector as it was, so each one is
# primed with a sentinel that the checks below reject
RUN = f"""\
  option temp=$celsius
  tran 5u 10m
  let run_vref1 = -1e30
  let run_idd = 1e30
  let run_vdd = -1e30
  let run_end = time[length(time) - 1]
  meas tran run_vref1 avg v(vref1) from=9m to=10m
  meas tran run_idd avg i(vsup) from=9m to=10m
  meas tran run_vdd avg v(vdd) from=9m to=10m
  echo "trim: run code=$&code celsius=$celsius plot=$curplot"
  print run_vref1 run_idd run_vdd run_end
  if run_vref1 < -1e29 | run_idd > 1e29 | run_vdd < -1e29
    echo "trim: stop, a measure found nothing at code $&code, $celsius C"
    quit 1
  end
  if run_end < 9.999m
    echo "trim: stop, the run at code $&code, $celsius C ended early"
    quit 1
  end
  if run_idd > -{STUCK_NA:g}e-9
    echo "trim: stop, the reference is stuck at code $&code, $celsius C"
    quit 1
  end
"""

# every tran opens a plot of its own, so the vectors that outlive a run are
# made before the first one: they stay in the const plot, and let updates them there
CONTROL = f"""\
.control
save v(vref1) v(vdd) i(vsup)
set numdgt=10
let code = 0
let weight = 0
let cold = 0
let hot = 0
let run_vref1 = 0
let run_idd = 0
let run_vdd = 0
let run_end = 0

* search, MSB first
foreach bit {" ".join(map(str, BITS))}
  let weight = 2^$bit
  let code = code + weight
  alter rth$bit = 10e3
  alter rtl$bit = 1e15
  set celsius = {COLD}
{RUN}  let cold = run_vref1
  set celsius = {HOT}
{RUN}  let hot = run_vref1
  if hot < cold
    echo "trim: step bit=$bit kept=1 code=$&code"
  else
    let code = code - weight
    alter rth$bit = 1e15
    alter rtl$bit = 10e3
    echo "trim: step bit=$bit kept=0 code=$&code"
  end
end
echo "trim: chosen code=$&code"

* sweep with the chosen code
foreach celsius {" ".join(map(str, (*SWEEP, ROOM)))}
{RUN}end
echo "trim: done"
.endc
"""

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit"
)
RUN_LINE = re.compile(r"trim: run code=(\S+) celsius=(\S+) plot=(\S+)")
STEP_LINE = re.compile(r"trim: step bit=(\S+) kept=(\S+) code=(\S+)")
CHOSEN_LINE = re.compile(r"trim: chosen code=(\S+)")
STOP_LINE = re.compile(r"trim: stop, (.*)")
VALUE_LINE = re.compile(r"(\w+) = (\S+)")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
RUN_VALUES = ("run_vref1", "run_idd", "run_vdd", "run_end")


def top_block(text):
    found = re.search(r"(?ims)^\.subckt\s+bgr_top\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"{TOP}: no .subckt bgr_top ... .ends block")
    return found[0]


def corner_deck(title, header, netlist, loads, top, control):
    """A deck of the whole reference in the bench fixture, with the corner's header and cells."""
    return "\n".join(
        [title, f".include {header}", f".include {netlist}", f".include {loads}", "", top, "", FIXTURE, control, ".end", ""]
    )


def build_deck(header, netlist, loads, top):
    return corner_deck("trim code search and VREF1 over temperature at one corner", header, netlist, loads, top, CONTROL)


def ngspice_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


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


def parse_log(text):
    lines = [line.strip() for line in text.split("\n")]
    runs, steps, chosen, done, stop = [], [], None, False, None
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.startswith("trim: "):
            continue
        if match := RUN_LINE.fullmatch(line):
            code = integer(match[1], "run code")
            celsius = number(match[2], "run temperature")
            values = {}
            for name in RUN_VALUES:
                while index < len(lines) and not lines[index]:
                    index += 1
                value = VALUE_LINE.fullmatch(lines[index]) if index < len(lines) else None
                if not value or value[1] != name:
                    raise MeasureError(f"the run at code {code}, {celsius:g} C has no line '{name} = ...'")
                values[name] = number(value[2], f"{name} at code {code}, {celsius:g} C")
                index += 1
            runs.append(
                Run(
                    code,
                    celsius,
                    match[3],
                    values["run_vref1"],
                    -values["run_idd"] * 1e9,
                    values["run_vdd"],
                    values["run_end"],
                )
            )
        elif match := STEP_LINE.fullmatch(line):
            kept = integer(match[2], "step decision")
            if kept not in (0, 1):
                raise MeasureError(f"step of bit {match[1]}: decision '{match[2]}' is neither 0 nor 1")
            steps.append(Step(integer(match[1], "step bit"), bool(kept), integer(match[3], "step code")))
        elif match := CHOSEN_LINE.fullmatch(line):
            if chosen is not None:
                raise MeasureError("the log chooses a code twice")
            chosen = integer(match[1], "chosen code")
        elif match := STOP_LINE.fullmatch(line):
            stop = match[1]
        elif line == "trim: done":
            done = True
        else:
            raise MeasureError(f"unparsed line '{line}'")
    return Log(runs, steps, chosen, done, stop)


def check_run(run, vdd):
    where = f"the run at code {run.code}, {run.celsius:g} C"
    if not 0 <= run.code <= 7:
        raise MeasureError(f"{where}: code outside 0 to 7")
    if abs(run.vref1) >= SENTINEL or abs(run.idd_na) >= SENTINEL * 1e9 or abs(run.vdd) >= SENTINEL:
        raise MeasureError(f"{where}: a measure found nothing")
    if not run.end >= RUN_END * (1 - 1e-4):
        raise MeasureError(f"{where}: ends at {run.end:g} s, before {RUN_END:g} s")
    if not run.idd_na >= STUCK_NA:
        raise MeasureError(
            f"stuck: {where} draws {run.idd_na:.4g} nA over the last ms, below {STUCK_NA:g} nA"
        )
    if not abs(run.vdd - vdd) <= SUPPLY_TOLERANCE:
        raise MeasureError(f"{where}: the supply is {run.vdd:.4g} V, not the corner's {vdd:g} V")


def derive_code(runs):
    """The code, each step and its drift from 0 to 70 C, from the search runs alone."""
    if len(runs) != 2 * len(BITS):
        raise MeasureError(f"{len(runs)} search runs, {2 * len(BITS)} expected")
    code, steps, drifts = 0, [], {}
    for index, bit in enumerate(BITS):
        trial = code | 1 << bit
        cold, hot = runs[2 * index], runs[2 * index + 1]
        for run, celsius in ((cold, COLD), (hot, HOT)):
            if run.code != trial or run.celsius != celsius:
                raise MeasureError(
                    f"search step of bit {bit}: a run at code {run.code}, {run.celsius:g} C,"
                    f" where code {trial} at {celsius} C is due"
                )
        drifts[bit] = hot.vref1 - cold.vref1
        if drifts[bit] == 0:
            raise MeasureError(f"search step of bit {bit}: VREF1 neither rises nor falls from {COLD} to {HOT} C")
        kept = drifts[bit] < 0
        if kept:
            code = trial
        steps.append(Step(bit, kept, code))
    return code, steps, drifts


def describe(steps):
    words = [f"bit {step.bit} {'kept' if step.kept else 'cleared'} to code {step.code}" for step in steps]
    return ", ".join(words) or "no steps"


def check_log(log, vdd):
    if log.stop is not None:
        raise MeasureError(f"ngspice stopped: {log.stop}")
    if not log.done:
        raise MeasureError("the log ends before the sweep is done")
    for run in log.runs:
        check_run(run, vdd)
    plots = [run.plot for run in log.runs]
    if len(set(plots)) != len(plots):
        raise MeasureError("two runs share a plot, so a tran made no new one")

    searched = 2 * len(BITS)
    code, steps, drifts = derive_code(log.runs[:searched])
    if log.steps != steps:
        raise MeasureError(f"the log says {describe(log.steps)}; its values give {describe(steps)}")
    if log.chosen is None:
        raise MeasureError("the log names no chosen code")
    if log.chosen != code:
        raise MeasureError(f"the log chose code {log.chosen}, its values give {code}")

    sweep = log.runs[searched:]
    temperatures = [run.celsius for run in sweep]
    if temperatures != [*SWEEP, ROOM]:
        raise MeasureError(f"sweep at {temperatures} C, {[*SWEEP, ROOM]} C expected")
    if any(run.code != code for run in sweep):
        raise MeasureError(f"the sweep ran at codes {[run.code for run in sweep]}, not at the chosen {code}")

    room = sweep[-1]
    figures = {
        "code": code,
        "vref1_v": room.vref1,
        "tc_ppm": box_tc_ppm(list(SWEEP), [run.vref1 for run in sweep[:-1]]),
        "idd_na": room.idd_na,
    }
    for bit, drift in drifts.items():
        figures[f"drift_bit{bit}_mv"] = drift * 1e3
    return figures


def check_temperatures(text, runs):
    used = [float(value) for value in TEMP_LINE.findall(text)]
    asked = [run.celsius for run in runs]
    if used != asked:
        raise MeasureError(f"ngspice ran at {used} C, the log names {asked} C")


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


def bench(environ, simulate=run_ngspice):
    folder = pathlib.Path(required(environ, "SIGNOFF_DIR")).resolve()
    header = existing(environ, "SIGNOFF_HEADER")
    netlist = existing(environ, "SIGNOFF_NETLIST")
    vdd = number(required(environ, "SIGNOFF_VDD"), "$SIGNOFF_VDD")
    for path in (TOP, LOADS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if not folder.is_dir():
        raise MeasureError(f"$SIGNOFF_DIR: {folder} is no folder")

    deck = folder / "trim.sp"
    deck.write_text(build_deck(header, netlist, LOADS, top_block(TOP.read_text())))
    returncode, stdout, stderr = simulate(deck)

    stops = [match[1] for match in map(STOP_LINE.fullmatch, stdout.split("\n")) if match]
    if stops:
        raise MeasureError(f"ngspice stopped: {stops[0]}")
    errors = ngspice_errors(stdout + "\n" + stderr)
    if errors:
        raise MeasureError(f"ngspice: {'; '.join(errors[:3])}")
    if returncode != 0:
        raise MeasureError(f"ngspice exited with code {returncode}")
    log = parse_log(stdout)
    figures = check_log(log, vdd)
    check_temperatures(stdout, log.runs)
    return figures


def main(environ=None, simulate=run_ngspice, out=sys.stdout, err=sys.stderr):
    try:
        figures = bench(os.environ if environ is None else environ, simulate)
    except MeasureError as error:
        print(f"trim: {error}", file=err)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.7g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
