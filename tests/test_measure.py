import contextlib
import io
import math
import os
import pathlib
import shlex
import subprocess
import sys
import tempfile
import tomllib
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import junctions  # noqa: E402
import measure  # noqa: E402

MeasureError = measure.MeasureError


def write_trace(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def sample(stop, step):
    return [k * step for k in range(round(stop / step) + 1)]


def piecewise(knots, times):
    """Linear interpolation through (time, value) knots."""
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (t - t0) / (t1 - t0) * (v1 - v0))
                break
    return values


def write_vref(folder, current=lambda t: -(20e-9 + 1e-6 * t), vref2=0.6, sink=2e-9, unit=2.1e-9, vref2r=1e-5):
    times = sample(10e-3, 10e-6)
    write_trace(folder / "vref.txt", {
        "time": times,
        "v(vref1)": [1.2 + t for t in times],
        "v(vref2)": [vref2 - 2 * t for t in times],
        "v(vref2r)": [vref2r] * len(times),
        "i(vsup)": [current(t) for t in times],
        "sink": [sink + 1e-8 * t for t in times],
        "unit": [unit] * len(times),
        "v(vdd)": [2.8] * len(times),
        "v(xdut.vq)": [2.4] * len(times),
        "s4": [2.05] * len(times),
        "rail": [3e-9] * len(times),
    })


def write_netlist(folder):
    """The schematic case as the deck that the run simulated, with the junction list that the run wrote."""
    for name in ("junctions_schematic.sp", "junctions_cells.spice"):
        (folder / name).write_text((CASES / name).read_text())
    (folder / "run.sp").write_text((CASES / "junctions_schematic.sp").read_text())
    junctions.write_list(junctions.junctions(folder / "run.sp"), folder / "junctions.list")


def junction_columns(times, bumps):
    """Largest forward voltage of -0.05 V on junction 0, with triangles (centre, half-width, height, index)."""
    largest, index = [], []
    for t in times:
        value, number = -0.05, 0
        for centre, width, height, junction in bumps:
            bump = height * (1 - abs(t - centre) / width)
            if abs(t - centre) < width and bump > value:
                value, number = bump, junction
        largest.append(value)
        index.append(number)
    return {"junction_max": largest, "junction_index": index}


def write_startup(folder, final=1.25, current=-25e-9, tau=1e-3, bump=0.0, junction=0.45):
    """A first-order rise to final, plus a triangle of height bump from 0.1 to 0.3 ms; a forward junction
    of the given height (none with None) peaks on junction 2 at 50 us, and the current has a spike of
    40 uA at 20 us."""
    times = sample(20e-3, 5e-6)
    write_netlist(folder)
    write_trace(folder / "startup.txt", {
        "time": times,
        "v(vref1)": [final * (1 - math.exp(-t / tau)) + bump * max(0.0, 1 - abs(t - 0.2e-3) / 0.1e-3) for t in times],
        "i(vsup)": [-40e-6 if abs(t - 20e-6) < 1e-9 else current for t in times],
        **junction_columns(times, [] if junction is None else [(50e-6, 30e-6, junction, 2)]),
    })


def write_brownout(folder, final=1.25, dip=0.3, current=-25e-9, tau=0.5e-3, current_tau=None, overshoot=0.0):
    """Settled until the dip, down by dip volts at 8 ms, back from 9.01 ms with time constant tau.

    With current_tau, the supply current is a fifth of its final value from the dip on and comes back from
    9.01 ms with that time constant, under a ringing of +-4 times its value from one sample to the next.
    With overshoot, VREF1 returns from that many volts above final instead. Junction 4 is forward by
    0.6 V at 8.5 ms, on the fall, and junction 8 by 0.2 V at 9.1 ms, on the return."""
    times = sample(20e-3, 5e-6)
    values, currents = [], []
    for number, t in enumerate(times):
        if t < 8e-3:
            values.append(final)
        elif t < 9.01e-3:
            values.append(final - dip)
        elif overshoot:
            values.append(final + overshoot * math.exp(-(t - 9.01e-3) / tau))
        else:
            values.append(final - dip * math.exp(-(t - 9.01e-3) / tau))
        if current_tau is None or t < 8e-3:
            level = current
        elif t < 9.01e-3:
            level = current / 5
        else:
            level = current * (1 - 0.8 * math.exp(-(t - 9.01e-3) / current_tau))
        currents.append(level * (1 + (4 if number % 2 else -4)) if current_tau else level)
    write_netlist(folder)
    write_trace(folder / "brownout.txt", {
        "time": times, "v(vref1)": values, "i(vsup)": currents,
        **junction_columns(times, [(8.5e-3, 50e-6, 0.6, 4), (9.1e-3, 50e-6, 0.2, 8)]),
    })


def write_step(folder, before=1.25, after=1.255, excursion=0.03, tau=0.4e-3, current=-25e-9, late=0.0, at=8e-3):
    """Settled at before, then over the step from at to at + 10 us a jump of excursion volts that decays to
    after with time constant tau; junction 5 peaks at 0.12 V 20 us after the step. With late, VREF1 still
    climbs by that many volts a ms in the ms before the step."""
    times = sample(at + 5.01e-3, 5e-6)
    values = []
    for t in times:
        if t <= at:
            values.append(before + late * 1e3 * (t - at + 0.5e-3) * (t > at - 1e-3))
        elif t < at + 10e-6 - 1e-12:
            values.append(before + excursion * (t - at) / 10e-6)
        else:
            values.append(after + (before + excursion - after) * math.exp(-(t - at - 10e-6) / tau))
    write_netlist(folder)
    write_trace(folder / "step.txt", {
        "time": times, "v(vref1)": values,
        "i(vsup)": [-2e-6 if abs(t - at - 5e-6) < 1e-9 else current for t in times],
        "v(xdut.vq)": [2.4 + (0.012 if abs(t - at - 30e-6) < 1e-9 else 0.0) for t in times],
        "v(xdut.xrail.d)": [0.0 if t < at else 0.05 * math.exp(-(t - at) / 1e-4) for t in times],
        **junction_columns(times, [(at + 20e-6, 20e-6, 0.12, 5)]),
    })


