#!/usr/bin/env python3
"""Figures of the reference's benches, computed from the traces that each deck writes."""

import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import junctions  # noqa: E402

STUCK_NA = 10.0
RESOLUTION = 1e-7
VREF1_RANGE = (1.12, 1.30)
VREF2R_IDLE_MAX = 0.05
# VTEST above this turns the replica follower on, which must then lift VREF2R
VTEST_HIGH = 0.5
VREF2R_ON_MIN = 0.3
CURRENT_BAND = 0.05
CURRENT_WINDOW = 0.1e-3
SETTLE_BAND = 0.01
FLAT_BAND = 2e-4
JUNCTION_COLUMNS = ["junction_max", "junction_index"]
RAIL_COLUMNS = ["v(xdut.vq)", "v(xdut.xrail.d)"]


class MeasureError(Exception):
    pass


class NeverSettled(MeasureError):
    """A stuck start-up, whose settle time is at least the length of the run."""

    def __init__(self, message, run_ms):
        super().__init__(message)
        self.run_ms = run_ms


def read_wrdata(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such trace file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    columns = {name: [] for name in ["time", *names]}
    index = {name: header.index(name) for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        for name, column in columns.items():
            column.append(values[index[name]])
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def interpolate(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"t = {at:g} s lies outside the trace, {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def window(time, values, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return (
        [start, *(t for t, _ in inside), stop],
        [interpolate(time, values, start), *(v for _, v in inside), interpolate(time, values, stop)],
    )


def window_mean(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], samples, samples[1:]))
    return area / (stop - start)


def settle_time(time, values, final, tolerance=0.01):
    """Time of the last entry into final +- tolerance * final."""
    band = abs(final) * tolerance
    outside = [i for i, v in enumerate(values) if abs(v - final) > band]
    if not outside:
        raise MeasureError("the trace never leaves the band, so it has no start to settle from")
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError("the trace ends outside the band")

    # the crossing lies between the last sample outside and the first one inside
    edge = final + band if values[last] > final else final - band
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last])


def current_settle_time(time, current, start, final, tolerance=CURRENT_BAND, width=CURRENT_WINDOW):
    """End of the last window of the given width after start whose mean lies outside final +- tolerance * final.

    The supply current is judged by window means, because the 10 ohm feed and the loads ring from sample to
    sample in the integration by far more than the band while their mean is steady."""
    if not width > 0:
        raise MeasureError("the windows of the current need a width above zero")
    count = int((time[-1] - start) / width + 1e-9)
    if count < 2:
        raise MeasureError(f"fewer than two windows of {width:g} s after {start:g} s")
    band = abs(final) * tolerance
    last = start
    for number in range(count):
        low = start + number * width

        # the last window may end a rounding error past the trace
        high = min(low + width, time[-1])
        if abs(window_mean(time, current, low, high) - final) > band:
            last = high
    if last >= start + count * width - 1e-12:
        raise MeasureError("the supply current ends outside its band")
    return last


def box_tc_ppm(temperatures, values):
    if len(temperatures) != len(values) or len(values) < 2:
        raise MeasureError("a box coefficient needs two or more temperatures, each with one value")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("the temperatures do not span a range")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def line_regulation_pct_per_v(vref_low, vref_high, vdd_low, vdd_high):
    if vdd_high <= vdd_low:
        raise MeasureError("the high supply must lie above the low one")
    return abs(vref_high - vref_low) / ((vref_high + vref_low) / 2) / (vdd_high - vdd_low) * 100


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def sine_amplitude(time, values, frequency, start, cycles):
    """Amplitude at frequency by a least-squares fit of offset, drift, sine and cosine over whole cycles."""
    if not frequency > 0:
        raise MeasureError("the fit needs a frequency above zero")
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError("the fit needs a whole number of cycles")
    stop = start + cycles / frequency
    times, samples = window(time, values, start, stop)
    if len(times) < 20 * cycles:
        raise MeasureError(f"{len(times)} samples for {cycles} cycles is too few for a fit")
    omega = 2 * math.pi * frequency
    basis = [
        [1.0, t - start, math.sin(omega * (t - start)), math.cos(omega * (t - start))] for t in times
    ]
    weights = [
        ((times[min(i + 1, len(times) - 1)] - times[max(i - 1, 0)]) / 2) for i in range(len(times))
    ]
    normal = [[sum(w * b[i] * b[j] for w, b in zip(weights, basis)) for j in range(4)] for i in range(4)]
    right = [sum(w * b[i] * v for w, b, v in zip(weights, basis, samples)) for i in range(4)]
    _, _, sine, cosine = solve(normal, right)
    return math.hypot(sine, cosine)


