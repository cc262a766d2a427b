#!/usr/bin/env python3
"""Small-signal benches of the reference at its running operating point: the current source's loop gain
and slow mode, the output noise of VREF1, the rejection of supply ripple at VREF1 and at the rail, and
the quiet rail's loop gain, margins and load step."""

import argparse
import cmath
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import trim  # noqa: E402
from measure import MeasureError, check_running, read_wrdata, window_mean  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "bgr_top.spice"
LOADS = ROOT / "benches" / "loads.spice"

SETTLED_FROM = 14e-3
SETTLED_TO = 15e-3
OP_CURRENT_TOLERANCE = 0.02
OP_VOLTAGE_TOLERANCE = 1e-3

# the mirrors that close the loop from the NB diode, to the PB diode and to the resistor's gate diode
LOOP_MIRRORS = ("XNA1", "XNA2", "XNC1", "XNC2")
LOOP_BREAK = "NBX"
LOOP_LOW_HZ = 0.01
LOOP_HIGH_HZ = 1e6

# step of current into NB after the settle window, small enough to keep the loop linear
LOOP_CURRENT = "@m.xdut.xcs.xna1.msky130_fd_pr__nfet_g5v0d10v5[id]"
STEP_AT = 15.1e-3
STEP_EDGE = 1e-6
STEP_CURRENT = 1.25e-12
STEP_END = 26e-3
STEP_CHANGE = (0.002, 0.01)

# windows before the step and at the end of the run, and the drift each may show as a share of the change
BASELINE_WINDOW = 0.5e-3
FINAL_WINDOW = 0.5e-3
WINDOW_DRIFT_MAX = 0.001
FINAL_AFTER_TAU = 8

# fit of log(remaining share of the change) between two shares, then a check of the later tail
FIT_FROM = 0.5
FIT_TO = 0.1
CHECK_TO = 0.02
FIT_POINTS = 30
CHECK_POINTS = 10
FIT_RMS_MAX = 0.01
CHECK_ERROR_MAX = 0.002

NOISE_SPOTS = {"noise_10hz_nv": 10.0, "noise_1khz_nv": 1e3}

# the PSRR sweep, and the frequencies at which it prints a figure
PSRR_LOW_HZ = 10.0
PSRR_HIGH_HZ = 100e3
PSRR_SPOTS = {"psrr_100hz_db": 100.0, "psrr_1khz_db": 1e3, "psrr_10khz_db": 10e3, "psrr_100khz_db": 100e3}
PSRR_NODES = ("v(vref1)", "v(xdut.vq)")
NOISE_BAND_HZ = (0.1, 10.0)

# the rail's loop, broken for ac only at the pass gate
RAIL_PASS = "XPASS"
RAIL_GATE = "PG"
RAIL_BREAK = "PGB"
RAIL_DRIVE = "PGAC"
RAIL_LOW_HZ = 0.1
RAIL_HIGH_HZ = 1e6
RAIL_NODES = ("v(xdut.xrail.pg)", "v(xdut.xrail.pgb)")
RAIL_COPY_SOURCE = "v.xdut.xrail.vpasscopy"
RAIL_LOW_IMAGINARY_MAX = 0.01

# step of the rail's load after the settle window, about a tenth of the pass current, the settle band
# as a share of VQ's total change, and the least excursion that is read
RAIL_TRACE = "v(xdut.vq)"
RAIL_STEP_CURRENT = 2e-9
RAIL_SETTLE_BAND = 0.1
RAIL_STEP_FLOOR = 1e-6

# VTEST as in the application, or high as in the trim, with the test sinks and replica follower on
VTEST_TIES = {
    "low": ("* VTEST tied to VSS as in the application", "0"),
    "high": ("* VTEST tied to VDD through 10 kohm as in the trim\nRVTEST vdd vtest 10k", "vtest"),
}

FIXTURE = """\
* supply, 10 ohm source
VSUP sup 0 {source}
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

{tie}
XDUT vdd 0 trim2 trim1 trim0 {vtest} vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads
"""

SETTLE_CONTROL = f"""\
.control
set filetype=ascii
tran 10u {SETTLED_TO} {SETTLED_FROM}
write settle.raw
.endc
"""

STEP_FIXTURE = f"""\
* step into NB with a 1 us edge
ISTEP 0 xdut.nb pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + STEP_EDGE:.6g} {STEP_CURRENT:.6g})
"""