def write_line(folder, current_low=-25e-9, current_high=-25e-9):
    times = sample(20e-3, 10e-6)

    # start-up and the overshoot after the step lie outside both windows
    knots = [(0.0, 0.0), (2e-3, 1.2), (10e-3, 1.2), (10.5e-3, 1.25), (12e-3, 1.2034), (20e-3, 1.2034)]
    write_trace(folder / "line.txt", {
        "time": times,
        "v(vref1)": piecewise(knots, times),
        "i(vsup)": [current_low if t < 10e-3 else current_high for t in times],
    })


def write_psrr(folder, supply_ripple=50e-3, output_ripple=0.5e-3, current=-25e-9, frequency=1e3):
    times = sample(12e-3 + 5 / frequency, 2e-3 / frequency)
    omega = 2 * math.pi * frequency
    write_trace(folder / "psrr.txt", {
        "time": times,
        "v(vdd)": [3.6 + (supply_ripple * math.sin(omega * (t - 10e-3)) if t > 10e-3 else 0) for t in times],
        "v(vref1)": [1.28 + 0.3 * t + output_ripple * math.sin(omega * t + 1.0) for t in times],
        "i(vsup)": [current] * len(times),
    })


class TraceFolder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class ReadWrdataTest(TraceFolder):
    def test_reads_ngspice_layout_by_column_name(self):
        columns = measure.read_wrdata(CASES / "measure_ngspice_startup_tail.txt", ["i(vsup)", "v(vref1)"])
        self.assertEqual(columns["time"], [1.99852085e-02, 1.99902085e-02, 1.99952085e-02, 2.0e-02])
        self.assertEqual(columns["v(vref1)"], [1.28166308] * 4)
        self.assertEqual(columns["i(vsup)"][1], -2.48260832e-08)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "no such trace file"):
            measure.read_wrdata(self.folder / "vref.txt", ["v(vref1)"])

    def test_missing_column_fails(self):
        path = self.write("vref.txt", " time v(vref1)\n 0 1.2\n 1 1.2\n")
        with self.assertRaisesRegex(MeasureError, r"no column for i\(vsup\)"):
            measure.read_wrdata(path, ["v(vref1)", "i(vsup)"])

    def test_header_not_starting_with_time_fails(self):
        for header in ["v(vref1) time", "index v(vref1)", "0.0 1.2", ""]:
            with self.subTest(header=header):
                path = self.write("vref.txt", f"{header}\n 0 1.2\n 1 1.2\n")
                with self.assertRaisesRegex(MeasureError, "header"):
                    measure.read_wrdata(path, ["v(vref1)"])

    def test_non_number_fails(self):
        path = self.write("vref.txt", " time v(vref1)\n 0 1.2\n 1 1.2x\n")
        with self.assertRaisesRegex(MeasureError, ":3:"):
            measure.read_wrdata(path, ["v(vref1)"])

    def test_value_not_finite_fails(self):
        path = self.write("vref.txt", " time v(vref1)\n 0 1.2\n 1 nan\n")
        with self.assertRaisesRegex(MeasureError, "not finite"):
            measure.read_wrdata(path, ["v(vref1)"])

    def test_short_row_fails(self):
        path = self.write("vref.txt", " time v(vref1) i(vsup)\n 0 1.2 -2e-8\n 1 1.2\n")
        with self.assertRaisesRegex(MeasureError, "2 fields, 3 expected"):
            measure.read_wrdata(path, ["v(vref1)"])

    def test_time_not_increasing_fails(self):
        for times in [(0, 1, 1), (0, 2, 1)]:
            with self.subTest(times=times):
                rows = "".join(f" {t} 1.2\n" for t in times)
                path = self.write("vref.txt", " time v(vref1)\n" + rows)
                with self.assertRaisesRegex(MeasureError, "time does not increase"):
                    measure.read_wrdata(path, ["v(vref1)"])

    def test_single_sample_fails(self):
        path = self.write("vref.txt", " time v(vref1)\n 0 1.2\n")
        with self.assertRaisesRegex(MeasureError, "fewer than two"):
            measure.read_wrdata(path, ["v(vref1)"])


