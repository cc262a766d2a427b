import cmath
import contextlib
import io
import math
import pathlib
import random
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import smallsignal  # noqa: E402
from measure import MeasureError  # noqa: E402

CURRENT_SOURCE = (ROOT / "circuits" / "bgr_current_source.spice").read_text()


def frequencies(low=0.01, high=1e6, per_decade=20):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def single_pole(gain, pole_hz):
    return [(f, gain / (1 + 1j * f / pole_hz)) for f in frequencies()]


def resonant(gain, natural_hz, quality):
    rows = []
    for f in frequencies():
        s = 1j * f / natural_hz
        rows.append((f, gain / (s * s + s / quality + 1)))
    return rows


def write_complex(path, rows, name="v(xdut.nb)"):
    lines = [f" frequency {name} {name}"]
    lines += [f" {f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in rows]
    path.write_text("\n".join(lines) + "\n")


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: settle", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    kinds = {"time": "time"}
    lines += [f"\t{k}\t{name}\t{kinds.get(name, 'voltage')}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines))


SETTLED = {
    "time": [14e-3, 14.5e-3, 15e-3],
    "v(vref1)": [1.26, 1.26, 1.2601],
    "v(xdut.nb)": [0.59, 0.59, 0.5917],
    "v(xdut.pb)": [2.66, 2.66, 2.6616],
    "v(xdut.xcs.nam)": [0.11, 0.11, 0.1148],
    "v(xdut.xcs.ncm)": [0.11, 0.11, 0.1147],
    "v(xdut.xcs.vgr)": [2.43, 2.43, 2.4282],
    "i(vsup)": [-20e-9, -30e-9, -40e-9],
}


class LoopFigures(unittest.TestCase):
    def test_single_pole_of_0_8(self):
        figures = smallsignal.loop_figures(single_pole(0.8, 1000))
        self.assertAlmostEqual(figures["loop_gain"], 0.8, places=6)
        self.assertAlmostEqual(figures["loop_amp"], 5.0, places=4)
        self.assertAlmostEqual(figures["loop_amp_peak"], 5.0, places=4)
        self.assertAlmostEqual(figures["loop_phase_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["loop_bw_hz"], 1000, delta=10)
        self.assertAlmostEqual(figures["loop_tau_single_pole_ms"], 5 / (2 * math.pi), delta=0.01)

    def test_single_pole_of_0_5(self):
        figures = smallsignal.loop_figures(single_pole(0.5, 300))
        self.assertAlmostEqual(figures["loop_amp"], 2.0, places=4)
        self.assertAlmostEqual(figures["loop_bw_hz"], 300, delta=3)

    def test_resonance_peaks_above_the_dc_gain(self):
        figures = smallsignal.loop_figures(resonant(0.6, 2000, 5))
        self.assertAlmostEqual(figures["loop_amp"], 2.5, places=4)
        self.assertGreater(figures["loop_amp_peak"], 1.5 * figures["loop_amp"])

    def test_negative_feedback_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.loop_figures(single_pole(-0.5, 1000))

    def test_gain_above_one_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.loop_figures(single_pole(1.2, 1000))

    def test_phase_at_the_lowest_frequency_must_be_settled(self):
        rows = [(f, value * cmath.exp(0.2j)) for f, value in single_pole(0.8, 1000)]
        with self.assertRaises(MeasureError):
            smallsignal.loop_figures(rows)

    def test_gain_that_never_falls_fails(self):
        rows = [(f, 0.8 + 0j) for f in frequencies()]
        with self.assertRaises(MeasureError):
            smallsignal.loop_figures(rows)


def recovery(parts, base=2e-9, start=14e-3, stop=smallsignal.STEP_END, at=None, shape=None):
    """Loop current after a step at the given time: each part is a change and its time constant, or
    shape gives the share of the change reached after the step.

    The time points alternate between 4 and 16 us, as unevenly as ngspice's."""
    at = smallsignal.STEP_AT if at is None else at
    time, current, t = [], [], start
    while t <= stop:
        time.append(t)
        elapsed = max(t - at, 0.0)
        if shape is None:
            current.append(base * (1 + sum(change * (1 - math.exp(-elapsed / tau)) for change, tau in parts)))
        else:
            current.append(base * (1 + 0.005 * shape(elapsed)))
        t += 4e-6 if len(time) % 2 else 16e-6
    return time, current


def write_step(path, time, current, name=smallsignal.LOOP_CURRENT):
    lines = [f" time {name}"] + [f" {t:.10e} {value:.10e}" for t, value in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


# the slow mode of 0.55 ms with a fast mode of 20 us that cancels the jump at the edge
SLOW_AND_FAST = [(0.006, 0.55e-3), (-0.001, 20e-6)]


class StepFit(unittest.TestCase):
    def figures(self, *arguments, **keywords):
        return smallsignal.step_figures(*recovery(*arguments, **keywords))

    def test_slow_mode_of_0_55_ms(self):
        figures = self.figures(SLOW_AND_FAST)
        self.assertAlmostEqual(figures["loop_tau_ms"], 0.55, delta=0.001)
        self.assertAlmostEqual(figures["loop_step_pct"], 0.5, delta=0.001)
        self.assertLess(figures["loop_fit_rms_pct"], 0.01)
        self.assertLess(figures["loop_holdout_pct"], 0.01)

    def test_slow_mode_of_0_3_ms(self):
        figures = self.figures([(0.004, 0.3e-3)])
        self.assertAlmostEqual(figures["loop_tau_ms"], 0.3, delta=0.001)
        self.assertAlmostEqual(figures["loop_step_pct"], 0.4, delta=0.001)

    def test_slow_mode_of_0_8_ms(self):
        figures = self.figures([(0.004, 0.8e-3)])
        self.assertAlmostEqual(figures["loop_tau_ms"], 0.8, delta=0.002)

    def test_scale_of_the_current_does_not_matter(self):
        figures = self.figures(SLOW_AND_FAST, base=0.5e-9)
        self.assertAlmostEqual(figures["loop_tau_ms"], 0.55, delta=0.001)

    def test_evenly_sampled_tail_gives_the_same_figure(self):
        time = [14e-3 + k * 10e-6 for k in range(801)]
        current = [2e-9 * (1 + 0.005 * (1 - math.exp(-max(t - smallsignal.STEP_AT, 0) / 0.55e-3))) for t in time]
        self.assertAlmostEqual(smallsignal.step_figures(time, current)["loop_tau_ms"], 0.55, delta=0.001)

    def test_falling_current_fails(self):
        with self.assertRaisesRegex(MeasureError, "not by"):
            self.figures([(-0.005, 0.55e-3)])

    def test_step_too_large_to_be_linear_fails(self):
        with self.assertRaisesRegex(MeasureError, "not by"):
            self.figures([(0.02, 0.55e-3)])

    def test_step_too_small_to_read_fails(self):
        with self.assertRaisesRegex(MeasureError, "not by"):
            self.figures([(0.001, 0.55e-3)])

    def test_flat_trace_fails(self):
        with self.assertRaisesRegex(MeasureError, "not by"):
            self.figures([])

    def test_edge_before_the_step_fails(self):
        with self.assertRaisesRegex(MeasureError, "before the step"):
            self.figures([(0.005, 0.55e-3)], at=smallsignal.STEP_AT - 0.3e-3)

    def test_trace_that_ends_soon_after_the_step_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(SLOW_AND_FAST, stop=smallsignal.STEP_AT + 0.3e-3)

    def test_trace_that_starts_at_the_step_fails(self):
        with self.assertRaisesRegex(MeasureError, "too late"):
            self.figures(SLOW_AND_FAST, start=smallsignal.STEP_AT - 0.1e-3)

    def test_slow_mode_longer_than_the_run_fails(self):
        with self.assertRaisesRegex(MeasureError, "at the end of the run"):
            self.figures([(0.005, 2.5e-3)])

    def test_slow_mode_just_too_long_for_the_run_fails(self):
        with self.assertRaisesRegex(MeasureError, "before 8 time constants"):
            self.figures([(0.005, 1.4e-3)])

    def test_time_constants_of_0_3_and_3_ms_fail(self):
        with self.assertRaisesRegex(MeasureError, "at the end of the run"):
            self.figures([(0.0025, 0.3e-3), (0.0025, 3e-3)])

    def test_time_constants_of_0_2_and_0_6_ms_fail(self):
        with self.assertRaisesRegex(MeasureError, "not one exponential"):
            self.figures([(0.0015, 0.2e-3), (0.0035, 0.6e-3)])

    def test_time_constants_of_0_1_and_0_7_ms_fail(self):
        with self.assertRaisesRegex(MeasureError, "not one exponential"):
            self.figures([(0.0025, 0.1e-3), (0.0025, 0.7e-3)])

    def test_ramp_fails(self):
        with self.assertRaisesRegex(MeasureError, "not one exponential"):
            self.figures(None, shape=lambda t: min(t / 2e-3, 1.0))

    def test_ringing_recovery_fails(self):
        with self.assertRaisesRegex(MeasureError, "not one exponential"):
            self.figures(None, shape=lambda t: 1 - math.exp(-t / 0.5e-3) * math.cos(2 * math.pi * t / 4e-3))

    def test_recovery_that_speeds_up_after_the_fit_fails_on_the_held_out_tail(self):
        def shape(t):
            if t < 1.3e-3:
                return 1 - math.exp(-t / 0.55e-3)
            return 1 - math.exp(-1.3e-3 / 0.55e-3 - (t - 1.3e-3) / 0.35e-3)
        with self.assertRaisesRegex(MeasureError, "later tail"):
            self.figures(None, shape=shape)

    def test_noisy_trace_fails(self):
        generator = random.Random(7)
        time, current = recovery(SLOW_AND_FAST)
        noisy = [value * (1 + 2e-4 * generator.gauss(0, 1)) for value in current]
        with self.assertRaises(MeasureError):
            smallsignal.step_figures(time, noisy)


class StepTrace(unittest.TestCase):
    # ngspice's trace of the loop bench at tt_3v6_27c (commit 46d00df), and a short trace written by hand
    NGSPICE = ROOT / "tests" / "cases" / "loop_step_tt.txt"
    GARBLED = ROOT / "tests" / "cases" / "loop_step_garbled.txt"

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def read(self, path):
        trace = smallsignal.read_wrdata(path, [smallsignal.LOOP_CURRENT])
        return smallsignal.step_figures(trace["time"], trace[smallsignal.LOOP_CURRENT])

    def rewrite(self, change):
        lines = self.NGSPICE.read_text().split("\n")
        path = self.folder / "step.txt"
        path.write_text("\n".join(change(lines)))
        return path

    def test_ngspice_trace_at_tt(self):
        figures = self.read(self.NGSPICE)
        self.assertAlmostEqual(figures["loop_tau_ms"], 0.5765, delta=0.0005)
        self.assertAlmostEqual(figures["loop_step_pct"], 0.351, delta=0.001)
        self.assertLess(figures["loop_fit_rms_pct"], 100 * smallsignal.FIT_RMS_MAX)
        self.assertLess(figures["loop_holdout_pct"], 100 * smallsignal.CHECK_ERROR_MAX)

    def test_garbled_trace_fails(self):
        with self.assertRaisesRegex(MeasureError, "loop_step_garbled.txt:5"):
            self.read(self.GARBLED)

    def test_missing_trace_fails(self):
        with self.assertRaises(MeasureError):
            self.read(self.folder / "step.txt")

    def test_trace_of_another_vector_fails(self):
        path = self.folder / "step.txt"
        write_step(path, *recovery(SLOW_AND_FAST), name="v(xdut.nb)")
        with self.assertRaisesRegex(MeasureError, "no column"):
            self.read(path)

    def test_garbled_line_fails(self):
        def garble(lines):
            lines[300] = lines[300].replace("e-09", "e-0x")
            return lines
        with self.assertRaisesRegex(MeasureError, ":301"):
            self.read(self.rewrite(garble))

    def test_short_line_fails(self):
        def shorten(lines):
            lines[300] = lines[300].split()[0]
            return lines
        with self.assertRaisesRegex(MeasureError, ":301"):
            self.read(self.rewrite(shorten))

    def test_repeated_line_fails(self):
        def repeat(lines):
            return lines[:300] + lines[299:]
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            self.read(self.rewrite(repeat))

    def test_truncated_trace_fails(self):
        with self.assertRaises(MeasureError):
            self.read(self.rewrite(lambda lines: lines[:150]))

    def test_trace_cut_after_the_fit_fails(self):
        with self.assertRaises(MeasureError):
            self.read(self.rewrite(lambda lines: lines[:350]))


class Traces(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_complex_trace_round_trip(self):
        path = self.folder / "loop.txt"
        write_complex(path, single_pole(0.8, 1000))
        rows = smallsignal.read_complex(path, "v(xdut.nb)")
        self.assertEqual(len(rows), len(frequencies()))
        self.assertAlmostEqual(rows[0][1].real, 0.8, places=6)

    def test_complex_trace_with_other_vector_fails(self):
        path = self.folder / "loop.txt"
        write_complex(path, single_pole(0.8, 1000), name="v(nb)")
        with self.assertRaises(MeasureError):
            smallsignal.read_complex(path, "v(xdut.nb)")

    def test_complex_trace_with_short_line_fails(self):
        path = self.folder / "loop.txt"
        write_complex(path, single_pole(0.8, 1000))
        path.write_text(path.read_text() + " 2e6 0.1\n")
        with self.assertRaises(MeasureError):
            smallsignal.read_complex(path, "v(xdut.nb)")

    def test_missing_trace_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.read_complex(self.folder / "none.txt", "v(xdut.nb)")

    def test_raw_round_trip_and_settled_state(self):
        path = self.folder / "settle.raw"
        write_raw(path, SETTLED)
        nodes, idd_na = smallsignal.settled_state(smallsignal.read_raw(path))
        self.assertAlmostEqual(nodes["vref1"], 1.2601)
        self.assertAlmostEqual(nodes["xdut.nb"], 0.5917)
        self.assertAlmostEqual(idd_na, 30.0, places=6)

    def test_truncated_raw_fails(self):
        path = self.folder / "settle.raw"
        write_raw(path, SETTLED)
        path.write_text(path.read_text().rsplit("\t", 3)[0])
        with self.assertRaises(MeasureError):
            smallsignal.read_raw(path)

    def test_raw_without_vref1_fails(self):
        path = self.folder / "settle.raw"
        write_raw(path, {name: values for name, values in SETTLED.items() if name != "v(vref1)"})
        with self.assertRaises(MeasureError):
            smallsignal.settled_state(smallsignal.read_raw(path))


RUNNING = {"xdut.nb": 0.59, "xdut.pb": 2.66, "xdut.xcs.nam": 0.1148, "xdut.xcs.ncm": 0.1147, "xdut.xcs.vgr": 2.4282}


class OpenLoop(unittest.TestCase):
    def test_mirrors_move_to_the_break_and_copies_load_nb(self):
        text = smallsignal.open_loop(CURRENT_SOURCE, RUNNING)
        lines = text.split("\n")
        gated = sorted(line.split()[0] for line in lines if line.split()[2:3] == ["NBX"])
        self.assertEqual(gated, sorted(smallsignal.LOOP_MIRRORS))
        copies = [line.split() for line in lines if line.startswith("X") and "COPY" in line.split()[0]]
        self.assertEqual(len(copies), 4)
        self.assertTrue(all(fields[2] == "NB" for fields in copies))
        self.assertIn("VBREAK NBX VSS dc 0.59 ac 1", text)
        self.assertIn("PB_copy VSS dc 2.66", text)
        self.assertEqual(text.count(".ends bgr_current_source"), 1)

    def test_copies_are_held_at_the_running_point(self):
        text = smallsignal.open_loop(CURRENT_SOURCE, RUNNING)
        held = sorted(line.split()[1:5] for line in text.split("\n") if line.startswith("VHOLD"))
        self.assertEqual(held, sorted([["nam_copy", "VSS", "dc", "0.1148"], ["PB_copy", "VSS", "dc", "2.66"],
                                       ["ncm_copy", "VSS", "dc", "0.1147"], ["VGR_copy", "VSS", "dc", "2.4282"]]))

    def test_missing_running_voltage_fails(self):
        nodes = {name: value for name, value in RUNNING.items() if name != "xdut.xcs.vgr"}
        with self.assertRaises(MeasureError):
            smallsignal.open_loop(CURRENT_SOURCE, nodes)

    def test_missing_mirror_fails(self):
        text = "\n".join(line for line in CURRENT_SOURCE.split("\n") if not line.startswith("XNC2 "))
        with self.assertRaises(MeasureError):
            smallsignal.open_loop(text, RUNNING)

    def test_mirror_on_another_gate_fails(self):
        text = CURRENT_SOURCE.replace("XNA1 nam NB VSS", "XNA1 nam PB VSS")
        with self.assertRaises(MeasureError):
            smallsignal.open_loop(text, RUNNING)

    def test_netlist_without_the_block_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.open_loop(CURRENT_SOURCE.replace("bgr_current_source", "other"), RUNNING)


class OperatingPoint(unittest.TestCase):
    NODES = {"vref1": 1.26, "xdut.nb": 0.59}
    GOOD = "-i(vsup) = 2.670000e-08\nv(vref1) = 1.260100e+00\nv(xdut.nb) = 5.900000e-01\n"

    def test_running_point_is_accepted(self):
        self.assertAlmostEqual(smallsignal.running_op(self.GOOD, 26.8, self.NODES), 26.7, places=6)

    def test_other_current_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.running_op(self.GOOD, 28.0, self.NODES)

    def test_zero_current_state_fails(self):
        text = self.GOOD.replace("2.670000e-08", "1.000000e-12")
        with self.assertRaises(MeasureError):
            smallsignal.running_op(text, 26.7, self.NODES)

    def test_other_vref1_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.running_op(self.GOOD.replace("1.260100e+00", "1.262100e+00"), 26.7, self.NODES)

    def test_missing_print_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.running_op(self.GOOD.split("\n", 1)[1], 26.7, self.NODES)


class Noise(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def write(self, rows):
        path = self.folder / "noise.txt"
        path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.10e} {v:.10e}\n" for f, v in rows))
        return path

    def test_densities_and_total(self):
        rows = [(0.1 * 10 ** (k / 10), 2e-5 / (1 + k / 10)) for k in range(61)]
        figures = smallsignal.noise_figures(smallsignal.spectrum(self.write(rows)), "onoise_total = 1.05e-04\n")
        self.assertAlmostEqual(figures["noise_10hz_nv"], 2e4 / 3, places=3)
        self.assertAlmostEqual(figures["noise_1khz_nv"], 2e4 / 5, places=3)
        self.assertAlmostEqual(figures["noise_uv"], 105.0, places=6)

    def test_missing_total_fails(self):
        rows = [(0.1 * 10 ** (k / 10), 1e-5) for k in range(61)]
        with self.assertRaises(MeasureError):
            smallsignal.noise_figures(smallsignal.spectrum(self.write(rows)), "")

    def test_negative_density_fails(self):
        rows = [(0.1 * 10 ** (k / 10), -1e-5 if k == 20 else 1e-5) for k in range(61)]
        with self.assertRaises(MeasureError):
            smallsignal.noise_figures(smallsignal.spectrum(self.write(rows)), "onoise_total = 1e-4\n")

    def test_missing_spot_frequency_fails(self):
        rows = [(0.15 * 10 ** (k / 10), 1e-5) for k in range(61)]
        with self.assertRaises(MeasureError):
            smallsignal.noise_figures(smallsignal.spectrum(self.write(rows)), "onoise_total = 1e-4\n")

    def test_garbled_spectrum_fails(self):
        path = self.folder / "noise.txt"
        path.write_text(" frequency onoise_spectrum\n 1.0 nan\n 10.0 1e-5\n")
        with self.assertRaises(MeasureError):
            smallsignal.spectrum(path)


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        header = self.folder / "header.spice"
        header.write_text("* header\n")
        netlist = self.folder / "cells.spice"
        netlist.write_text(CURRENT_SOURCE)
        self.environ = {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist)}

    def simulate(self, deck):
        if deck.name == "settle.sp":
            write_raw(deck.parent / "settle.raw", SETTLED)
            if "ISTEP" in deck.read_text():
                write_step(deck.parent / "step.txt", *recovery(SLOW_AND_FAST))
            return 0, "", ""
        write_complex(deck.parent / "loop.txt", single_pole(0.7, 800))
        return 0, "-i(vsup) = 3.0e-08\nv(vref1) = 1.2601\nv(xdut.nb) = 0.5917\n", ""

    def test_loop_bench_prints_its_figures(self):
        out = io.StringIO()
        status = smallsignal.main(["loop"], self.environ, self.simulate, out=out, err=io.StringIO())
        self.assertEqual(status, 0)
        printed = dict(line.split(" = ") for line in out.getvalue().strip().split("\n"))
        self.assertAlmostEqual(float(printed["loop_amp"]), 1 / 0.3, places=4)
        self.assertAlmostEqual(float(printed["idd_na"]), 30.0, places=4)
        self.assertAlmostEqual(float(printed["loop_tau_ms"]), 0.55, delta=0.002)
        self.assertAlmostEqual(float(printed["loop_tau_single_pole_ms"]), 1e3 / 0.3 / (2 * math.pi * 800), delta=0.01)
        settle = (self.folder / "settle.sp").read_text()
        self.assertIn("ISTEP 0 xdut.nb pwl(0 0 0.0151 0 0.015101 1.25e-12)", settle)
        self.assertLess(settle.index("write settle.raw"), settle.index("resume"))
        deck = (self.folder / "loop.sp").read_text()
        self.assertIn(".nodeset v(xdut.nb)=0.5917", deck)
        self.assertIn("NBX", (self.folder / "open_loop.spice").read_text())

    def test_loop_bench_without_a_slow_mode_still_prints_its_gain(self):
        def simulate(deck):
            if deck.name == "settle.sp":
                write_raw(deck.parent / "settle.raw", SETTLED)
                write_step(deck.parent / "step.txt", *recovery([(0.004, 0.3e-3), (0.004, 1.2e-3)]))
                return 0, "", ""
            return self.simulate(deck)
        out, err = io.StringIO(), io.StringIO()
        self.assertEqual(smallsignal.main(["loop"], self.environ, simulate, out=out, err=err), 0)
        printed = dict(line.split(" = ") for line in out.getvalue().strip().split("\n"))
        self.assertIn("loop_amp", printed)
        self.assertNotIn("loop_tau_ms", printed)
        self.assertIn("loop: note: no slow mode:", err.getvalue())

    def test_noise_bench_takes_no_step(self):
        def simulate(deck):
            if deck.name == "settle.sp":
                write_raw(deck.parent / "settle.raw", SETTLED)
                return 0, "", ""
            rows = [(0.1 * 10 ** (k / 10), 1e-5) for k in range(61)]
            (deck.parent / "noise.txt").write_text(" frequency onoise_spectrum\n" +
                                                    "".join(f" {f:.10e} {v:.10e}\n" for f, v in rows))
            return 0, "-i(vsup) = 3.0e-08\nv(vref1) = 1.2601\nv(xdut.nb) = 0.5917\nonoise_total = 1e-4\n", ""
        status = smallsignal.main(["noise"], self.environ, simulate, out=io.StringIO(), err=io.StringIO())
        self.assertEqual(status, 0)
        self.assertNotIn("ISTEP", (self.folder / "settle.sp").read_text())

    def test_missing_step_trace_fails(self):
        def simulate(deck):
            write_raw(deck.parent / "settle.raw", SETTLED)
            return 0, "", ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["loop"], self.environ, simulate, out=io.StringIO(), err=err), 1)
        self.assertIn("step.txt", err.getvalue())

    def test_settle_window_past_the_step_fails(self):
        late = dict(SETTLED, time=[14e-3, 15e-3, 15.2e-3])

        def simulate(deck):
            write_raw(deck.parent / "settle.raw", late)
            write_step(deck.parent / "step.txt", *recovery(SLOW_AND_FAST))
            return 0, "", ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["loop"], self.environ, simulate, out=io.StringIO(), err=err), 1)
        self.assertIn("past the step", err.getvalue())

    def test_simulator_error_fails(self):
        def broken(deck):
            return 1, "Error: no such vector\n", ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["noise"], self.environ, broken, out=io.StringIO(), err=err), 1)
        self.assertIn("noise:", err.getvalue())

    def test_stuck_start_up_fails(self):
        stuck = dict(SETTLED, **{"i(vsup)": [-1e-12, -1e-12, -1e-12]})

        def simulate(deck):
            write_raw(deck.parent / "settle.raw", stuck)
            return 0, "", ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["loop"], self.environ, simulate, out=io.StringIO(), err=err), 1)
        self.assertIn("stuck", err.getvalue())