def supply_current_na(columns, start, stop):
    return -window_mean(columns["time"], columns["i(vsup)"], start, stop) * 1e9


def check_running(idd_na, where="the last ms"):
    if not idd_na >= STUCK_NA:
        raise MeasureError(f"stuck: the mean supply current over {where} is {idd_na:.4g} nA, below {STUCK_NA:g} nA")


def bench_vref(folder, vtest=0.0):
    columns = read_wrdata(folder / "vref.txt", ["v(vref1)", "v(vref2)", "v(vref2r)", "i(vsup)", "sink", "unit",
                                                "v(vdd)", "v(xdut.vq)", "s4", "rail"])
    time = columns["time"]
    stop = time[-1]
    start = stop - 1e-3
    idd_na = supply_current_na(columns, start, stop)
    check_running(idd_na)

    def mean(name):
        return window_mean(time, columns[name], start, stop)

    figures = {
        "idd_na": idd_na,
        "vref1_v": mean("v(vref1)"),
        "vref2_v": mean("v(vref2)"),
        "vref2r_v": mean("v(vref2r)"),
        "sink_na": mean("sink") * 1e9,
        "unit_na": mean("unit") * 1e9,
        "vq_v": mean("v(xdut.vq)"),
        "dropout_v": mean("v(vdd)") - mean("v(xdut.vq)"),
        "headroom_v": mean("v(xdut.vq)") - mean("s4"),
        "rail_na": mean("rail") * 1e9,
    }

    # a dead buffer leaves VREF1 and the supply current almost as they were, so its own figures are rows
    if not figures["unit_na"] > 0:
        raise MeasureError(f"the unit current of the VEB branch is {figures['unit_na']:.4g} nA")
    figures["sink_share"] = figures["sink_na"] / figures["unit_na"]
    if vtest < VTEST_HIGH:
        if not abs(figures["vref2r_v"]) <= VREF2R_IDLE_MAX:
            raise MeasureError(f"VREF2R is {figures['vref2r_v']:.4g} V with VTEST at VSS, above {VREF2R_IDLE_MAX:g} V")
    elif not figures["vref2r_v"] >= VREF2R_ON_MIN:
        raise MeasureError(f"VREF2R is {figures['vref2r_v']:.4g} V with VTEST at {vtest:g} V, so the replica is off")
    return figures


def final_vref1(columns, run_ms):
    """VREF1 over the last ms of a run that must end running; a stuck one never settles within run_ms."""
    time = columns["time"]
    stop = time[-1]
    try:
        check_running(supply_current_na(columns, stop - 1e-3, stop))
    except MeasureError as error:
        raise NeverSettled(str(error), run_ms) from None
    final = window_mean(time, columns["v(vref1)"], stop - 1e-3, stop)
    if not VREF1_RANGE[0] <= final <= VREF1_RANGE[1]:
        raise NeverSettled(f"stuck: VREF1 ends at {final:.4g} V, outside {VREF1_RANGE[0]} to {VREF1_RANGE[1]} V", run_ms)

    # a trace still moving at the end gives a wrong final value, and a settle time against it can pass
    drift = drift_pct(time, columns["v(vref1)"], stop - 1e-3, stop)
    if not abs(drift) <= FLAT_BAND * 100:
        raise NeverSettled(f"VREF1 still moves by {drift:.3g}% over the last ms, so it never settled in the run", run_ms)
    return final


def drift_pct(time, values, start, stop):
    """Change of the mean from the first to the second half of a window, in percent of the whole mean."""
    middle = (start + stop) / 2
    mean = window_mean(time, values, start, stop)
    return (window_mean(time, values, middle, stop) - window_mean(time, values, start, middle)) / mean * 100


def settled_before(columns, start, stop):
    """VREF1 over a window before an event, which must find the reference running, in range and flat."""
    time, vref1 = columns["time"], columns["v(vref1)"]
    where = f"the ms before {stop:g} s"
    check_running(supply_current_na(columns, start, stop), where)
    level = window_mean(time, vref1, start, stop)
    if not VREF1_RANGE[0] <= level <= VREF1_RANGE[1]:
        raise MeasureError(f"VREF1 is {level:.4g} V over {where}, outside {VREF1_RANGE[0]} to {VREF1_RANGE[1]} V")
    drift = drift_pct(time, vref1, start, stop)
    if not abs(drift) <= FLAT_BAND * 100:
        raise MeasureError(f"VREF1 still moves by {drift:.3g}% over {where}, so the event finds it unsettled")
    return level