class WindowMeanTest(unittest.TestCase):
    def test_mean_of_ramp_is_value_at_window_centre(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
        values = [1 + 2 * t for t in times]
        self.assertAlmostEqual(measure.window_mean(times, values, 2.5, 7.25), 1 + 2 * 4.875, places=12)

    def test_mean_weights_samples_by_time(self):
        times = [0.0, 1.0, 2.0, 10.0]
        values = [0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(measure.window_mean(times, values, 0.0, 10.0), 0.85, places=12)

    def test_window_outside_trace_fails(self):
        times, values = [0.0, 1.0, 2.0], [1.0, 1.0, 1.0]
        for start, stop in [(-0.5, 1.0), (1.0, 2.5)]:
            with self.subTest(start=start, stop=stop):
                with self.assertRaisesRegex(MeasureError, "outside the trace"):
                    measure.window_mean(times, values, start, stop)

    def test_empty_window_fails(self):
        times, values = [0.0, 1.0, 2.0], [1.0, 1.0, 1.0]
        for start, stop in [(1.0, 1.0), (1.5, 0.5)]:
            with self.subTest(start=start, stop=stop):
                with self.assertRaisesRegex(MeasureError, "empty window"):
                    measure.window_mean(times, values, start, stop)


class SettleTimeTest(unittest.TestCase):
    step = 10e-6
    tau = 1e-3

    def test_decay_from_above(self):
        times = sample(10e-3, self.step)
        values = [1.2 * (1 + 0.5 * math.exp(-t / self.tau)) for t in times]
        expected = self.tau * math.log(0.5 / 0.01)
        self.assertAlmostEqual(measure.settle_time(times, values, 1.2), expected, delta=self.step / 10)

    def test_rise_from_below(self):
        times = sample(10e-3, self.step)
        values = [1.2 * (1 - 0.8 * math.exp(-t / self.tau)) for t in times]
        expected = self.tau * math.log(0.8 / 0.01)
        self.assertAlmostEqual(measure.settle_time(times, values, 1.2), expected, delta=self.step / 10)

    def test_last_exit_on_high_side(self):
        times = [k * 1e-3 for k in range(9)]
        values = [0.0, 1.005, 0.97, 1.0, 1.02, 1.0, 1.004, 0.996, 1.0]
        # leaves at 1.02 (4 ms), back at 1.0 (5 ms): the edge 1.01 lies half-way
        self.assertAlmostEqual(measure.settle_time(times, values, 1.0), 4.5e-3, delta=1e-12)

    def test_last_exit_on_low_side(self):
        times = [k * 1e-3 for k in range(9)]
        values = [0.0, 1.005, 1.02, 1.0, 0.97, 1.0, 1.004, 0.996, 1.0]
        # leaves at 0.97 (4 ms), back at 1.0 (5 ms): the edge 0.99 lies two thirds of the way
        self.assertAlmostEqual(measure.settle_time(times, values, 1.0), 4e-3 + 2e-3 / 3, delta=1e-12)

    def test_trace_that_never_leaves_band_fails(self):
        with self.assertRaisesRegex(MeasureError, "never leaves"):
            measure.settle_time([0.0, 1.0, 2.0], [1.0, 1.005, 1.0], 1.0)

    def test_trace_ending_outside_band_fails(self):
        with self.assertRaisesRegex(MeasureError, "ends outside"):
            measure.settle_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.02], 1.0)


class BoxTcTest(unittest.TestCase):
    def test_known_coefficient(self):
        ppm = measure.box_tc_ppm([0.0, 27.0, 70.0], [1.2, 1.203, 1.2015])
        self.assertAlmostEqual(ppm, 35.6697, places=3)

    def test_maximum_first_or_last_gives_same_coefficient(self):
        for values in [[1.21, 1.20, 1.205], [1.205, 1.20, 1.21], [1.20, 1.21, 1.205], [1.205, 1.21, 1.20]]:
            with self.subTest(values=values):
                self.assertAlmostEqual(measure.box_tc_ppm([0.0, 35.0, 70.0], values), 118.5536, places=3)

    def test_unsorted_temperatures_span_full_range(self):
        self.assertAlmostEqual(measure.box_tc_ppm([70.0, 0.0, 35.0], [1.21, 1.20, 1.205]), 118.5536, places=3)

    def test_single_temperature_fails(self):
        with self.assertRaises(MeasureError):
            measure.box_tc_ppm([27.0], [1.2])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            measure.box_tc_ppm([0.0, 70.0], [1.2, 1.21, 1.22])

    def test_no_temperature_span_fails(self):
        with self.assertRaisesRegex(MeasureError, "span"):
            measure.box_tc_ppm([27.0, 27.0], [1.2, 1.21])


class LineRegulationTest(unittest.TestCase):
    def test_known_step(self):
        self.assertAlmostEqual(measure.line_regulation_pct_per_v(1.2, 1.2017, 2.8, 4.5), 0.083274, places=6)

    def test_falling_output_gives_same_positive_figure(self):
        self.assertAlmostEqual(measure.line_regulation_pct_per_v(1.2017, 1.2, 2.8, 4.5), 0.083274, places=6)

    def test_supply_not_rising_fails(self):
        for vdd_low, vdd_high in [(4.5, 2.8), (2.8, 2.8)]:
            with self.subTest(vdd_low=vdd_low, vdd_high=vdd_high):
                with self.assertRaises(MeasureError):
                    measure.line_regulation_pct_per_v(1.2, 1.2017, vdd_low, vdd_high)


class SineAmplitudeTest(unittest.TestCase):
    frequency = 1e3

    def trace(self, step, amplitude=1e-3):
        times = sample(16e-3, step)
        omega = 2 * math.pi * self.frequency
        values = [1.28 + 2.0 * t + amplitude * math.sin(omega * t + 0.7) for t in times]
        return times, values

    def test_amplitude_with_offset_and_drift(self):
        times, values = self.trace(2e-6)
        amplitude = measure.sine_amplitude(times, values, self.frequency, 12e-3, 4)
        self.assertAlmostEqual(amplitude, 1e-3, delta=1e-9)

    def test_fraction_of_cycle_fails(self):
        times, values = self.trace(2e-6)
        for cycles in [0.5, 1.5, 0]:
            with self.subTest(cycles=cycles):
                with self.assertRaisesRegex(MeasureError, "whole number"):
                    measure.sine_amplitude(times, values, self.frequency, 12e-3, cycles)

    def test_too_few_samples_fails(self):
        times, values = self.trace(100e-6)
        with self.assertRaisesRegex(MeasureError, "too few"):
            measure.sine_amplitude(times, values, self.frequency, 12e-3, 4)

    def test_fit_past_trace_end_fails(self):
        times, values = self.trace(2e-6)
        with self.assertRaisesRegex(MeasureError, "outside the trace"):
            measure.sine_amplitude(times, values, self.frequency, 13e-3, 4)


class CheckRunningTest(unittest.TestCase):
    def test_current_at_limit_passes(self):
        measure.check_running(10.0)

    def test_current_below_limit_is_stuck(self):
        with self.assertRaisesRegex(MeasureError, "stuck"):
            measure.check_running(9.99)

    def test_current_not_a_number_is_stuck(self):
        with self.assertRaisesRegex(MeasureError, "stuck"):
            measure.check_running(float("nan"))