RAIL_CELLS = ROOT / "tests" / "cases" / "rail_cells.spice"
RAIL_RUNNING = {"xdut.vq": 2.3874, "xdut.xrail.w": 2.8916}


def rail_block(text):
    return text[text.index(".subckt bgr_rail"):text.index(".ends bgr_rail")]


class OpenRail(unittest.TestCase):
    def setUp(self):
        self.text = RAIL_CELLS.read_text()

    def lines(self, text):
        return [line.split() for line in rail_block(text).split("\n") if line.strip()]

    def test_pass_moves_to_the_break(self):
        lines = self.lines(smallsignal.open_rail(self.text, RAIL_RUNNING))
        gated = [fields[0] for fields in lines if fields[0].startswith("X") and fields[2:3] == ["PGB"]]
        self.assertEqual(gated, ["XPASS"])
        self.assertIn(["XPASS", "VQ", "PGB", "VDD", "W"], [fields[:5] for fields in lines])

    def test_break_is_closed_at_dc_and_driven_for_ac(self):
        text = smallsignal.open_rail(self.text, RAIL_RUNNING)
        self.assertIn("LBREAK PG PGB 1e12", text)
        self.assertIn("CBREAK PGB PGAC 1e12", text)
        self.assertIn("VBREAK PGAC VSS dc 0 ac 1", text)

    def test_copy_loads_pg_at_the_running_point(self):
        text = smallsignal.open_rail(self.text, RAIL_RUNNING)
        copies = [fields for fields in self.lines(text) if fields[0] == "XPASSCOPY"]
        self.assertEqual(copies, [["XPASSCOPY", "VQ_copy", "PG", "VDD", "W_copy", "sky130_fd_pr__pfet_g5v0d10v5",
                                   "w=128", "l=4", "ad=64", "as=64", "pd=129", "ps=129"]])
        self.assertIn("VPASSCOPY VQ_copy VSS dc 2.3874", text)
        self.assertIn("VWELLCOPY W_copy VSS dc 2.8916", text)

    def test_well_is_held_for_dc_only(self):
        text = smallsignal.open_rail(self.text, RAIL_RUNNING)
        self.assertIn("LWELL W W_hold 1e15", text)
        self.assertIn("VWELL W_hold VSS dc 2.8916", text)

    def test_other_blocks_are_left_alone(self):
        text = smallsignal.open_rail(self.text, RAIL_RUNNING)
        self.assertEqual(text.count(".ends bgr_rail"), 1)
        other = text[text.index(".subckt bgr_other"):]
        self.assertEqual(other, self.text[self.text.index(".subckt bgr_other"):])

    def test_real_rail_breaks_once(self):
        text = smallsignal.open_rail((ROOT / "circuits" / "bgr_rail.spice").read_text(), RAIL_RUNNING)
        gated = [fields[0] for fields in self.lines(text) if fields[0].startswith("X") and fields[2:3] == ["PGB"]]
        self.assertEqual(gated, ["XPASS"])

    def test_missing_pass_fails(self):
        text = "\n".join(line for line in self.text.split("\n") if not line.startswith("XPASS VQ PG VDD W "))
        with self.assertRaisesRegex(MeasureError, "not once"):
            smallsignal.open_rail(text, RAIL_RUNNING)

    def test_second_pass_fails(self):
        line = next(line for line in self.text.split("\n") if line.startswith("XPASS VQ PG VDD W "))
        with self.assertRaisesRegex(MeasureError, "not once"):
            smallsignal.open_rail(self.text.replace(line, line + "\n" + line), RAIL_RUNNING)

    def test_pass_on_another_gate_fails(self):
        with self.assertRaisesRegex(MeasureError, "is not the pass"):
            smallsignal.open_rail(self.text.replace("XPASS VQ PG VDD W ", "XPASS VQ NB VDD W "), RAIL_RUNNING)

    def test_net_that_is_already_taken_fails(self):
        with self.assertRaisesRegex(MeasureError, "already has a net PGB"):
            smallsignal.open_rail(self.text.replace("CWPG PG VSS", "CWPG PGB VSS"), RAIL_RUNNING)

    def test_missing_running_voltage_fails(self):
        for name in RAIL_RUNNING:
            nodes = {key: value for key, value in RAIL_RUNNING.items() if key != name}
            with self.subTest(name=name), self.assertRaisesRegex(MeasureError, "saved no"):
                smallsignal.open_rail(self.text, nodes)

    def test_netlist_without_the_rail_fails(self):
        with self.assertRaisesRegex(MeasureError, "no bgr_rail"):
            smallsignal.open_rail(self.text.replace("bgr_rail", "bgr_other_rail"), RAIL_RUNNING)


