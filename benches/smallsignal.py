#!/usr/bin/env python3
"""Small-signal benches of the reference at its running operating point: the current source's loop gain
and slow mode, and the output noise of VREF1."""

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
STEP_END = 22e-3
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
NOISE_BAND_HZ = (0.1, 10.0)

FIXTURE = """\
* supply, 10 ohm source
VSUP sup 0 {source}
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm, VTEST tied to VSS as in the application
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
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


def step_control():
    # a stop condition on time holds at every later point, so it is deleted before the run resumes
    lines = [".control", "set filetype=ascii", f"save all {LOOP_CURRENT}",
             f"stop when time > {SETTLED_TO}",
             f"tran 10u {STEP_END} {SETTLED_FROM}",
             "write settle.raw",
             "delete all",
             "resume",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"wrdata step.txt {LOOP_CURRENT}", ".endc"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, top, step=False):
    fixture = FIXTURE.format(source="pwl(0 0 100u {vdd})")
    if not step:
        return trim.corner_deck("settle: the reference after start-up", header, netlist, LOADS, top, fixture,
                                SETTLE_CONTROL)
    return trim.corner_deck("settle: the reference after start-up, then a step into NB", header, netlist, LOADS, top,
                            fixture + "\n" + STEP_FIXTURE, step_control())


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


def running_op(stdout, idd_tran, nodes):
    """The operating point that ngspice found, checked against the end of the settle run."""
    printed = dict(PRINTED.findall(stdout))
    try:
        idd_op = trim.number(printed["-i(vsup)"], "op supply current") * 1e9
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


def read_complex(path, name):
    """Frequencies and complex values of one vector."""
    rows = [(frequency, complex(real, imaginary)) for frequency, real, imaginary in
            read_table(path, ["frequency", name, name])]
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


def step_figures(time, current):
    """The loop current's recovery after the step into NB.

    The remaining share of the change falls as exp(-t / tau) once the fast modes have died away. tau is
    the slope of its logarithm from FIT_FROM down to FIT_TO, and the line is then checked against the
    later tail down to CHECK_TO, which the fit never saw."""
    if not time[0] < STEP_AT - BASELINE_WINDOW:
        raise MeasureError(f"the trace starts at {time[0]:g} s, too late for the level before the step")
    if not time[-1] - FINAL_WINDOW > STEP_AT:
        raise MeasureError(f"the trace ends at {time[-1]:g} s, too early for the level after the step")
    before = (STEP_AT - BASELINE_WINDOW, STEP_AT)
    settled = (time[-1] - FINAL_WINDOW, time[-1])
    baseline = window_mean(time, current, *before)
    final = window_mean(time, current, *settled)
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


def simulate_or_fail(deck, simulate):
    returncode, stdout, stderr = simulate(deck)
    trim.check_ngspice(returncode, stdout, stderr)
    return stdout


def bench(kind, environ, simulate=trim.run_ngspice):
    folder = pathlib.Path(trim.required(environ, "SIGNOFF_DIR")).resolve()
    header = trim.existing(environ, "SIGNOFF_HEADER")
    netlist = trim.existing(environ, "SIGNOFF_NETLIST")
    for path in (TOP, LOADS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    top = trim.top_block(TOP.read_text())

    settle = folder / "settle.sp"
    settle.write_text(settle_deck(header, netlist, top, step=kind == "loop"))
    simulate_or_fail(settle, simulate)
    vectors = read_raw(folder / "settle.raw")
    if kind == "loop" and not vectors["time"][-1] < STEP_AT:
        raise MeasureError(f"the settle window runs to {vectors['time'][-1]:g} s, past the step")
    nodes, idd_tran = settled_state(vectors)
    check_running(idd_tran, "the settle window")
    if kind == "loop":
        trace = read_wrdata(folder / "step.txt", [LOOP_CURRENT])
        step = step_figures(trace["time"], trace[LOOP_CURRENT])

    cells = netlist
    if kind == "loop":
        cells = folder / "open_loop.spice"
        cells.write_text(open_loop(netlist.read_text(), nodes))
    control = loop_control() if kind == "loop" else noise_control()
    # the supply carries the ac input of the noise run only, so that L holds no supply path
    source = "dc {vdd}" if kind == "loop" else "dc {vdd} ac 1"
    fixture = FIXTURE.format(source=source) + "\n" + nodesets(nodes) + "\n"
    deck = folder / f"{kind}.sp"
    deck.write_text(trim.corner_deck(f"{kind}: at the running operating point", header, cells, LOADS, top, fixture,
                                     control))
    stdout = simulate_or_fail(deck, simulate)
    idd_op = running_op(stdout, idd_tran, nodes)
    if kind == "loop":
        figures = loop_figures(read_complex(folder / "loop.txt", "v(xdut.nb)"))
        figures.update(step)
    else:
        figures = noise_figures(spectrum(folder / "noise.txt"), stdout)
    figures["idd_na"] = idd_tran
    figures["op_idd_na"] = idd_op
    return figures


def main(argv=None, environ=None, simulate=trim.run_ngspice, out=sys.stdout, err=sys.stderr):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("loop", "noise"))
    arguments = parser.parse_args(argv)
    try:
        figures = bench(arguments.kind, os.environ if environ is None else environ, simulate)
    except MeasureError as error:
        print(f"{arguments.kind}: {error}", file=err)
        return 1
    trim.print_figures(figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