class BenchVrefTest(TraceFolder):
    def test_figures_are_means_over_last_ms(self):
        write_vref(self.folder)
        figures = measure.bench_vref(self.folder)
        self.assertAlmostEqual(figures["idd_na"], 29.5, places=6)
        self.assertAlmostEqual(figures["vref1_v"], 1.2095, places=9)
        self.assertAlmostEqual(figures["vref2_v"], 0.581, places=9)

    def test_low_supply_current_is_stuck(self):
        write_vref(self.folder, lambda t: -9e-9)
        with self.assertRaisesRegex(MeasureError, "stuck"):
            measure.bench_vref(self.folder)

    def test_current_of_wrong_sign_is_stuck(self):
        write_vref(self.folder, lambda t: 25e-9)
        with self.assertRaisesRegex(MeasureError, "stuck"):
            measure.bench_vref(self.folder)

    def test_buffer_figures(self):
        write_vref(self.folder)
        figures = measure.bench_vref(self.folder)
        # sink 2 nA + 10 nA/s t, mean over 9 to 10 ms
        self.assertAlmostEqual(figures["sink_na"], 2.095, places=9)
        self.assertAlmostEqual(figures["unit_na"], 2.1, places=9)
        self.assertAlmostEqual(figures["vref2r_v"], 1e-5, places=12)

    def test_vref2_is_printed_in_and_out_of_range(self):
        # 0.6 V less 2 V/s t averages 0.019 V below the value at zero over the last ms
        for vref2 in (0.3, 0.6, 0.9):
            with self.subTest(vref2=vref2):
                write_vref(self.folder, vref2=vref2)
                self.assertAlmostEqual(measure.bench_vref(self.folder)["vref2_v"], vref2 - 0.019, places=9)

    def test_sink_share_against_its_own_unit(self):
        # the sink's mean is 0.095 nA above its value at zero
        for sink, unit, share in [(1.905e-9, 2.0e-9, 1.0), (0.905e-9, 2.0e-9, 0.5), (0.905e-9, 4.0e-9, 0.25),
                                  (3.905e-9, 2.0e-9, 2.0)]:
            with self.subTest(sink=sink, unit=unit):
                write_vref(self.folder, sink=sink, unit=unit)
                self.assertAlmostEqual(measure.bench_vref(self.folder)["sink_share"], share, places=9)

    def test_dead_sink_gives_a_small_share(self):
        write_vref(self.folder, sink=-0.095e-9)
        self.assertAlmostEqual(measure.bench_vref(self.folder)["sink_share"], 0.0, places=9)

    def test_no_unit_current_fails(self):
        for unit in [0.0, -2.1e-9]:
            with self.subTest(unit=unit):
                write_vref(self.folder, unit=unit)
                with self.assertRaisesRegex(MeasureError, "unit current"):
                    measure.bench_vref(self.folder)

    def test_replica_on_in_the_application_fails(self):
        write_vref(self.folder, vref2r=0.5)
        with self.assertRaisesRegex(MeasureError, "VREF2R"):
            measure.bench_vref(self.folder)

    def test_replica_must_be_on_with_vtest_high(self):
        write_vref(self.folder, vref2r=0.5)
        self.assertAlmostEqual(measure.bench_vref(self.folder, vtest=1.3)["vref2r_v"], 0.5, places=9)
        write_vref(self.folder)
        with self.assertRaisesRegex(MeasureError, "replica is off"):
            measure.bench_vref(self.folder, vtest=1.3)

    def test_rail_figures(self):
        write_vref(self.folder)
        figures = measure.bench_vref(self.folder)
        self.assertAlmostEqual(figures["vq_v"], 2.4, places=9)
        self.assertAlmostEqual(figures["dropout_v"], 0.4, places=9)
        self.assertAlmostEqual(figures["headroom_v"], 0.35, places=9)
        self.assertAlmostEqual(figures["rail_na"], 3.0, places=9)

    def test_missing_buffer_column_fails(self):
        times = sample(10e-3, 10e-6)
        write_trace(self.folder / "vref.txt", {
            "time": times, "v(vref1)": [1.2] * len(times), "v(vref2)": [0.6] * len(times),
            "i(vsup)": [-25e-9] * len(times),
        })
        with self.assertRaisesRegex(MeasureError, "no column"):
            measure.bench_vref(self.folder)