RAIL_STEP_FIXTURE = f"""\
* step of the rail's load with a 1 us edge
IRAILSTEP xdut.vq 0 pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + STEP_EDGE:.6g} {RAIL_STEP_CURRENT:.6g})
"""

NODE_NAME = re.compile(r"v\(([A-Za-z0-9_.]+)\)")
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.M)


def read_raw(path):
    """Vectors of an ascii raw file of one real analysis, as {name: [values]}."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: no ascii raw header") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} fields for {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise MeasureError(f"{path}: point {row[0]} where {point} was expected")
        for name, field in zip(names, row[1:]):
            value = trim.number(field, f"{path}: {name}")
            vectors[name].append(value)
    if points < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return vectors


def settled_state(vectors):
    """Node voltages at the end of the settle run, and the mean supply current over its window in nA."""
    time, current = vectors.get("time"), vectors.get("i(vsup)")
    if time is None or current is None:
        raise MeasureError("the settle run saved no time or i(vsup)")
    idd_na = -window_mean(time, current, time[0], time[-1]) * 1e9
    nodes = {}
    for name, values in vectors.items():
        found = NODE_NAME.fullmatch(name)
        if found:
            nodes[found[1]] = values[-1]
    for needed in ("vref1", "xdut.nb", "xdut.pb"):
        if needed not in nodes:
            raise MeasureError(f"the settle run saved no v({needed})")
    return nodes, idd_na


def nodesets(nodes):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items()))


def running_voltage(nodes, net):
    """Voltage after start-up of a net of the current source, a port of bgr_top or one of its own."""
    for name in (f"xdut.{net.lower()}", f"xdut.xcs.{net.lower()}"):
        if name in nodes:
            return nodes[name]
    raise MeasureError(f"the settle run saved no voltage of the current source's {net}")


def open_loop(netlist_text, nodes):
    """The current source with its loop broken at the gates of the mirrors fed by the NB diode.

    NBX drives those gates at the running NB with a unit ac signal, and copies of the mirrors on NB,
    whose other nodes are held at their running voltages, keep the NB diode's capacitive load."""
    found = re.search(r"(?ims)^\.subckt\s+bgr_current_source\b.*?^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise MeasureError("the netlist has no bgr_current_source")
    broken, copies, held = [], [], []
    for line in found[0].split("\n"):
        fields = line.split()
        if fields and fields[0].upper() in LOOP_MIRRORS:
            if fields[2] != "NB":
                raise MeasureError(f"{fields[0]} is not gated by NB: {line}")
            drain, source = fields[1], fields[3]
            copy_source = source if source == "VSS" else f"{source}_copy"
            copies.append(" ".join([f"{fields[0]}COPY", f"{drain}_copy", "NB", copy_source, *fields[4:]]))
            held += [net for net in (drain, source) if net != "VSS" and net not in held]
            fields[2] = LOOP_BREAK
            line = " ".join(fields)
        broken.append(line)
    gated = [line.split()[0].upper() for line in broken if line.split()[2:3] == [LOOP_BREAK]]
    if sorted(gated) != sorted(LOOP_MIRRORS):
        raise MeasureError(f"broke the loop at {gated}, not at {list(LOOP_MIRRORS)}")
    ends = broken.pop()
    broken += [
        f"VBREAK {LOOP_BREAK} VSS dc {running_voltage(nodes, 'NB'):.9g} ac 1",
        *copies,
        *(f"VHOLD{k} {net}_copy VSS dc {running_voltage(nodes, net):.9g}" for k, net in enumerate(held)),
        ends,
    ]
    return netlist_text[:found.start()] + "\n".join(broken) + netlist_text[found.end():]


def open_rail(netlist_text, nodes):
    """The rail with its loop broken for ac at the pass gate, and closed at DC so that the operating point
    is the running one.

    The pass's gate moves to PGB, which an inductor ties to PG at DC and a capacitor drives with a unit ac
    signal. A copy of the pass on PG, its drain held at the running VQ, keeps the gate load of PG."""
    found = re.search(r"(?ims)^\.subckt\s+bgr_rail\b.*?^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise MeasureError("the netlist has no bgr_rail")
    lines = found[0].split("\n")
    used = {field.upper() for line in lines if not line.startswith("*") for field in line.split()[1:]}
    for net in (RAIL_BREAK, RAIL_DRIVE, "VQ_COPY", "W_COPY", "W_HOLD"):
        if net in used:
            raise MeasureError(f"bgr_rail already has a net {net}")
    for name in ("xdut.vq", "xdut.xrail.w"):
        if name not in nodes:
            raise MeasureError(f"the settle run saved no v({name})")

    broken, copies = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper() == RAIL_PASS:
            if [net.upper() for net in fields[1:5]] != ["VQ", RAIL_GATE, "VDD", "W"]:
                raise MeasureError(f"{fields[0]} is not the pass from VDD to VQ gated by {RAIL_GATE}: {line}")
            copies.append(" ".join([f"{fields[0]}COPY", "VQ_copy", fields[2], fields[3], "W_copy", *fields[5:]]))
            fields[2] = RAIL_BREAK
            line = " ".join(fields)
        broken.append(line)
    gated = [line.split()[0] for line in broken if line.split()[2:3] == [RAIL_BREAK]]
    if len(copies) != 1 or len(gated) != 1:
        raise MeasureError(f"broke the rail's loop at {gated}, not once at {RAIL_PASS}")

    # the copy has a well of its own, because on W it would carry the test signal from the pass's well
    # into PG, a path at -180 degrees that hides the loop above 10 kHz
    # W floats at low supply and keeps the level that start-up left, so it is held there for DC only,
    # through a larger inductor than the break's because W is near 1e12 ohm at 0.1 Hz
    ends = broken.pop()
    broken += [
        f"LBREAK {RAIL_GATE} {RAIL_BREAK} 1e12",
        f"CBREAK {RAIL_BREAK} {RAIL_DRIVE} 1e12",
        f"VBREAK {RAIL_DRIVE} VSS dc 0 ac 1",
        *copies,
        f"VPASSCOPY VQ_copy VSS dc {nodes['xdut.vq']:.9g}",
        f"VWELLCOPY W_copy VSS dc {nodes['xdut.xrail.w']:.9g}",
        "LWELL W W_hold 1e15",
        f"VWELL W_hold VSS dc {nodes['xdut.xrail.w']:.9g}",
        ends,
    ]
    return netlist_text[:found.start()] + "\n".join(broken) + netlist_text[found.end():]


def step_control(trace):
    # a stop condition on time holds at every later point, so it is deleted before the run resumes
    lines = [".control", "set filetype=ascii", f"save all {trace}",
             f"stop when time > {SETTLED_TO}",
             f"tran 10u {STEP_END} {SETTLED_FROM}",
             "write settle.raw",
             "delete all",
             "resume",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"wrdata step.txt {trace}", ".endc"]
    return "\n".join(lines) + "\n"


def bench_fixture(source, vtest):
    if vtest not in VTEST_TIES:
        raise MeasureError(f"VTEST is tied low or high, not {vtest}")
    tie, port = VTEST_TIES[vtest]
    return FIXTURE.format(source=source, tie=tie, vtest=port)


# the step after the settle window of each kind that takes one, and the vector that it traces
STEPS = {
    "loop": ("a step into NB", STEP_FIXTURE, LOOP_CURRENT),
    "rail": ("a step of the rail's load", RAIL_STEP_FIXTURE, RAIL_TRACE),
}


def settle_deck(header, netlist, top, kind=None, vtest="low"):
    fixture = bench_fixture("pwl(0 0 100u {vdd})", vtest)
    if kind not in STEPS:
        return trim.corner_deck("settle: the reference after start-up", header, netlist, LOADS, top, fixture,
                                SETTLE_CONTROL)
    what, step, trace = STEPS[kind]
    return trim.corner_deck(f"settle: the reference after start-up, then {what}", header, netlist, LOADS, top,
                            fixture + "\n" + step, step_control(trace))


def op_lines():
    return [
        "op",
        "print -i(vsup) v(vref1) v(xdut.nb)",
    ]


def loop_control():
    lines = [".control", *op_lines(), f"ac dec 20 {LOOP_LOW_HZ} {LOOP_HIGH_HZ}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "wrdata loop.txt v(xdut.nb)", ".endc"]
    return "\n".join(lines)


def noise_control():
    low, high = NOISE_BAND_HZ
    lines = [".control", *op_lines(),
             "noise v(vref1) vsup dec 10 0.1 100k",
             "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "wrdata noise.txt onoise_spectrum",
             f"noise v(vref1) vsup dec 20 {low} {high}",
             "setplot noise4",
             "print onoise_total",
             ".endc"]
    return "\n".join(lines)


def psrr_control():
    lines = [".control", *op_lines(), f"ac dec 20 {PSRR_LOW_HZ:g} {PSRR_HIGH_HZ:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"wrdata psrr_ac.txt {' '.join(PSRR_NODES)}", ".endc"]
    return "\n".join(lines)


def rail_control():
    lines = [".control", *op_lines(), f"print {RAIL_TRACE} i({RAIL_COPY_SOURCE})",
             f"ac dec 20 {RAIL_LOW_HZ:g} {RAIL_HIGH_HZ:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"wrdata rail.txt {' '.join(RAIL_NODES)}", ".endc"]
    return "\n".join(lines)


def running_op(stdout, idd_tran, nodes, copy_na=0.0):
    """The operating point that ngspice found, checked against the end of the settle run.

    copy_na is drawn from the supply by a copy that only the bench adds, and is taken off."""
    printed = dict(PRINTED.findall(stdout))
    try:
        idd_op = trim.number(printed["-i(vsup)"], "op supply current") * 1e9 - copy_na
        vref1 = trim.number(printed["v(vref1)"], "op VREF1")
        nb = trim.number(printed["v(xdut.nb)"], "op NB")
    except KeyError as missing:
        raise MeasureError(f"the op printed no {missing}") from None
    if abs(idd_op - idd_tran) > OP_CURRENT_TOLERANCE * idd_tran:
        raise MeasureError(f"the op draws {idd_op:.4g} nA against {idd_tran:.4g} nA after start-up")
    for name, value in (("vref1", vref1), ("xdut.nb", nb)):
        if abs(value - nodes[name]) > OP_VOLTAGE_TOLERANCE:
            raise MeasureError(f"the op has v({name}) = {value:.6g} V against {nodes[name]:.6g} V after start-up")
    return idd_op


def rail_op(stdout, idd_tran, nodes):
    """The rail's operating point with its loop broken for ac: the running VQ, and the supply current
    without the pass's copy. Returns the supply current and the copy's, which is the pass current."""
    printed = dict(PRINTED.findall(stdout))
    try:
        vq = trim.number(printed[RAIL_TRACE], "op VQ")
        copy_na = trim.number(printed[f"i({RAIL_COPY_SOURCE})"], "op current of the pass's copy") * 1e9
    except KeyError as missing:
        raise MeasureError(f"the op printed no {missing}") from None
    if abs(vq - nodes["xdut.vq"]) > OP_VOLTAGE_TOLERANCE:
        raise MeasureError(f"the op has VQ = {vq:.6g} V against {nodes['xdut.vq']:.6g} V after start-up")
    if not copy_na > 0:
        raise MeasureError(f"the pass's copy carries {copy_na:.4g} nA")
    return running_op(stdout, idd_tran, nodes, copy_na), copy_na


def read_table(path, header):
    """Rows of numbers under the given header line, as ngspice's wrdata writes them with wr_vecnames."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such trace file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: header is not '{' '.join(header)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        rows.append([trim.number(field, f"{path}:{number}") for field in fields])
    return rows


def read_complex(path, *names):
    """Frequencies and the complex values of each vector, a tuple (frequency, value, ...) a row."""
    header = ["frequency"]
    for name in names:
        header += [name, name]
    rows = [(row[0], *(complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(len(names))))
            for row in read_table(path, header)]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    return rows


def corner(rows, level):
    """Frequency at which |L| first falls through level, interpolated in log frequency and log magnitude."""
    for (f0, l0), (f1, l1) in zip(rows, rows[1:]):
        if abs(l0) >= level > abs(l1):
            share = math.log(abs(l0) / level) / math.log(abs(l0) / abs(l1))
            return f0 * (f1 / f0) ** share
    raise MeasureError(f"|L| did not fall by 3 dB below {rows[-1][0]:g} Hz")


def loop_figures(rows):
    """DC loop gain, the gain 1/(1 - L) that the loop applies to a disturbance of I0, its peak over
    frequency, the phase of L, the frequency where |L| has fallen by 3 dB, and the slow mode's time
    constant that a single open-loop pole would give, 1/(1 - L) over that corner in rad/s."""
    frequency, gain = rows[0]
    if abs(gain.imag) > 0.01 * abs(gain):
        raise MeasureError(f"L at {frequency:g} Hz is {gain:.4g}, not yet real")
    if not 0 < gain.real < 1:
        raise MeasureError(f"the DC loop gain is {gain.real:.4g}, so the operating point cannot hold")
    amplification = [abs(1 / (1 - value)) for _, value in rows]
    edge = corner(rows, abs(gain) / math.sqrt(2))
    return {
        "loop_gain": gain.real,
        "loop_amp": 1 / (1 - gain.real),
        "loop_amp_peak": max(amplification),
        "loop_phase_deg": math.degrees(cmath.phase(gain)),
        "loop_bw_hz": edge,
        "loop_tau_single_pole_ms": 1e3 / (1 - gain.real) / (2 * math.pi * edge),
    }


def line_fit(times, values):
    """Least-squares line through the samples, each weighted by the time that it stands for, because
    ngspice's time points are not evenly spaced. Returns offset, slope and the weighted RMS residual."""
    weights = [(times[min(k + 1, len(times) - 1)] - times[max(k - 1, 0)]) / 2 for k in range(len(times))]
    total = sum(weights)
    if not total > 0:
        raise MeasureError("the fit's samples span no time")
    mean_t = sum(w * t for w, t in zip(weights, times)) / total
    mean_v = sum(w * v for w, v in zip(weights, values)) / total
    spread = sum(w * (t - mean_t) ** 2 for w, t in zip(weights, times))
    if not spread > 0:
        raise MeasureError("the fit's samples span no time")
    slope = sum(w * (t - mean_t) * (v - mean_v) for w, t, v in zip(weights, times, values)) / spread
    offset = mean_v - slope * mean_t
    error = sum(w * (v - offset - slope * t) ** 2 for w, t, v in zip(weights, times, values))
    return offset, slope, math.sqrt(error / total)


def half_drift(time, current, start, stop):
    middle = (start + stop) / 2
    return window_mean(time, current, middle, stop) - window_mean(time, current, start, middle)


def first_below(shares, level, begin):
    for index in range(begin, len(shares)):
        if shares[index] < level:
            return index
    raise MeasureError(f"the loop current never came within {100 * level:g}% of its settled change")


def step_levels(time, values):
    """The windows before the step and at the end of the run, and the mean of values over each."""
    if not time[0] < STEP_AT - BASELINE_WINDOW:
        raise MeasureError(f"the trace starts at {time[0]:g} s, too late for the level before the step")
    if not time[-1] - FINAL_WINDOW > STEP_AT:
        raise MeasureError(f"the trace ends at {time[-1]:g} s, too early for the level after the step")
    before = (STEP_AT - BASELINE_WINDOW, STEP_AT)
    settled = (time[-1] - FINAL_WINDOW, time[-1])
    return before, settled, window_mean(time, values, *before), window_mean(time, values, *settled)


def step_figures(time, current):
    """The loop current's recovery after the step into NB.

    The remaining share of the change falls as exp(-t / tau) once the fast modes have died away. tau is
    the slope of its logarithm from FIT_FROM down to FIT_TO, and the line is then checked against the
    later tail down to CHECK_TO, which the fit never saw."""
    before, settled, baseline, final = step_levels(time, current)
    if not baseline > 0:
        raise MeasureError(f"the loop current before the step is {baseline:.4g} A")
    change = final - baseline
    low, high = STEP_CHANGE
    if not low <= change / baseline <= high:
        raise MeasureError(f"the step moved the loop current by {100 * change / baseline:.4g}%, not by {100 * low:g} "
                           f"to {100 * high:g}% up")
    for where, (start, stop) in (("before the step", before), ("at the end of the run", settled)):
        drift = half_drift(time, current, start, stop)
        if abs(drift) > WINDOW_DRIFT_MAX * change:
            raise MeasureError(f"the loop current drifts by {100 * abs(drift) / change:.3g}% of the step's change "
                               f"{where}")

    after = [k for k, t in enumerate(time) if t > STEP_AT]
    times = [time[k] - STEP_AT for k in after]
    shares = [(final - current[k]) / change for k in after]
    fit_start = first_below(shares, FIT_FROM, 0)
    fit_stop = first_below(shares, FIT_TO, fit_start)
    check_stop = first_below(shares, CHECK_TO, fit_stop)
    if fit_stop - fit_start < FIT_POINTS:
        raise MeasureError(f"{fit_stop - fit_start} samples from {100 * FIT_FROM:g} to {100 * FIT_TO:g}% of the "
                           f"change are too few for a fit")
    if check_stop + 1 - fit_stop < CHECK_POINTS:
        raise MeasureError(f"{check_stop + 1 - fit_stop} samples after the fit are too few to check it")

    offset, slope, rms = line_fit(times[fit_start:fit_stop], [math.log(v) for v in shares[fit_start:fit_stop]])
    if not slope < 0:
        raise MeasureError(f"the remaining change grows with a slope of {slope:.4g} /s in its logarithm")
    tau = -1 / slope
    if rms > FIT_RMS_MAX:
        raise MeasureError(f"the fit of {1e3 * tau:.4g} ms misses the tail by {100 * rms:.3g}% RMS, so the "
                           f"recovery is not one exponential")
    held_out = max(abs(shares[k] - math.exp(offset + slope * times[k])) for k in range(fit_stop, check_stop + 1))
    if held_out > CHECK_ERROR_MAX:
        raise MeasureError(f"the fit of {1e3 * tau:.4g} ms misses the later tail by {100 * held_out:.3g}% of the "
                           f"change, so the recovery is not one exponential")
    if time[-1] - FINAL_WINDOW - STEP_AT < FINAL_AFTER_TAU * tau:
        raise MeasureError(f"the run ends before {FINAL_AFTER_TAU} time constants of {1e3 * tau:.4g} ms, so the "
                           f"settled level is not yet reached")
    return {"loop_tau_ms": 1e3 * tau, "loop_step_pct": 100 * change / baseline, "loop_fit_rms_pct": 100 * rms,
            "loop_holdout_pct": 100 * held_out}


def spectrum(path):
    return [tuple(row) for row in read_table(path, ["frequency", "onoise_spectrum"])]


def density_at(rows, frequency):
    for f, value in rows:
        if abs(f / frequency - 1) < 1e-6:
            if not value > 0:
                raise MeasureError(f"the noise density at {frequency:g} Hz is {value:g}")
            return value
    raise MeasureError(f"the noise run has no point at {frequency:g} Hz")


def noise_figures(rows, stdout):
    printed = dict(PRINTED.findall(stdout))
    if "onoise_total" not in printed:
        raise MeasureError("the noise run printed no onoise_total")
    total = trim.number(printed["onoise_total"], "onoise_total")
    if not total > 0:
        raise MeasureError(f"the integrated noise is {total:g} V")
    figures = {name: density_at(rows, frequency) * 1e9 for name, frequency in NOISE_SPOTS.items()}
    figures["noise_uv"] = total * 1e6
    return figures


def read_psrr(path):
    """Frequencies and the complex transfers from the supply to each of PSRR_NODES."""
    return read_complex(path, *PSRR_NODES)


def rejection_db(gain):
    if not abs(gain) > 0:
        raise MeasureError("a supply transfer of exactly zero")
    return -20 * math.log10(abs(gain))


def psrr_figures(rows):
    """PSRR of VREF1 and the rail's rejection at spot frequencies, and the least PSRR of VREF1 over the sweep."""
    figures = {}
    for name, frequency in PSRR_SPOTS.items():
        match = [row for row in rows if abs(row[0] / frequency - 1) < 1e-6]
        if not match:
            raise MeasureError(f"the sweep has no point at {frequency:g} Hz")
        figures[name] = rejection_db(match[0][1])
        figures[name.replace("psrr_", "vq_rej_")] = rejection_db(match[0][2])
    figures["psrr_min_db"] = min(rejection_db(row[1]) for row in rows)
    return figures


def read_rail(path):
    """Frequencies and the rail's loop gain L = -v(PG) / v(PGB)."""
    rows = []
    for frequency, gate, drive in read_complex(path, *RAIL_NODES):
        if not abs(drive) > 0:
            raise MeasureError(f"{path}: no signal at the pass gate at {frequency:g} Hz")
        rows.append((frequency, -gate / drive))
    return rows


def unwrapped_phase(values):
    """Phases in degrees, unwrapped from the first value on."""
    phases = [math.degrees(cmath.phase(values[0]))]
    for before, after in zip(values, values[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    return phases


def rail_margins(rows):
    """The rail's DC loop gain, unity-gain frequency, phase margin and gain margin, and notes on what the
    sweep left undecided.

    Unity is the first fall of |L| through 1, interpolated in log frequency; the phase is unwrapped from
    the lowest frequency. The gain margin is taken where the phase first reaches -180 degrees at or above
    unity; if it never does within the sweep, it is taken where the phase comes closest to -180 degrees,
    and a note says so."""
    frequency, gain = rows[0]
    if not gain.real > 0 or abs(gain.imag) > RAIL_LOW_IMAGINARY_MAX * abs(gain):
        raise MeasureError(f"the rail's L at {frequency:g} Hz is {gain:.4g}, not real and positive, so the sweep "
                           f"gives no DC loop gain")
    if not abs(gain) > 1:
        raise MeasureError(f"the rail's loop gain is {20 * math.log10(abs(gain)):.3g} dB at {frequency:g} Hz, "
                           f"so |L| never crosses 1")
    frequencies = [f for f, _ in rows]
    magnitudes = [abs(value) for _, value in rows]
    phases = unwrapped_phase([value for _, value in rows])

    for index in range(len(rows) - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            share = math.log(magnitudes[index]) / math.log(magnitudes[index] / magnitudes[index + 1])
            unity = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
            unity_phase = phases[index] + share * (phases[index + 1] - phases[index])
            break
    else:
        raise MeasureError(f"|L| does not fall through 1 below {frequencies[-1]:g} Hz")
    figures = {
        "rail_dc_gain_db": 20 * math.log10(abs(gain)),
        "rail_unity_hz": unity,
        "rail_pm_deg": 180 + unity_phase,
    }
    notes = []

    # gain margin at the first -180 degrees at or above unity
    above = list(zip(frequencies[index + 1:], magnitudes[index + 1:], phases[index + 1:]))
    points = [(1.0, unity_phase), *((m, p) for _, m, p in above)]
    margin = 0.0 if unity_phase <= -180 else None
    for (m0, p0), (m1, p1) in zip(points, points[1:]):
        if margin is None and p0 > -180 >= p1:
            share = (p0 + 180) / (p0 - p1)
            margin = -20 * math.log10(m0) - share * 20 * math.log10(m1 / m0)
    if margin is None:
        closest, magnitude, phase = min(above, key=lambda point: point[2])
        margin = -20 * math.log10(magnitude)
        notes.append(f"the phase stays above -180 degrees up to {frequencies[-1]:g} Hz, so rail_gm_db is -20 log10 |L| "
                     f"where the phase comes closest, {phase:.4g} degrees at {closest:.4g} Hz")
    figures["rail_gm_db"] = margin
    again = [f for f, m, _ in above if m >= 1]
    if again:
        notes.append(f"|L| rises through 1 again at {again[0]:g} Hz, above the unity at {unity:.4g} Hz")
    return figures, notes


def rail_step_figures(time, vq):
    """VQ through the step of the rail's load: its largest excursion from the level before the step, its
    total change, and its settle time.

    The settle time runs from the step to the last entry of VQ into a band of RAIL_SETTLE_BAND times the
    total change around its final level; the levels are means over the windows before the step and at the
    end of the run, and each must drift by less than a tenth of the band."""
    before, settled, baseline, final = step_levels(time, vq)
    after = [k for k, t in enumerate(time) if t > STEP_AT]
    excursion = max(abs(vq[k] - baseline) for k in after)
    if not excursion > RAIL_STEP_FLOOR:
        raise MeasureError(f"VQ moved by {1e6 * excursion:.3g} uV through the step, too little to read")
    band = RAIL_SETTLE_BAND * abs(final - baseline)
    for where, (start, stop) in (("before the step", before), ("at the end of the run", settled)):
        drift = half_drift(time, vq, start, stop)
        if abs(drift) > band / 10:
            raise MeasureError(f"VQ drifts by {1e3 * abs(drift):.3g} mV {where}, against a settle band of "
                               f"{1e3 * band:.3g} mV")

    outside = [k for k in after if abs(vq[k] - final) > band]
    if not outside:
        raise MeasureError("VQ never leaves its settle band, so it has no start to settle from")
    last = outside[-1]
    if last + 1 == len(time) or not time[last + 1] < settled[0]:
        raise MeasureError(f"VQ is outside its settle band of {1e3 * band:.3g} mV at {time[last]:g} s, too late "
                           f"to settle before the end of the run")
    edge = final + band if vq[last] > final else final - band
    share = (edge - vq[last]) / (vq[last + 1] - vq[last])
    entry = time[last] + share * (time[last + 1] - time[last])
    return {"rail_step_mv": 1e3 * excursion,
            "rail_step_change_mv": 1e3 * (final - baseline),
            "rail_step_settle_ms": 1e3 * (entry - STEP_AT)}


def simulate_or_fail(deck, simulate):
    returncode, stdout, stderr = simulate(deck)
    trim.check_ngspice(returncode, stdout, stderr)
    return stdout


def bench(kind, environ, simulate=trim.run_ngspice, vtest="low"):
    """Figures of one kind, and notes on what they leave out."""
    folder = pathlib.Path(trim.required(environ, "SIGNOFF_DIR")).resolve()
    header = trim.existing(environ, "SIGNOFF_HEADER")
    netlist = trim.existing(environ, "SIGNOFF_NETLIST")
    for path in (TOP, LOADS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    top = trim.top_block(TOP.read_text())

    settle = folder / "settle.sp"
    settle.write_text(settle_deck(header, netlist, top, kind, vtest))
    simulate_or_fail(settle, simulate)
    vectors = read_raw(folder / "settle.raw")
    if kind in STEPS and not vectors["time"][-1] < STEP_AT:
        raise MeasureError(f"the settle window runs to {vectors['time'][-1]:g} s, past the step")
    nodes, idd_tran = settled_state(vectors)
    check_running(idd_tran, "the settle window")
    notes = []
    if kind == "loop":
        # the gain over frequency stands without the slow mode, so a recovery that one exponential cannot
        # describe leaves loop_tau_ms unprinted, and its row unmeasured, rather than the whole bench
        trace = read_wrdata(folder / "step.txt", [LOOP_CURRENT])
        try:
            step = step_figures(trace["time"], trace[LOOP_CURRENT])
        except MeasureError as error:
            step = {}
            notes.append(f"no slow mode: {error}")
    elif kind == "rail":
        trace = read_wrdata(folder / "step.txt", [RAIL_TRACE])
        step = rail_step_figures(trace["time"], trace[RAIL_TRACE])

    cells = netlist
    if kind == "loop":
        cells = folder / "open_loop.spice"
        cells.write_text(open_loop(netlist.read_text(), nodes))
    elif kind == "rail":
        cells = folder / "open_rail.spice"
        cells.write_text(open_rail(netlist.read_text(), nodes))
    control = {"loop": loop_control, "noise": noise_control, "psrr": psrr_control, "rail": rail_control}[kind]()
    # the supply carries the ac input of the noise and PSRR runs only, so that L holds no supply path
    source = "dc {vdd}" if kind in ("loop", "rail") else "dc {vdd} ac 1"
    fixture = bench_fixture(source, vtest) + "\n" + nodesets(nodes) + "\n"
    deck = folder / f"{kind}.sp"
    deck.write_text(trim.corner_deck(f"{kind}: at the running operating point", header, cells, LOADS, top, fixture,
                                     control))
    stdout = simulate_or_fail(deck, simulate)
    if kind == "rail":
        idd_op, pass_na = rail_op(stdout, idd_tran, nodes)
        figures, notes = rail_margins(read_rail(folder / "rail.txt"))
        figures.update(step, rail_pass_na=pass_na)
    else:
        idd_op = running_op(stdout, idd_tran, nodes)
    if kind == "loop":
        figures = loop_figures(read_complex(folder / "loop.txt", "v(xdut.nb)"))
        figures.update(step)
    elif kind == "psrr":
        figures = psrr_figures(read_psrr(folder / "psrr_ac.txt"))
    elif kind == "noise":
        figures = noise_figures(spectrum(folder / "noise.txt"), stdout)
    figures["idd_na"] = idd_tran
    figures["op_idd_na"] = idd_op
    return figures, notes


def main(argv=None, environ=None, simulate=trim.run_ngspice, out=sys.stdout, err=sys.stderr):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("loop", "noise", "psrr", "rail"))
    parser.add_argument("--vtest", choices=tuple(VTEST_TIES), default="low",
                        help="VTEST tied to VSS (default), or to VDD through 10 kohm with the test sinks on")
    arguments = parser.parse_args(argv)
    try:
        figures, notes = bench(arguments.kind, os.environ if environ is None else environ, simulate, arguments.vtest)
    except MeasureError as error:
        print(f"{arguments.kind}: {error}", file=err)
        return 1
    for note in notes:
        print(f"{arguments.kind}: note: {note}", file=err)
    trim.print_figures(figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