def settle_after(time, values, start, final, tolerance=SETTLE_BAND):
    """Time from start to the last entry into final +- tolerance * final, zero if the trace stays inside."""
    after = [(t, v) for t, v in zip(time, values) if t >= start]
    if len(after) < 2:
        raise MeasureError(f"no trace after {start:g} s")
    if all(abs(v - final) <= abs(final) * tolerance for _, v in after):
        return 0.0
    return settle_time([t for t, _ in after], [v for _, v in after], final, tolerance) - start


def inside(time, values, start, stop):
    chosen = [v for t, v in zip(time, values) if start <= t <= stop]
    if not chosen:
        raise MeasureError(f"no sample from {start:g} to {stop:g} s")
    return chosen


def overshoot_pct(time, vref1, start, final):
    return (max(inside(time, vref1, start, time[-1])) - final) / final * 100


def peak_current_ua(columns, start, stop):
    return -min(inside(columns["time"], columns["i(vsup)"], start, stop)) * 1e6


def junction_list(folder):
    """The junctions that the run reduced, checked against the netlist in the deck that it simulated."""
    try:
        written = junctions.read_list(folder / "junctions.list")
        derived = junctions.junctions(folder / "run.sp")
    except junctions.NetlistError as error:
        raise MeasureError(str(error)) from None
    if written != derived:
        raise MeasureError("the junctions that the run reduced differ from those of the netlist in run.sp")
    return written


def largest_junction(columns, listed, start, stop):
    """Largest forward junction voltage from start to stop, with the junction and the time."""
    samples = [(v, i, t) for t, v, i in zip(columns["time"], columns["junction_max"], columns["junction_index"])
               if start <= t <= stop]
    if not samples:
        raise MeasureError(f"no junction sample from {start:g} to {stop:g} s")
    voltage, index, when = max(samples)
    number = round(index)
    if abs(index - number) > 1e-6 or not 0 <= number < len(listed):
        raise MeasureError(f"junction index {index:g} at {when:g} s is not one of the {len(listed)} junctions")
    return voltage, listed[number], when


def junction_report(label, found):
    voltage, junction, when = found
    return f"{label}: largest forward junction {voltage:.4f} V at {when * 1e3:.6g} ms, {junction.name}"


def time_above(time, values, level):
    """Total time that a trace spends above level, with linear crossings between samples."""
    total = 0.0
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if v0 > level and v1 > level:
            total += t1 - t0
        elif v0 > level or v1 > level:
            high = v0 if v0 > level else v1
            low = v1 if v0 > level else v0
            total += (t1 - t0) * (high - level) / (high - low)
    return total


def bench_startup(folder, ramp, report=print):
    columns = read_wrdata(folder / "startup.txt", ["v(vref1)", "i(vsup)", *JUNCTION_COLUMNS])
    time, vref1 = columns["time"], columns["v(vref1)"]
    if not time[0] <= ramp < time[-1] - 1e-3:
        raise MeasureError(f"the ramp ends at {ramp:g} s, outside the trace or in its last ms")
    final = final_vref1(columns, time[-1] * 1e3)
    listed = junction_list(folder)
    rise = largest_junction(columns, listed, time[0], time[-1])
    report(junction_report("rise", rise))

    # the overshoot reaches an error amplifier that follows VREF1, so the datasheet states it
    return {
        "settle_ms": settle_time(time, vref1, final) * 1e3,
        "settle_top_ms": settle_after(time, vref1, ramp, final) * 1e3,
        "vref1_final_v": final,
        "vref1_peak_v": max(vref1),
        "overshoot_pct": overshoot_pct(time, vref1, time[0], final),
        "above_range_us": time_above(time, vref1, VREF1_RANGE[1]) * 1e6,
        "junction_v": rise[0],
        "idd_peak_ua": peak_current_ua(columns, time[0], time[-1]),
    }