class BenchStartupTest(TraceFolder):
    def measure(self, ramp=0.1e-3):
        self.reports = []
        return measure.bench_startup(self.folder, ramp, report=self.reports.append)

    def test_settle_time_and_final_value(self):
        write_startup(self.folder, 1.25)
        figures = self.measure()
        self.assertAlmostEqual(figures["settle_ms"], math.log(100), delta=0.005)
        self.assertAlmostEqual(figures["settle_top_ms"], math.log(100) - 0.1, delta=0.005)
        self.assertAlmostEqual(figures["vref1_final_v"], 1.25, places=6)

    def test_settled_before_top_of_ramp_gives_zero(self):
        write_startup(self.folder, 1.25)
        self.assertEqual(self.measure(ramp=5e-3)["settle_top_ms"], 0.0)

    def test_final_vref1_outside_range_is_stuck(self):
        for final in [1.10, 1.32]:
            with self.subTest(final=final):
                write_startup(self.folder, final)
                with self.assertRaisesRegex(MeasureError, "stuck: VREF1 ends"):
                    self.measure()

    def test_low_supply_current_is_stuck(self):
        write_startup(self.folder, 1.25, current=-2e-9)
        with self.assertRaisesRegex(MeasureError, "stuck"):
            self.measure()

    def test_trace_still_moving_never_settled(self):
        write_startup(self.folder, 1.25, tau=4e-3)
        with self.assertRaisesRegex(measure.NeverSettled, "still moves"):
            self.measure()

    def test_known_overshoot(self):
        # at 0.2 ms the rise stands at 1.25 (1 - exp(-0.2)) = 0.2266 V, so a bump of 1.2 V peaks at 1.4266 V;
        # the time above 1.30 V runs between the roots of the trace on either side of the peak
        write_startup(self.folder, 1.25, bump=1.2)
        figures = self.measure()

        def trace(t):
            return 1.25 * (1 - math.exp(-t / 1e-3)) + 1.2 * max(0.0, 1 - abs(t - 0.2e-3) / 0.1e-3)

        def root(low, high):
            for _ in range(60):
                middle = (low + high) / 2
                if (trace(middle) > 1.30) == (trace(low) > 1.30):
                    low = middle
                else:
                    high = middle
            return low

        expected = root(0.2e-3, 0.3e-3) - root(0.1e-3, 0.2e-3)
        self.assertAlmostEqual(figures["vref1_peak_v"], trace(0.2e-3), places=6)
        self.assertAlmostEqual(figures["overshoot_pct"], (trace(0.2e-3) - 1.25) / 1.25 * 100, delta=1e-4)
        self.assertAlmostEqual(figures["above_range_us"], expected * 1e6, delta=0.05)

    def test_no_overshoot_spends_no_time_above(self):
        write_startup(self.folder, 1.25)
        figures = self.measure()
        self.assertEqual(figures["above_range_us"], 0.0)
        self.assertLessEqual(figures["vref1_peak_v"], 1.25)
        self.assertAlmostEqual(figures["overshoot_pct"], 0.0, delta=1e-4)

    def test_largest_junction_and_its_name(self):
        write_startup(self.folder, 1.25, junction=0.45)
        figures = self.measure()
        self.assertAlmostEqual(figures["junction_v"], 0.45, places=9)
        self.assertEqual(self.reports, [
            "rise: largest forward junction 0.4500 V at 0.05 ms, xdut.na to xdut.tail (p+ junction of xdut.xp1)"
        ])

    def test_reverse_junctions_give_their_negative_figure(self):
        write_startup(self.folder, 1.25, junction=None)
        self.assertAlmostEqual(self.measure()["junction_v"], -0.05, places=9)

    def test_peak_supply_current(self):
        write_startup(self.folder, 1.25)
        self.assertAlmostEqual(self.measure()["idd_peak_ua"], 40.0, places=9)

    def test_junction_list_unlike_the_netlist_fails(self):
        write_startup(self.folder, 1.25)
        listed = junctions.read_list(self.folder / "junctions.list")
        junctions.write_list(listed[:-1], self.folder / "junctions.list")
        with self.assertRaisesRegex(MeasureError, "differ from those of the netlist in run.sp"):
            self.measure()

    def test_missing_junction_list_fails(self):
        write_startup(self.folder, 1.25)
        (self.folder / "junctions.list").unlink()
        with self.assertRaisesRegex(MeasureError, "no junction list"):
            self.measure()

    def test_junction_index_outside_list_fails(self):
        write_startup(self.folder, 1.25)
        trace = self.folder / "startup.txt"
        columns = measure.read_wrdata(trace, ["v(vref1)", "i(vsup)", "junction_max", "junction_index"])
        columns["junction_index"] = [9 if index == 2 else index for index in columns["junction_index"]]
        write_trace(trace, columns)
        with self.assertRaisesRegex(MeasureError, "junction index 9 .* not one of the 9 junctions"):
            self.measure()

    def test_trace_without_junction_columns_fails(self):
        write_startup(self.folder, 1.25)
        trace = self.folder / "startup.txt"
        columns = measure.read_wrdata(trace, ["v(vref1)", "i(vsup)"])
        write_trace(trace, {name: columns[name] for name in ("time", "v(vref1)", "i(vsup)")})
        with self.assertRaisesRegex(MeasureError, "no column for junction_max, junction_index"):
            self.measure()

    def test_ramp_past_trace_fails(self):
        write_startup(self.folder, 1.25)
        with self.assertRaisesRegex(MeasureError, "ramp ends"):
            self.measure(ramp=19.5e-3)