def rail_frequencies():
    return frequencies(low=0.1, high=1e6)


def poles(gain, *corners):
    """L(f) of a DC gain and real poles at the given frequencies."""
    rows = []
    for f in rail_frequencies():
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * f / corner
        rows.append((f, value))
    return rows


def bisect(function, low, high):
    """Root of an increasing or decreasing function between low and high, in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


class RailMargins(unittest.TestCase):
    def test_two_poles_with_known_phase_margin(self):
        gain, first, second = 100.0, 30.0, 4500.0
        unity = bisect(lambda f: gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, 1, 1e5)
        margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
        figures, notes = smallsignal.rail_margins(poles(gain, first, second))
        self.assertAlmostEqual(figures["rail_dc_gain_db"], 40.0, delta=0.001)
        self.assertAlmostEqual(figures["rail_unity_hz"], unity, delta=0.002 * unity)
        self.assertAlmostEqual(figures["rail_pm_deg"], margin, delta=0.2)
        self.assertAlmostEqual(margin, 60.0, delta=1.0)

    def test_two_poles_never_reach_minus_180(self):
        rows = poles(100.0, 30.0, 2000.0)
        figures, notes = smallsignal.rail_margins(rows)
        unity = figures["rail_unity_hz"]
        closest = min((cmath.phase(value), f, value) for f, value in rows if f > unity)
        self.assertAlmostEqual(figures["rail_gm_db"], -20 * math.log10(abs(closest[2])), places=9)
        self.assertEqual(rows[-1][0], closest[1])
        self.assertEqual(len(notes), 1)
        self.assertIn("comes closest", notes[0])
        self.assertIn("stays above -180 degrees", notes[0])

    def test_three_poles_with_known_gain_margin(self):
        gain, corners = 100.0, (30.0, 20e3, 50e3)
        crossing = bisect(lambda f: sum(math.degrees(math.atan(f / c)) for c in corners) - 180, 1e3, 1e6)
        margin = 20 * math.log10(math.prod(math.hypot(1, crossing / c) for c in corners) / gain)
        figures, notes = smallsignal.rail_margins(poles(gain, *corners))
        self.assertAlmostEqual(figures["rail_gm_db"], margin, delta=0.05)
        self.assertAlmostEqual(margin, 27.4, delta=0.5)
        self.assertEqual(notes, [])

    def test_phase_is_unwrapped_past_minus_180(self):
        phases = smallsignal.unwrapped_phase([value for _, value in poles(100.0, 30.0, 20e3, 50e3)])
        self.assertLess(phases[-1], -240)
        self.assertTrue(all(after <= before for before, after in zip(phases, phases[1:])))

    def test_unstable_loop_prints_a_negative_phase_margin(self):
        figures, _ = smallsignal.rail_margins(poles(1e4, 30.0, 300.0, 1e3))
        self.assertLess(figures["rail_pm_deg"], 0)
        self.assertEqual(figures["rail_gm_db"], 0.0)

    def test_gain_below_one_fails(self):
        with self.assertRaisesRegex(MeasureError, "never crosses 1"):
            smallsignal.rail_margins(poles(0.8, 30.0, 2000.0))

    def test_gain_that_never_falls_through_one_fails(self):
        with self.assertRaisesRegex(MeasureError, "does not fall through 1"):
            smallsignal.rail_margins(poles(1e9, 1e3))

    def test_loop_that_is_not_yet_real_at_the_lowest_frequency_fails(self):
        with self.assertRaisesRegex(MeasureError, "not real and positive"):
            smallsignal.rail_margins(poles(100.0, 1.0, 2000.0))

    def test_positive_feedback_fails(self):
        with self.assertRaisesRegex(MeasureError, "not real and positive"):
            smallsignal.rail_margins(poles(-100.0, 30.0, 2000.0))

    def test_gain_that_rises_through_one_again_is_noted(self):
        rows = [(f, value + 5 / (1 + 5j * (f / 1e5 - 1e5 / f))) for f, value in poles(100.0, 30.0, 2000.0)]
        figures, notes = smallsignal.rail_margins(rows)
        self.assertTrue(any("rises through 1 again" in note for note in notes))


def write_rail(path, rows, names=smallsignal.RAIL_NODES):
    """A trace of the pass gate and of the break, with the drive at 2 V and L = -v(PG) / v(PGB)."""
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for f, value in rows:
        gate = -2 * value
        lines.append(f" {f:.10e} {gate.real:.10e} {gate.imag:.10e} {2.0:.10e} {0.0:.10e}")
    path.write_text("\n".join(lines) + "\n")


class RailTrace(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_round_trip(self):
        path = self.folder / "rail.txt"
        written = poles(100.0, 30.0, 2000.0)
        write_rail(path, written)
        rows = smallsignal.read_rail(path)
        self.assertEqual(len(rows), len(written))
        for (f, value), (f_read, value_read) in zip(written, rows):
            self.assertAlmostEqual(f_read / f, 1.0, places=9)
            self.assertAlmostEqual(abs(value_read / value - 1), 0.0, places=9)

    def test_other_vectors_fail(self):
        path = self.folder / "rail.txt"
        write_rail(path, poles(100.0, 30.0), names=("v(xdut.xrail.pg)", "v(xdut.pg)"))
        with self.assertRaisesRegex(MeasureError, "header"):
            smallsignal.read_rail(path)

    def test_no_drive_fails(self):
        path = self.folder / "rail.txt"
        write_rail(path, poles(100.0, 30.0))
        path.write_text(path.read_text().replace(" 2.0000000000e+00 0.0000000000e+00\n",
                                                 " 0.0000000000e+00 0.0000000000e+00\n", 1))
        with self.assertRaisesRegex(MeasureError, "no signal at the pass gate"):
            smallsignal.read_rail(path)


def rail_step(response, start=14e-3, stop=smallsignal.STEP_END, level=2.3874):
    """VQ before and after the step, the response giving its change at a time after the step, on time points
    alternately 4 and 16 us apart."""
    time, vq, t = [], [], start
    while t <= stop:
        time.append(t)
        vq.append(level + (response(t - smallsignal.STEP_AT) if t > smallsignal.STEP_AT else 0.0))
        t += 4e-6 if len(time) % 2 else 16e-6
    return time, vq


def droop(t, change=-0.028, tau=0.45e-3):
    return change * (1 - math.exp(-t / tau))


def ringing(t, change=-0.028, tau=0.5e-3, period=1.5e-3):
    return change * (1 - math.exp(-t / tau) * math.cos(2 * math.pi * t / period))


class RailStep(unittest.TestCase):
    def test_droop_of_one_time_constant(self):
        figures = smallsignal.rail_step_figures(*rail_step(droop))
        self.assertAlmostEqual(figures["rail_step_mv"], 28.0, delta=0.01)
        self.assertAlmostEqual(figures["rail_step_change_mv"], -28.0, delta=0.01)
        self.assertAlmostEqual(figures["rail_step_settle_ms"], 0.45 * math.log(10), delta=0.01)

    def test_ringing_step_overshoots_its_change(self):
        figures = smallsignal.rail_step_figures(*rail_step(ringing))
        self.assertAlmostEqual(figures["rail_step_change_mv"], -28.0, delta=0.01)
        self.assertGreater(figures["rail_step_mv"], 34.0)
        left = [t * 1e-6 for t in range(5000) if abs(ringing(t * 1e-6) + 0.028) > 0.1 * 0.028]
        self.assertAlmostEqual(figures["rail_step_settle_ms"], 1e3 * left[-1], delta=0.02)

    def test_flat_trace_fails(self):
        with self.assertRaisesRegex(MeasureError, "too little to read"):
            smallsignal.rail_step_figures(*rail_step(lambda t: 0.0))

    def test_slow_recovery_fails(self):
        with self.assertRaisesRegex(MeasureError, "drifts|too late"):
            smallsignal.rail_step_figures(*rail_step(lambda t: -0.028 * t / 5e-3))

    def test_drift_before_the_step_fails(self):
        time, vq = rail_step(droop)
        vq = [v + 5.0 * (t - time[0]) for t, v in zip(time, vq)]
        with self.assertRaisesRegex(MeasureError, "before the step"):
            smallsignal.rail_step_figures(time, vq)

    def test_trace_that_starts_at_the_step_fails(self):
        with self.assertRaisesRegex(MeasureError, "too late"):
            smallsignal.rail_step_figures(*rail_step(droop, start=smallsignal.STEP_AT - 0.1e-3))

    def test_trace_that_ends_soon_after_the_step_fails(self):
        with self.assertRaises(MeasureError):
            smallsignal.rail_step_figures(*rail_step(droop, stop=smallsignal.STEP_AT + 0.3e-3))


class RailOperatingPoint(unittest.TestCase):
    NODES = {"vref1": 1.26, "xdut.nb": 0.59, "xdut.vq": 2.3874}
    GOOD = ("-i(vsup) = 5.200000e-08\nv(vref1) = 1.260100e+00\nv(xdut.nb) = 5.900000e-01\n"
            "v(xdut.vq) = 2.387800e+00\ni(v.xdut.xrail.vpasscopy) = 2.500000e-08\n")

    def test_copy_is_taken_off_the_supply_current(self):
        idd, copy = smallsignal.rail_op(self.GOOD, 27.1, self.NODES)
        self.assertAlmostEqual(idd, 27.0, places=6)
        self.assertAlmostEqual(copy, 25.0, places=6)

    def test_supply_current_with_the_copy_fails(self):
        with self.assertRaisesRegex(MeasureError, "draws"):
            smallsignal.rail_op(self.GOOD, 52.0, self.NODES)

    def test_other_vq_fails(self):
        with self.assertRaisesRegex(MeasureError, "VQ"):
            smallsignal.rail_op(self.GOOD.replace("2.387800e+00", "2.391500e+00"), 27.0, self.NODES)

    def test_missing_copy_current_fails(self):
        text = self.GOOD.replace("i(v.xdut.xrail.vpasscopy)", "i(vpasscopy)")
        with self.assertRaisesRegex(MeasureError, "printed no"):
            smallsignal.rail_op(text, 27.0, self.NODES)

    def test_copy_that_carries_nothing_fails(self):
        with self.assertRaisesRegex(MeasureError, "carries"):
            smallsignal.rail_op(self.GOOD.replace("2.500000e-08", "0.000000e+00"), 52.0, self.NODES)


RAIL_SETTLED = dict(SETTLED, **{"v(xdut.vq)": [2.3874, 2.3874, 2.3874], "v(xdut.xrail.w)": [2.89, 2.89, 2.8916]})
RAIL_PRINTED = ("-i(vsup) = 5.5e-08\nv(vref1) = 1.2601\nv(xdut.nb) = 0.5917\nv(xdut.vq) = 2.3875\n"
                "i(v.xdut.xrail.vpasscopy) = 2.5e-08\n")


class RailBench(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        header = self.folder / "header.spice"
        header.write_text("* header\n")
        self.environ = {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(RAIL_CELLS)}

    def simulate(self, rows=None):
        def run(deck):
            if deck.name == "settle.sp":
                write_raw(deck.parent / "settle.raw", RAIL_SETTLED)
                if "IRAILSTEP" in deck.read_text():
                    time, vq = rail_step(droop)
                    write_step(deck.parent / "step.txt", time, vq, name="v(xdut.vq)")
                return 0, "", ""
            write_rail(deck.parent / "rail.txt", poles(20.0, 30.0, 2000.0) if rows is None else rows)
            return 0, RAIL_PRINTED, ""
        return run

    def run_bench(self, argv, rows=None):
        out, err = io.StringIO(), io.StringIO()
        status = smallsignal.main(argv, self.environ, self.simulate(rows), out=out, err=err)
        return status, out.getvalue(), err.getvalue()

    def test_rail_bench_prints_its_figures(self):
        status, out, err = self.run_bench(["rail"])
        self.assertEqual(status, 0, err)
        printed = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertAlmostEqual(float(printed["rail_dc_gain_db"]), 20 * math.log10(20), delta=0.01)
        self.assertAlmostEqual(float(printed["rail_step_mv"]), 28.0, delta=0.01)
        self.assertAlmostEqual(float(printed["rail_pass_na"]), 25.0, places=4)
        self.assertAlmostEqual(float(printed["op_idd_na"]), 30.0, places=4)
        for name in ("rail_unity_hz", "rail_pm_deg", "rail_gm_db", "rail_step_settle_ms", "rail_step_change_mv"):
            self.assertIn(name, printed)
        self.assertIn("rail: note:", err)

    def test_rail_decks(self):
        self.run_bench(["rail"])
        settle = (self.folder / "settle.sp").read_text()
        self.assertIn("IRAILSTEP xdut.vq 0 pwl(0 0 0.0151 0 0.015101 2e-09)", settle)
        self.assertIn("wrdata step.txt v(xdut.vq)", settle)
        self.assertIn("XDUT vdd 0 trim2 trim1 trim0 0 vref1", settle)
        deck = (self.folder / "rail.sp").read_text()
        self.assertIn("VSUP sup 0 dc {vdd}\n", deck)
        self.assertIn(".nodeset v(xdut.vq)=2.3874", deck)
        self.assertIn("wrdata rail.txt v(xdut.xrail.pg) v(xdut.xrail.pgb)", deck)
        self.assertIn("XPASS VQ PGB VDD W", (self.folder / "open_rail.spice").read_text())

    def test_vtest_high_ties_vtest_to_vdd(self):
        status, _, err = self.run_bench(["rail", "--vtest", "high"])
        self.assertEqual(status, 0, err)
        for name in ("settle.sp", "rail.sp"):
            deck = (self.folder / name).read_text()
            self.assertIn("RVTEST vdd vtest 10k", deck)
            self.assertIn("XDUT vdd 0 trim2 trim1 trim0 vtest vref1", deck)

    def test_other_vtest_is_refused(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            smallsignal.main(["rail", "--vtest", "open"], self.environ, self.simulate())

    def test_loop_that_never_crosses_one_fails(self):
        status, out, err = self.run_bench(["rail"], rows=poles(0.5, 30.0, 2000.0))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("never crosses 1", err)

    def test_missing_step_trace_fails(self):
        def run(deck):
            write_raw(deck.parent / "settle.raw", RAIL_SETTLED)
            return 0, "", ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["rail"], self.environ, run, out=io.StringIO(), err=err), 1)
        self.assertIn("step.txt", err.getvalue())

    def test_missing_rail_trace_fails(self):
        def run(deck):
            if deck.name == "settle.sp":
                return self.simulate()(deck)
            return 0, RAIL_PRINTED, ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["rail"], self.environ, run, out=io.StringIO(), err=err), 1)
        self.assertIn("rail.txt", err.getvalue())

    def test_op_off_the_transient_fails(self):
        def run(deck):
            stdout = self.simulate()(deck)[1]
            return 0, stdout.replace("v(xdut.vq) = 2.3875", "v(xdut.vq) = 2.3915"), ""
        err = io.StringIO()
        self.assertEqual(smallsignal.main(["rail"], self.environ, run, out=io.StringIO(), err=err), 1)
        self.assertIn("VQ", err.getvalue())


if __name__ == "__main__":
    unittest.main()