def bench_brownout(folder, down, back, edge, report=print):
    columns = read_wrdata(folder / "brownout.txt", ["v(vref1)", "i(vsup)", *JUNCTION_COLUMNS])
    time, vref1 = columns["time"], columns["v(vref1)"]
    stop = time[-1]
    if not time[0] <= down < back:
        raise MeasureError(f"the dip starts at {down:g} s, outside the trace or after the return at {back:g} s")
    if not time[0] < back + edge < stop - 1e-3:
        raise MeasureError(f"the supply returns from {back:g} s to {back + edge:g} s, outside the trace or in its last ms")
    final = final_vref1(columns, (stop - back) * 1e3)
    idd_final = supply_current_na(columns, stop - 1e-3, stop)
    listed = junction_list(folder)
    fall = largest_junction(columns, listed, down, back)
    rise = largest_junction(columns, listed, back, stop)
    report(junction_report("fall", fall))
    report(junction_report("return", rise))
    current = [-value * 1e9 for value in columns["i(vsup)"]]
    return {
        "vref1_final_v": final,
        "idd_final_na": idd_final,
        "recover_ms": settle_after(time, vref1, back, final) * 1e3,
        "idd_recover_ms": (current_settle_time(time, current, back, idd_final) - back) * 1e3,
        "settle_top_ms": settle_after(time, vref1, back + edge, final) * 1e3,
        "overshoot_pct": overshoot_pct(time, vref1, back, final),
        "junction_v": rise[0],
        "junction_fall_v": fall[0],
        "idd_peak_ua": peak_current_ua(columns, back, stop),
    }


def bench_step(folder, at, edge, report=print):
    columns = read_wrdata(folder / "step.txt", ["v(vref1)", "i(vsup)", *RAIL_COLUMNS, *JUNCTION_COLUMNS])
    time, vref1 = columns["time"], columns["v(vref1)"]
    stop = time[-1]
    if not (time[0] + 1e-3 <= at and at + edge < stop - 1e-3):
        raise MeasureError(f"the step from {at:g} s to {at + edge:g} s leaves no ms before it or after it")
    before = settled_before(columns, at - 1e-3, at)
    final = final_vref1(columns, (stop - at - edge) * 1e3)
    listed = junction_list(folder)
    step = largest_junction(columns, listed, at, stop)
    report(junction_report("step", step))
    return {
        "vref1_before_v": before,
        "vref1_final_v": final,
        "excursion_pct": max(abs(v - before) for v in inside(time, vref1, at, stop)) / before * 100,
        "settle_ms": settle_after(time, vref1, at + edge, final) * 1e3,
        "junction_v": step[0],
        "idd_peak_ua": peak_current_ua(columns, at, stop),
        **rail_figures(columns, at, stop),
    }


def rail_figures(columns, at, stop):
    """VQ before the step, its largest excursion after it, and the peak of the rail's default gate."""
    time, rail, default = columns["time"], columns[RAIL_COLUMNS[0]], columns[RAIL_COLUMNS[1]]
    vq_before = window_mean(time, rail, at - 1e-3, at)
    return {
        "vq_before_v": vq_before,
        "vq_excursion_mv": max(abs(v - vq_before) for v in inside(time, rail, at, stop)) * 1e3,
        "default_gate_peak_v": max(inside(time, default, at, stop)),
    }


def bench_line(folder, low_end, high_end, vdd_low, vdd_high):
    columns = read_wrdata(folder / "line.txt", ["v(vref1)", "i(vsup)"])
    time, vref1 = columns["time"], columns["v(vref1)"]
    check_running(supply_current_na(columns, low_end - 1e-3, low_end), f"the ms before {low_end:g} s")
    check_running(supply_current_na(columns, high_end - 1e-3, high_end), f"the ms before {high_end:g} s")
    vref_low = window_mean(time, vref1, low_end - 1e-3, low_end)
    vref_high = window_mean(time, vref1, high_end - 1e-3, high_end)
    return {
        "vref1_low_v": vref_low,
        "vref1_high_v": vref_high,
        "line_reg_pct_per_v": line_regulation_pct_per_v(vref_low, vref_high, vdd_low, vdd_high),
    }