class BenchBrownoutTest(TraceFolder):
    def measure(self, back=9.01e-3, edge=10e-6):
        self.reports = []
        return measure.bench_brownout(self.folder, 8e-3, back, edge, report=self.reports.append)

    def test_known_recovery(self):
        write_brownout(self.folder, 1.25, dip=0.3, tau=0.5e-3)
        figures = self.measure()
        # back within 1% when 0.3 exp(-t / tau) falls to 12.5 mV
        self.assertAlmostEqual(figures["recover_ms"], 0.5 * math.log(0.3 / 0.0125), delta=0.005)
        self.assertAlmostEqual(figures["settle_top_ms"], 0.5 * math.log(0.3 / 0.0125) - 0.01, delta=0.005)

    def test_recovery_counts_from_the_return(self):
        write_brownout(self.folder, 1.25, dip=0.3, tau=0.5e-3)
        early = self.measure(9.01e-3)["recover_ms"]
        late = self.measure(10.01e-3)["recover_ms"]
        self.assertAlmostEqual(early - late, 1.0, delta=1e-6)

    def test_settle_counts_from_the_top_of_the_return(self):
        write_brownout(self.folder, 1.25, dip=0.3, tau=0.5e-3)
        short = self.measure(edge=10e-6)["settle_top_ms"]
        long = self.measure(edge=0.51e-3)["settle_top_ms"]
        self.assertAlmostEqual(short - long, 0.5, delta=1e-6)

    def test_known_overshoot_on_the_return(self):
        write_brownout(self.folder, 1.25, overshoot=0.25)
        self.assertAlmostEqual(self.measure()["overshoot_pct"], 20.0, delta=1e-4)

    def test_return_from_below_has_no_overshoot(self):
        write_brownout(self.folder, 1.25, dip=0.3)
        self.assertAlmostEqual(self.measure()["overshoot_pct"], 0.0, delta=1e-4)

    def test_junctions_on_the_fall_and_on_the_return(self):
        write_brownout(self.folder)
        figures = self.measure()
        self.assertAlmostEqual(figures["junction_fall_v"], 0.6, places=9)
        self.assertAlmostEqual(figures["junction_v"], 0.2, places=9)
        self.assertEqual(self.reports, [
            "fall: largest forward junction 0.6000 V at 8.5 ms, vref to xdut.tail (p+ junction of xdut.xp2)",
            "return: largest forward junction 0.2000 V at 9.1 ms, xdut.pb to vdd (p+ junction of xdut.xb.xd)",
        ])

    def test_known_current_recovery_under_ringing(self):
        # the current comes back as 1 - 0.8 exp(-t / 0.3 ms); over the window from 0.7 to 0.8 ms after the
        # return its mean misses the final value by 0.8 * 3 (exp(-7/3) - exp(-8/3)) = 6.6%, over the next one
        # by 4.7%, so the last window outside 5% ends at 0.8 ms, and the ringing cancels in each window
        write_brownout(self.folder, current_tau=0.3e-3)
        figures = self.measure()
        self.assertAlmostEqual(figures["idd_recover_ms"], 0.8, delta=1e-6)
        self.assertAlmostEqual(figures["idd_final_na"], 25.0, delta=0.01)

    def test_peak_current_is_taken_on_the_return(self):
        # the ringing peaks at 5 times the final current, 125 nA, and only after the return
        write_brownout(self.folder, current_tau=0.3e-3)
        self.assertAlmostEqual(self.measure()["idd_peak_ua"], 0.125, delta=1e-4)

    def test_steady_current_needs_no_recovery(self):
        write_brownout(self.folder)
        self.assertEqual(self.measure()["idd_recover_ms"], 0.0)

    def test_current_that_ends_outside_its_band_fails(self):
        times = sample(20e-3, 5e-6)
        current = [-25e-9 if t < 19.9e-3 else -40e-9 for t in times]
        with self.assertRaisesRegex(MeasureError, "ends outside its band"):
            measure.current_settle_time(times, [-c * 1e9 for c in current], 9.01e-3, 25.0)

    def test_windows_that_fill_the_trace_to_its_end(self):
        # 0.008 + 0.2 is 0.20800000000000002, and 300 windows of 0.1 ms from there end just past 0.238 s
        times = [0.0, *(round(0.2 + k * 50e-6, 9) for k in range(761))]
        current = [25.0] * len(times)
        back = measure.seconds("8m") + measure.seconds("200m")
        self.assertEqual(measure.current_settle_time(times, current, back, 25.0), back)

    def test_shallow_dip_needs_no_recovery(self):
        write_brownout(self.folder, 1.25, dip=0.005)
        figures = self.measure()
        self.assertEqual(figures["recover_ms"], 0.0)
        self.assertEqual(figures["settle_top_ms"], 0.0)

    def test_stuck_after_dip_never_settles(self):
        for kwargs in ({"current": -2e-9}, {"final": 1.05}):
            with self.subTest(**kwargs):
                write_brownout(self.folder, **kwargs)
                with self.assertRaises(measure.NeverSettled) as raised:
                    self.measure()
                self.assertAlmostEqual(raised.exception.run_ms, 10.99, delta=1e-6)

    def test_return_outside_trace_fails(self):
        write_brownout(self.folder)
        for back, edge in ((7e-3, 10e-6), (19.5e-3, 10e-6), (25e-3, 10e-6), (9.01e-3, 10.5e-3)):
            with self.subTest(back=back, edge=edge):
                with self.assertRaisesRegex(MeasureError, "dip starts|returns from"):
                    self.measure(back, edge)


