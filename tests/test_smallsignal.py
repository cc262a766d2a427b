import cmath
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
            self.figures([(0.005, 1.5e-3)])

    def test_slow_mode_just_too_long_for_the_run_fails(self):
        with self.assertRaisesRegex(MeasureError, "before 8 time constants"):
            self.figures([(0.005, 0.9e-3)])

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


if __name__ == "__main__":
    unittest.main()