def bench_psrr(folder, frequency, start, cycles):
    columns = read_wrdata(folder / "psrr.txt", ["v(vdd)", "v(vref1)", "i(vsup)"])
    time = columns["time"]
    check_running(supply_current_na(columns, start, start + 1e-3), f"the ms after {start:g} s")
    supply = sine_amplitude(time, columns["v(vdd)"], frequency, start, cycles)
    output = sine_amplitude(time, columns["v(vref1)"], frequency, start, cycles)

    # a fit of a flat trace returns rounding noise, so each ripple must stand above the trace resolution
    for name, amplitude in (("VDD", supply), ("VREF1", output)):
        level = abs(window_mean(time, columns[f"v({name.lower()})"], start, start + cycles / frequency))
        if not amplitude > RESOLUTION * max(level, 1.0):
            raise MeasureError(f"the {name} ripple of {amplitude:.3g} V lies below the resolution of the trace")
    name = "psrr_1k_db" if frequency == 1e3 else "psrr_db"
    return {name: 20 * math.log10(supply / output)}


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def stuck_figures(arguments):
    """Settle figures that a stuck run prints, each with the ms between its start and the run's."""
    if arguments.bench == "brownout":
        return {"recover_ms": 0.0, "idd_recover_ms": 0.0, "settle_top_ms": arguments.edge * 1e3}
    if arguments.bench == "startup":
        return {"settle_ms": 0.0, "settle_top_ms": arguments.ramp * 1e3}
    return {"settle_ms": 0.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    benches = parser.add_subparsers(dest="bench", required=True)
    vref = benches.add_parser("vref")
    vref.add_argument("--vtest", type=float, default=float(os.environ.get("SIGNOFF_VTEST", "0")),
                      help="voltage that drives VTEST through 10 kohm (default: $SIGNOFF_VTEST, else 0)")
    startup = benches.add_parser("startup")
    startup.add_argument(
        "--ramp", type=seconds, default=os.environ.get("SIGNOFF_RAMP"),
        help="time from 0 V to the top of the ramp (default: $SIGNOFF_RAMP)",
    )
    brownout = benches.add_parser("brownout")
    brownout.add_argument("--down", type=seconds, required=True, help="time at which the dip starts")
    brownout.add_argument(
        "--hold", type=seconds, default=os.environ.get("SIGNOFF_HOLD"),
        help="time from the start of the dip to the start of the return (default: $SIGNOFF_HOLD)",
    )
    brownout.add_argument(
        "--edge", type=seconds, default=os.environ.get("SIGNOFF_EDGE"),
        help="time that the return takes (default: $SIGNOFF_EDGE)",
    )
    step = benches.add_parser("step")
    step.add_argument("--at", type=seconds, required=True, help="time at which the step starts")
    step.add_argument("--edge", type=seconds, required=True, help="time that the step takes")
    line = benches.add_parser("line")
    line.add_argument("--low-end", type=seconds, required=True)
    line.add_argument("--high-end", type=seconds, required=True)
    line.add_argument("--vdd-low", type=float, required=True)
    line.add_argument("--vdd-high", type=float, required=True)
    psrr = benches.add_parser("psrr")
    psrr.add_argument(
        "--frequency", type=float, default=float(os.environ.get("SIGNOFF_FRIPPLE", "1e3")),
        help="ripple frequency in Hz (default: $SIGNOFF_FRIPPLE, else 1 kHz)",
    )
    psrr.add_argument("--start", type=seconds, required=True)
    psrr.add_argument("--cycles", type=int, default=4)
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(arguments.folder)
    try:
        if arguments.bench == "vref":
            figures = bench_vref(folder, arguments.vtest)
        elif arguments.bench == "startup":
            if arguments.ramp is None:
                raise MeasureError("the ramp time is given neither by --ramp nor by SIGNOFF_RAMP")
            figures = bench_startup(folder, arguments.ramp)
        elif arguments.bench == "brownout":
            if arguments.hold is None:
                raise MeasureError("the dip's hold time is given neither by --hold nor by SIGNOFF_HOLD")
            if arguments.edge is None:
                raise MeasureError("the return's edge is given neither by --edge nor by SIGNOFF_EDGE")
            figures = bench_brownout(folder, arguments.down, arguments.down + arguments.hold, arguments.edge)
        elif arguments.bench == "step":
            figures = bench_step(folder, arguments.at, arguments.edge)
        elif arguments.bench == "line":
            figures = bench_line(
                folder, arguments.low_end, arguments.high_end, arguments.vdd_low, arguments.vdd_high
            )
        else:
            figures = bench_psrr(folder, arguments.frequency, arguments.start, arguments.cycles)
    except NeverSettled as error:
        # the run length is a lower bound of the settle time, and it fails the row as it should
        figures = {name: error.run_ms - offset for name, offset in stuck_figures(arguments).items()}
        print(f"{arguments.bench}: {error}; {' and '.join(figures)} set to the length of the run", file=sys.stderr)
    except MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