class BenchStepTest(TraceFolder):
    def measure(self):
        self.reports = []
        return measure.bench_step(self.folder, 8e-3, 10e-6, report=self.reports.append)

    def test_known_excursion_and_settle(self):
        # the jump of 30 mV decays to 1.255 V as 0.025 exp(-t / 0.4 ms), inside 12.55 mV after 0.4 ln 2 ms
        write_step(self.folder)
        figures = self.measure()
        self.assertAlmostEqual(figures["vref1_before_v"], 1.25, places=9)
        self.assertAlmostEqual(figures["vref1_final_v"], 1.255, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_pct"], 0.03 / 1.25 * 100, delta=1e-6)
        self.assertAlmostEqual(figures["settle_ms"], 0.4 * math.log(0.025 / 0.01255), delta=0.005)

    def test_downward_excursion_counts_too(self):
        write_step(self.folder, excursion=-0.05)
        self.assertAlmostEqual(self.measure()["excursion_pct"], 4.0, delta=1e-6)

    def test_small_step_needs_no_settling(self):
        write_step(self.folder, excursion=0.004, after=1.251)
        self.assertEqual(self.measure()["settle_ms"], 0.0)

    def test_junction_and_current_after_the_step(self):
        write_step(self.folder)
        figures = self.measure()
        self.assertAlmostEqual(figures["junction_v"], 0.12, places=9)
        self.assertAlmostEqual(figures["idd_peak_ua"], 2.0, places=9)
        self.assertEqual(self.reports, [
            "step: largest forward junction 0.1200 V at 8.02 ms, 0 to xdut.na (n+ junction of xdut.xm1)"
        ])

    def test_rail_and_default_gate(self):
        write_step(self.folder)
        figures = self.measure()
        self.assertAlmostEqual(figures["vq_before_v"], 2.4, places=9)
        self.assertAlmostEqual(figures["vq_excursion_mv"], 12.0, places=6)
        self.assertAlmostEqual(figures["default_gate_peak_v"], 0.05, places=9)

    def test_unsettled_before_the_step_fails(self):
        write_step(self.folder, late=0.01)
        with self.assertRaisesRegex(MeasureError, "still moves .* before 0.008 s"):
            self.measure()

    def test_stuck_before_the_step_fails(self):
        write_step(self.folder, current=-5e-9)
        with self.assertRaisesRegex(MeasureError, "stuck: .* before 0.008 s"):
            self.measure()

    def test_stuck_after_the_step_never_settles(self):
        write_step(self.folder, after=1.0, excursion=-0.25)
        with self.assertRaises(measure.NeverSettled) as raised:
            self.measure()
        self.assertAlmostEqual(raised.exception.run_ms, 5.0, delta=1e-6)


class BenchLineTest(TraceFolder):
    def test_known_line_step(self):
        write_line(self.folder)
        figures = measure.bench_line(self.folder, 10e-3, 20e-3, 2.8, 4.5)
        self.assertAlmostEqual(figures["vref1_low_v"], 1.2, places=9)
        self.assertAlmostEqual(figures["vref1_high_v"], 1.2034, places=9)
        self.assertAlmostEqual(figures["line_reg_pct_per_v"], 0.166431, places=6)

    def test_low_supply_current_at_either_supply_is_stuck(self):
        for currents in [(-5e-9, -25e-9), (-25e-9, -5e-9)]:
            with self.subTest(currents=currents):
                write_line(self.folder, *currents)
                with self.assertRaisesRegex(MeasureError, "stuck"):
                    measure.bench_line(self.folder, 10e-3, 20e-3, 2.8, 4.5)

    def test_window_past_trace_end_fails(self):
        write_line(self.folder)
        with self.assertRaisesRegex(MeasureError, "outside the trace"):
            measure.bench_line(self.folder, 10e-3, 21e-3, 2.8, 4.5)


class BenchPsrrTest(TraceFolder):
    def test_known_ripple_ratio(self):
        write_psrr(self.folder)
        figures = measure.bench_psrr(self.folder, 1e3, 12e-3, 4)
        self.assertAlmostEqual(figures["psrr_1k_db"], 40.0, delta=1e-3)

    def test_other_frequency_is_named_apart(self):
        write_psrr(self.folder, output_ripple=5e-3, frequency=100.0)
        figures = measure.bench_psrr(self.folder, 100.0, 12e-3, 4)
        self.assertEqual(list(figures), ["psrr_db"])
        self.assertAlmostEqual(figures["psrr_db"], 20.0, delta=1e-3)

    def test_low_supply_current_is_stuck(self):
        write_psrr(self.folder, current=-1e-9)
        with self.assertRaisesRegex(MeasureError, "stuck"):
            measure.bench_psrr(self.folder, 1e3, 12e-3, 4)

    def test_flat_supply_fails(self):
        write_psrr(self.folder, supply_ripple=0.0)
        with self.assertRaisesRegex(MeasureError, "VDD ripple .* below the resolution"):
            measure.bench_psrr(self.folder, 1e3, 12e-3, 4)

    def test_flat_vref1_fails(self):
        write_psrr(self.folder, output_ripple=0.0)
        with self.assertRaisesRegex(MeasureError, "VREF1 ripple .* below the resolution"):
            measure.bench_psrr(self.folder, 1e3, 12e-3, 4)


class MainTest(TraceFolder):
    def run_main(self, argv):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = measure.main(argv)
        return code, stdout.getvalue().splitlines(), stderr.getvalue().splitlines()

    def test_prints_figures_and_exits_zero(self):
        write_vref(self.folder)
        code, lines, _ = self.run_main(["--folder", str(self.folder), "vref"])
        self.assertEqual(code, 0)
        self.assertEqual(lines, [
            "idd_na = 29.5", "vref1_v = 1.2095", "vref2_v = 0.581", "vref2r_v = 1e-05", "sink_na = 2.095",
            "unit_na = 2.1", "vq_v = 2.4", "dropout_v = 0.4", "headroom_v = 0.35", "rail_na = 3",
            "sink_share = 0.997619",
        ])

    def test_folder_comes_from_signoff_dir(self):
        write_vref(self.folder)
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}):
            code, lines, _ = self.run_main(["vref"])
        self.assertEqual(code, 0)
        self.assertEqual(len(lines), 11)

    def test_line_times_take_unit_prefixes(self):
        write_line(self.folder)
        argv = ["--folder", str(self.folder), "line", "--low-end", "10m", "--high-end", "20m"]
        code, lines, _ = self.run_main(argv + ["--vdd-low", "2.8", "--vdd-high", "4.5"])
        self.assertEqual(code, 0)
        self.assertIn("line_reg_pct_per_v = 0.1664309", lines)

    def test_measure_error_exits_one_naming_bench(self):
        code, lines, errors = self.run_main(["--folder", str(self.folder), "startup", "--ramp", "1u"])
        self.assertEqual(code, 1)
        self.assertEqual(lines, [])
        self.assertEqual(len(errors), 1)
        self.assertRegex(errors[0], r"^startup: .*no such trace file")

    def test_stuck_startup_prints_run_length(self):
        write_startup(self.folder, 1.25, current=-2e-9)
        code, lines, errors = self.run_main(["--folder", str(self.folder), "startup", "--ramp", "1m"])
        self.assertEqual(code, 0)
        self.assertEqual(lines, ["settle_ms = 20", "settle_top_ms = 19"])
        self.assertRegex(errors[0], r"^startup: stuck: .*settle_ms and settle_top_ms set to the length of the run")

    def test_startup_prints_junction_line_before_figures(self):
        write_startup(self.folder, 1.25)
        code, lines, _ = self.run_main(["--folder", str(self.folder), "startup", "--ramp", "10u"])
        self.assertEqual(code, 0)
        self.assertRegex(lines[0], r"^rise: largest forward junction 0.4500 V")
        self.assertIn("junction_v = 0.45", lines)

    def test_startup_ramp_comes_from_signoff_ramp(self):
        write_startup(self.folder, 1.25)
        with mock.patch.dict(os.environ, {"SIGNOFF_RAMP": "1m"}):
            code, lines, _ = self.run_main(["--folder", str(self.folder), "startup"])
        self.assertEqual(code, 0)
        printed = dict(line.split(" = ") for line in lines if " = " in line)
        self.assertAlmostEqual(float(printed["settle_top_ms"]), math.log(100) - 1, delta=0.005)

    def test_startup_without_ramp_exits_one(self):
        write_startup(self.folder, 1.25)
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_RAMP"}
        with mock.patch.dict(os.environ, environment, clear=True):
            code, lines, errors = self.run_main(["--folder", str(self.folder), "startup"])
        self.assertEqual(code, 1)
        self.assertEqual(lines, [])
        self.assertRegex(errors[0], "^startup: the ramp time is given neither")

    def test_stuck_brownout_prints_run_length(self):
        write_brownout(self.folder, current=-2e-9)
        argv = ["--folder", str(self.folder), "brownout", "--down", "8m", "--hold", "1.01m", "--edge", "10u"]
        code, lines, errors = self.run_main(argv)
        self.assertEqual(code, 0)
        self.assertEqual(lines, ["recover_ms = 10.99", "idd_recover_ms = 10.99", "settle_top_ms = 10.98"])
        self.assertRegex(errors[0], r"^brownout: stuck: .*recover_ms and idd_recover_ms and settle_top_ms set to")

    def test_brownout_hold_and_edge_come_from_signoff(self):
        write_brownout(self.folder, 1.25, dip=0.3, tau=0.5e-3)
        with mock.patch.dict(os.environ, {"SIGNOFF_HOLD": "1.01m", "SIGNOFF_EDGE": "0.11m"}):
            code, lines, _ = self.run_main(["--folder", str(self.folder), "brownout", "--down", "8m"])
        self.assertEqual(code, 0)
        printed = dict(line.split(" = ") for line in lines if " = " in line)
        self.assertAlmostEqual(float(printed["recover_ms"]), 0.5 * math.log(0.3 / 0.0125), delta=0.005)
        self.assertAlmostEqual(float(printed["settle_top_ms"]), 0.5 * math.log(0.3 / 0.0125) - 0.11, delta=0.005)

    def test_brownout_without_hold_or_edge_exits_one(self):
        write_brownout(self.folder)
        for left_out, message in (("SIGNOFF_HOLD", "dip's hold time"), ("SIGNOFF_EDGE", "return's edge")):
            with self.subTest(left_out=left_out):
                environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
                environment |= {"SIGNOFF_HOLD": "1.01m", "SIGNOFF_EDGE": "10u"}
                del environment[left_out]
                with mock.patch.dict(os.environ, environment, clear=True):
                    code, lines, errors = self.run_main(["--folder", str(self.folder), "brownout", "--down", "8m"])
                self.assertEqual(code, 1)
                self.assertEqual(lines, [])
                self.assertRegex(errors[0], f"^brownout: the {message} is given neither")

    def test_step_prints_its_figures(self):
        write_step(self.folder)
        code, lines, _ = self.run_main(["--folder", str(self.folder), "step", "--at", "8m", "--edge", "10u"])
        self.assertEqual(code, 0)
        self.assertEqual([line.split(" = ")[0] for line in lines[1:]], [
            "vref1_before_v", "vref1_final_v", "excursion_pct", "settle_ms", "junction_v", "idd_peak_ua",
            "vq_before_v", "vq_excursion_mv", "default_gate_peak_v",
        ])

    def test_stuck_step_prints_run_length(self):
        write_step(self.folder, after=1.0, excursion=-0.25)
        code, lines, _ = self.run_main(["--folder", str(self.folder), "step", "--at", "8m", "--edge", "10u"])
        self.assertEqual(code, 0)
        self.assertEqual(lines, ["settle_ms = 5"])

    def test_fraction_of_cycle_exits_one(self):
        write_psrr(self.folder)
        code, _, errors = self.run_main(["--folder", str(self.folder), "psrr", "--start", "12m", "--cycles", "0"])
        self.assertEqual(code, 1)
        self.assertRegex(errors[0], "^psrr: ")

    def test_missing_required_argument_exits_nonzero(self):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as raised:
                measure.main(["--folder", str(self.folder), "psrr"])
        self.assertNotEqual(raised.exception.code, 0)


class SignoffPostTest(TraceFolder):
    writers = {
        "vref": write_vref,
        "startup": write_startup,
        "brownout": write_brownout,
        "supply_step": lambda folder: write_step(folder, at=12e-3),
        "line": write_line,
        "psrr": write_psrr,
    }
    conditions = {"SIGNOFF_RAMP": "10u", "SIGNOFF_HOLD": "1.01m", "SIGNOFF_EDGE": "10u"}

    def test_post_commands_print_every_judged_figure(self):
        config = tomllib.loads((ROOT / "signoff" / "bgr.toml").read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
        benches = [bench for bench in config["bench"] if "benches/measure.py" in bench.get("post", "")]
        self.assertEqual(sorted(bench["name"] for bench in benches), sorted(self.writers))

        for bench in benches:
            with self.subTest(bench=bench["name"]):
                self.writers[bench["name"]](self.folder)
                command = shlex.split(bench["post"])
                command[0] = sys.executable
                environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), PYTHONDONTWRITEBYTECODE="1", **self.conditions)
                result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, result.stderr)
                printed = {line.split(" = ")[0] for line in result.stdout.splitlines()}
                judged = {
                    spec["figure"].split(".", 1)[1]
                    for spec in limits["spec"] + config.get("spec", [])
                    if spec["figure"].startswith(bench["name"] + ".")
                }
                self.assertLessEqual(judged, printed)


if __name__ == "__main__":
    unittest.main()
