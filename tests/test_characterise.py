import io
import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

KNOWN = {
    "corner_supply": 3.6,
    "reference_celsius": 35,
    "default_code": 4,
    "veb_at_reference": 0.5,
    "veb_slope": -2.4e-3,
    "veb_curvature": -6e-7,
    "diode_units": 5,
    "sink_units": 1,
    "second_ratio": 8,
    "trim_unit": 0.31,
    "ideality_at_reference": 1.9,
    "ideality_slope": -2e-4,
    "ideality_curvature": 2e-6,
    "gain_error_at_reference": -0.04,
    "gain_error_slope": -3e-5,
    "gain_error_trim": 0.01,
    "line_gain": 1.4e-3,
    "shift_at_reference": -0.65,
    "shift_slope": 1.7e-3,
    "shift_curvature": -3e-7,
    "start_supply": 1.3,
    "stop_supply": 1.2,
    "start_time": 1.7e-3,
}


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' occurs {text.count(old)} times in the case, not once")
    return text.replace(old, new)


def synthetic_run(name, code, celsius, vdd, parameters=KNOWN):
    """Block figures of a reference that follows the model's equations exactly."""
    p = parameters
    offset = celsius - p["reference_celsius"]
    v1 = p["veb_at_reference"] + p["veb_slope"] * offset + p["veb_curvature"] * offset**2
    ideality = p["ideality_at_reference"] + p["ideality_slope"] * offset + p["ideality_curvature"] * offset**2
    ratio = characterise.ratio(code, p["trim_unit"])
    step = ideality * characterise.thermal_voltage(celsius) * math.log(ratio)
    error = (
        p["gain_error_at_reference"]
        + p["gain_error_slope"] * offset
        + p["gain_error_trim"] * math.log(ratio / characterise.ratio(p["default_code"], p["trim_unit"]))
    )
    line = p["line_gain"] * (vdd - p["corner_supply"])
    vref1 = v1 + 4 * step * (1 + error) + line
    shift = p["shift_at_reference"] + p["shift_slope"] * offset + p["shift_curvature"] * offset**2
    values = {
        "run_v1": v1,
        "run_v2": v1 + step,
        "run_vref1": vref1,
        "run_vref2": vref1 + shift,
        "run_idd": -25e-9,
        "run_vdd": vdd,
        "run_end": 10e-3,
    }
    return characterise.Run(name, code, celsius, vdd, "tran", values)


def synthetic_runs(parameters=KNOWN):
    steps = characterise.plan(parameters["corner_supply"], 27)
    return [synthetic_run(*step, parameters) for step in steps if isinstance(step, characterise.Point)]


def slow_trace(start=1.3, stop=1.2, step=10e-6):
    columns = {"time": [], "v(vdd)": [], "v(vref1)": [], "i(vsup)": []}
    count = round(characterise.SLOW_END / step)
    for index in range(count + 1):
        time = index * step
        if time <= characterise.SLOW_RISE:
            vdd = 2.8 * time / characterise.SLOW_RISE
            running = vdd >= start
        elif time <= characterise.SLOW_HOLD:
            vdd = 2.8
            running = True
        else:
            vdd = 2.8 * (characterise.SLOW_END - time) / (characterise.SLOW_END - characterise.SLOW_HOLD)
            running = vdd >= stop
        columns["time"].append(time)
        columns["v(vdd)"].append(vdd)
        columns["v(vref1)"].append(1.26 if running else 0.0)
        columns["i(vsup)"].append(-25e-9 if running else -1e-9)
    return columns


def start_trace(tau=0.4e-3, final=1.26, step=1e-6):
    columns = {"time": [], "v(vdd)": [], "v(vref1)": [], "i(vsup)": []}
    for index in range(round(characterise.START_END / step) + 1):
        time = index * step
        columns["time"].append(time)
        columns["v(vdd)"].append(2.8)
        columns["v(vref1)"].append(final * (1 - math.exp(-time / tau)))
        columns["i(vsup)"].append(-25e-9)
    return columns


def write_trace(path, columns):
    names = ["time", *characterise.TRACE_SIGNALS]
    rows = [" ".join(names)]
    rows += [" ".join(f"{columns[name][index]:.10e}" for name in names) for index in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")


class Fit(unittest.TestCase):
    def test_known_answer(self):
        fitted = characterise.fit(synthetic_runs(), KNOWN["corner_supply"])
        for name, value in fitted.items():
            with self.subTest(name=name):
                close = math.isclose(value, KNOWN[name], rel_tol=1e-6, abs_tol=1e-12)
                self.assertTrue(close, f"{value} against {KNOWN[name]}")

    def test_prediction_matches_the_sweep(self):
        runs = synthetic_runs()
        fitted = characterise.fit(runs, KNOWN["corner_supply"])
        for run in runs:
            with self.subTest(run=characterise.describe(run)):
                vref1, vref2 = characterise.predict(fitted, run.celsius, run.vdd, run.code)
                self.assertAlmostEqual(vref1, run.values["run_vref1"], delta=1e-9)
                self.assertAlmostEqual(vref2, run.values["run_vref2"], delta=1e-9)

    def test_vref1_near_the_design(self):
        vref1, vref2 = characterise.predict(KNOWN, 27, 3.6, 4)
        self.assertTrue(1.2 < vref1 < 1.3, vref1)
        self.assertTrue(0.5 < vref2 < 0.7, vref2)

    def test_other_answers(self):
        others = {"veb_slope": -2.0e-3, "ideality_slope": 2e-4, "gain_error_at_reference": -0.02, "trim_unit": 0.5}
        for name, value in others.items():
            with self.subTest(name=name):
                parameters = {**KNOWN, name: value}
                fitted = characterise.fit(synthetic_runs(parameters), parameters["corner_supply"])
                self.assertTrue(math.isclose(fitted[name], value, rel_tol=1e-6))

    def test_factor_of_two_is_seen(self):
        runs = synthetic_runs()
        doubled = []
        for run in runs:
            values = dict(run.values)
            values["run_v2"] = values["run_v1"] + 2 * (values["run_v2"] - values["run_v1"])
            doubled.append(run._replace(values=values))
        fitted = characterise.fit(doubled, KNOWN["corner_supply"])
        self.assertFalse(math.isclose(fitted["ideality_at_reference"], KNOWN["ideality_at_reference"], rel_tol=0.1))

    def test_swapped_slope_is_seen(self):
        runs = synthetic_runs({**KNOWN, "veb_slope": -KNOWN["veb_slope"]})
        fitted = characterise.fit(runs, KNOWN["corner_supply"])
        self.assertGreater(fitted["veb_slope"], 0)

    def test_missing_fit_temperature(self):
        runs = [run for run in synthetic_runs() if not (run.name == "fit" and run.celsius == 70)]
        with self.assertRaises(MeasureError):
            characterise.fit(runs, KNOWN["corner_supply"])

    def test_missing_code_run(self):
        runs = [run for run in synthetic_runs() if not (run.name == "code" and run.code == 7)]
        with self.assertRaises(MeasureError):
            characterise.fit(runs, KNOWN["corner_supply"])

    def test_trim_unit_at_the_edge(self):
        with self.assertRaises(MeasureError):
            characterise.fit(synthetic_runs({**KNOWN, "trim_unit": 3.0}), KNOWN["corner_supply"])

    def test_negative_step(self):
        runs = synthetic_runs()
        values = dict(runs[0].values)
        values["run_v2"] = values["run_v1"] - 0.1
        with self.assertRaises(MeasureError):
            characterise.fit([runs[0]._replace(values=values), *runs[1:]], KNOWN["corner_supply"])

    def test_second_supply(self):
        self.assertEqual(characterise.second_supply(2.8), 4.5)
        self.assertEqual(characterise.second_supply(3.6), 4.5)
        self.assertEqual(characterise.second_supply(4.5), 2.8)


class LargestError(unittest.TestCase):
    TRANSISTORS = {0: 1.2600, 10: 1.2610, 20: 1.2620}

    def test_largest_first(self):
        model = {0: 1.2630, 10: 1.2611, 20: 1.2618}
        self.assertAlmostEqual(characterise.largest_error(model, self.TRANSISTORS), 3e-3, delta=1e-12)

    def test_largest_last(self):
        model = {0: 1.2601, 10: 1.2608, 20: 1.2595}
        self.assertAlmostEqual(characterise.largest_error(model, self.TRANSISTORS), 2.5e-3, delta=1e-12)

    def test_largest_in_the_middle_below(self):
        model = {0: 1.2601, 10: 1.2570, 20: 1.2621}
        self.assertAlmostEqual(characterise.largest_error(model, self.TRANSISTORS), 4e-3, delta=1e-12)

    def test_other_temperatures(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error({0: 1.26, 10: 1.26, 30: 1.26}, self.TRANSISTORS)

    def test_missing_temperature(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error({0: 1.26, 10: 1.26}, self.TRANSISTORS)

    def test_nothing(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error({}, {})


class Log(unittest.TestCase):
    def steps(self, text):
        steps = characterise.parse_log(text)
        characterise.check_steps(steps, characterise.plan(3.6, 27))
        trim.check_temperatures(text, steps)
        return steps

    def assertFails(self, text):
        with self.assertRaises(MeasureError):
            self.steps(text)

    def assertFailsWith(self, old, new):
        self.assertFails(replaced(case("model_tt.log"), old, new))

    def test_good_log(self):
        steps = self.steps(case("model_tt.log"))
        runs = [step for step in steps if isinstance(step, characterise.Run)]
        self.assertEqual(len(runs), 14)
        self.assertEqual([run.celsius for run in runs if run.name == "sweep"], list(characterise.SWEEP))
        self.assertEqual(runs[0].values["run_v1"], 0.581374)
        fitted = characterise.fit(runs, 3.6)
        sweep = {run.celsius: run.values["run_vref1"] for run in runs if run.name == "sweep"}
        predicted = {celsius: characterise.predict(fitted, celsius, 3.6, 4)[0] for celsius in sweep}
        self.assertLess(characterise.largest_error(predicted, sweep), 0.2e-3)

    def test_missing_value_line(self):
        self.assertFailsWith("run_vref2 = 6.0758060000e-01\n", "")

    def test_not_a_number(self):
        self.assertFailsWith("run_vref1 = 1.2613430000e+00", "run_vref1 = 1.26l343e+00")

    def test_nan(self):
        self.assertFailsWith("run_v2 = 6.9688400000e-01", "run_v2 = nan")

    def test_below_ten_na(self):
        self.assertFailsWith("run_idd = -2.602788000e-08", "run_idd = -9.990000000e-09")

    def test_ten_na_is_running(self):
        self.steps(replaced(case("model_tt.log"), "run_idd = -2.602788000e-08", "run_idd = -1.000000000e-08"))

    def test_missing_temperature(self):
        text = case("model_tt.log")
        start = text.index("Doing analysis at TEMP = 40.000000")
        stop = text.index("Doing analysis at TEMP = 50.000000")
        self.assertFails(text[:start] + text[stop:])

    def test_other_temperature(self):
        self.assertFailsWith("name=sweep code=4 celsius=40", "name=sweep code=4 celsius=45")

    def test_temperatures_disagree(self):
        text = case("model_tt.log")
        at = text.index("Doing analysis at TEMP = 40.000000")
        self.assertFails(text[:at] + text[at:].replace("TEMP = 40.000000", "TEMP = 27.000000", 1))

    def test_missing_ramp(self):
        self.assertFailsWith("model: ramp name=start celsius=27 plot=tran2\n", "")

    def test_garbled_code(self):
        self.assertFailsWith("name=code code=7 celsius=35", "name=code code=7.5 celsius=35")

    def test_measure_found_nothing(self):
        self.assertFailsWith("run_vref1 = 1.2613430000e+00", "run_vref1 = -1.000000000e+30")

    def test_other_supply(self):
        self.assertFailsWith("run_vdd = 4.5000000000e+00", "run_vdd = 3.6000000000e+00")

    def test_ended_early(self):
        text = case("model_tt.log")
        at = text.index("run_end", text.index("name=sweep code=4 celsius=20"))
        self.assertFails(text[:at] + text[at:].replace("1.0000000000e-02", "5.0000000000e-03", 1))

    def test_stale_plot(self):
        self.assertFailsWith("plot=tran9\n", "plot=tran8\n")

    def test_stop(self):
        with self.assertRaises(MeasureError):
            text = replaced(case("model_tt.log"), "model: done\n", "model: stop, a measure found nothing\n")
            characterise.parse_log(text)

    def test_missing_done(self):
        self.assertFailsWith("model: done\n", "")

    def test_unparsed_line(self):
        self.assertFailsWith("model: done", "model: done twice")


class StartUp(unittest.TestCase):
    def test_known_answer(self):
        figures = characterise.start_figures(slow_trace(1.3, 1.2), start_trace(0.4e-3))
        self.assertAlmostEqual(figures["start_supply"], 1.3, delta=3e-3)
        self.assertAlmostEqual(figures["stop_supply"], 1.2, delta=3e-3)
        self.assertAlmostEqual(figures["start_time"], 0.4e-3 * math.log(100), delta=2e-6)

    def test_no_hysteresis(self):
        with self.assertRaises(MeasureError):
            characterise.start_figures(slow_trace(1.3, 1.4), start_trace())

    def test_never_starts(self):
        with self.assertRaises(MeasureError):
            characterise.start_figures(slow_trace(2.9, 1.2), start_trace())

    def test_stuck_after_the_fast_ramp(self):
        trace = start_trace()
        trace["i(vsup)"] = [-2e-9] * len(trace["time"])
        with self.assertRaises(MeasureError):
            characterise.start_figures(slow_trace(), trace)

    def test_vref1_out_of_range(self):
        with self.assertRaises(MeasureError):
            characterise.start_figures(slow_trace(), start_trace(final=2.9))

    def test_short_trace(self):
        trace = slow_trace()
        short = {name: values[: len(values) // 2] for name, values in trace.items()}
        with self.assertRaises(MeasureError):
            characterise.start_figures(short, start_trace())


class Deck(unittest.TestCase):
    def test_deck(self):
        top = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        steps = characterise.plan(3.6, 27)
        deck = characterise.build_deck("/h/header.spice", "/n/cells.spice", "/l/loads.spice", top, steps).split("\n")
        self.assertEqual([line for line in deck if line.startswith(".include")], deck[1:4])
        self.assertEqual(sum(line.lower().startswith(".subckt") for line in deck), 1)
        self.assertEqual(sum(line.startswith("tran 5u") for line in deck), len(steps))
        self.assertEqual(sum(line.startswith("option temp=") for line in deck), len(steps))
        self.assertIn("wrdata ramp_slow.txt v(vdd) v(vref1) i(vsup)", deck)
        self.assertIn("alter @vsup[pwl] = [ 0 0 100u 4.5 ]", deck)
        self.assertIn("XLOADS vref1 vref2 0 bgr_loads", deck)
        save = next(line for line in deck if line.startswith("save "))
        for net in characterise.PROBES.values():
            self.assertIn(f"v({net})", save)
        points = sum(isinstance(step, characterise.Point) for step in steps)
        for net in characterise.PROBES.values():
            self.assertEqual(sum(line.startswith("meas ") and f"v({net})" in line for line in deck), points)

    def test_plan(self):
        steps = characterise.plan(2.8, 0)
        points = [step for step in steps if isinstance(step, characterise.Point)]
        self.assertEqual([step.celsius for step in points if step.name == "sweep"], list(characterise.SWEEP))
        self.assertEqual([step.vdd for step in points if step.name == "line"], [4.5])
        self.assertTrue(set(characterise.FIT_CELSIUS) - set(characterise.SWEEP))
        self.assertEqual([step.celsius for step in steps if isinstance(step, characterise.Ramp)], [0, 0])

    def test_generator_as_typed_out(self):
        netlist = (ROOT / "circuits" / "bgr_ptat_generator.spice").read_text()
        self.assertEqual(len(re.findall(r"^XNAD\d+ NA NA VSS", netlist, re.M)), characterise.DIODE_UNITS)
        self.assertEqual(len(re.findall(r"^XNAS\d+ VM NA VSS", netlist, re.M)), characterise.SINK_UNITS)
        weak = len(re.findall(r"^XPB2\d+ V2 V2 SB", netlist, re.M))
        diodes = len(re.findall(r"^XNBD\d+ NBD NBD VSS", netlist, re.M))
        self.assertEqual(weak * diodes, characterise.SECOND_RATIO)
        finger = re.search(r"^XNT00A \S+ NA \S+ VSS \S+ w=(\S+) l=(\S+)", netlist, re.M)
        unit = re.search(r"^XNAD1 NA NA VSS VSS \S+ w=(\S+) l=(\S+)", netlist, re.M)
        share = float(finger[1]) / (2 * float(finger[2])) / (float(unit[1]) / float(unit[2]))
        self.assertAlmostEqual(share, characterise.TRIM_UNIT, places=9)


class Parameters(unittest.TestCase):
    def test_round_trip(self):
        text = characterise.parameter_text(KNOWN, "tt_3v6_27c")
        self.assertTrue(text.startswith("// generated by model/characterise.py"))
        expected = {name: float(KNOWN[name]) for name in characterise.PARAMETERS}
        self.assertEqual(characterise.read_parameters(text), expected)

    def test_missing_value(self):
        with self.assertRaises(MeasureError):
            characterise.parameter_text({name: value for name, value in KNOWN.items() if name != "line_gain"}, "tt")

    def test_not_finite(self):
        with self.assertRaises(MeasureError):
            characterise.parameter_text({**KNOWN, "gain_error_slope": math.nan}, "tt")

    def test_committed_file(self):
        text = (ROOT / "model" / "bgr_params_tt.svh").read_text()
        self.assertTrue(text.split("\n")[0].startswith("// generated by model/characterise.py"))
        self.assertIn("tt_3v6_27c", text.split("\n")[0])
        parameters = characterise.read_parameters(text)
        self.assertEqual(list(parameters), list(characterise.PARAMETERS))
        self.assertEqual(parameters["corner_supply"], 3.6)
        self.assertTrue(1.12 <= characterise.predict(parameters, 27, 3.6, 4)[0] <= 1.30)


class ModelOutput(unittest.TestCase):
    TEXT = (
        "model: celsius=0.000000 vref1=1.261700000000e+00 vref2=5.490000000000e-01\n"
        "model: celsius=10.000000 vref1=1.261600000000e+00 vref2=5.660000000000e-01\n"
        "model: done\n"
    )

    def test_good(self):
        values = characterise.parse_model(self.TEXT, (0, 10))
        self.assertEqual(values, {0.0: (1.2617, 0.549), 10.0: (1.2616, 0.566)})

    def test_missing_temperature(self):
        with self.assertRaises(MeasureError):
            characterise.parse_model(self.TEXT, (0, 10, 20))

    def test_missing_done(self):
        with self.assertRaises(MeasureError):
            characterise.parse_model(self.TEXT.replace("model: done\n", ""), (0, 10))

    def test_nan(self):
        with self.assertRaises(MeasureError):
            characterise.parse_model(self.TEXT.replace("vref1=1.261600000000e+00", "vref1=nan"), (0, 10))

    def test_warning(self):
        with self.assertRaises(MeasureError):
            characterise.parse_model("WARNING: something\n" + self.TEXT, (0, 10))


class Icarus(unittest.TestCase):
    def test_driver_follows_the_equations(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            path = folder / "bgr_params.svh"
            path.write_text(characterise.parameter_text(KNOWN, "synthetic"))
            temperatures = (0, 35, 70)
            for code in (0, 7):
                values = characterise.run_model(folder, path, 3.1, code, temperatures)
                for celsius in temperatures:
                    with self.subTest(code=code, celsius=celsius):
                        expected = characterise.predict(KNOWN, celsius, 3.1, code)
                        self.assertAlmostEqual(values[celsius][0], expected[0], delta=1e-9)
                        self.assertAlmostEqual(values[celsius][1], expected[1], delta=1e-9)


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(self.folder.name)
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text("* stand-in\n")
        self.environ = {
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_CORNER": "tt_3v6_27c",
            "SIGNOFF_VDD": "3.6",
            "SIGNOFF_TEMP": "27",
        }
        self.errors = {0.0: 0.4e-3, 30.0: -1.1e-3, 70.0: 0.2e-3}

    def tearDown(self):
        self.folder.cleanup()

    def simulate(self, text, returncode=0, stderr=""):
        def run(deck):
            write_trace(deck.parent / "ramp_slow.txt", slow_trace())
            write_trace(deck.parent / "ramp_start.txt", start_trace())
            return returncode, text, stderr

        return run

    def model(self, folder, path, vdd, code, temperatures):
        steps = characterise.parse_log(case("model_tt.log"))
        sweep = {step.celsius: step.values["run_vref1"] for step in steps if getattr(step, "name", "") == "sweep"}
        return {celsius: (sweep[celsius] + self.errors.get(celsius, 0), 0.6) for celsius in temperatures}

    def main(self, simulate, environ=None):
        out, err = io.StringIO(), io.StringIO()
        code = characterise.main(self.environ if environ is None else environ, simulate, self.model, out, err)
        return code, out.getvalue(), err.getvalue()

    def test_figures(self):
        code, out, err = self.main(self.simulate(case("model_tt.log")))
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertAlmostEqual(float(lines["vref1_err_mv"]), 1.1, delta=1e-5)
        self.assertAlmostEqual(float(lines["start_supply_v"]), 1.3, delta=3e-3)
        written = pathlib.Path(self.folder.name) / "bgr_params_tt_3v6_27c.svh"
        self.assertEqual(list(characterise.read_parameters(written.read_text())), list(characterise.PARAMETERS))
        deck = (pathlib.Path(self.folder.name) / "model.sp").read_text()
        self.assertIn(f".include {self.environ['SIGNOFF_HEADER']}", deck)

    def test_failures_print_no_figure(self):
        text = case("model_tt.log")
        cases = {
            "stop": self.simulate(text.split("model: run name=sweep code=4 celsius=40")[0] + "model: stop, stuck\n", 1),
            "error": self.simulate(text, 0, "Error: no such vector v(xdut.xcore.v2)\n"),
            "exit code": self.simulate(text, 139),
            "below 10 nA": self.simulate(replaced(text, "run_idd = -2.602788000e-08", "run_idd = -5.0e-09")),
            "missing line": self.simulate(replaced(text, "run_vref2 = 6.0758060000e-01\n", "")),
        }
        for name, simulate in cases.items():
            with self.subTest(case=name):
                code, out, err = self.main(simulate)
                self.assertEqual((code, out), (1, ""))
                self.assertTrue(err.startswith("model: "))

    def test_missing_environment(self):
        for name in self.environ:
            with self.subTest(name=name):
                environ = {key: value for key, value in self.environ.items() if key != name}
                code, out, err = self.main(self.simulate(case("model_tt.log")), environ)
                self.assertEqual((code, out), (1, ""))
                self.assertIn(name, err)


if __name__ == "__main__":
    unittest.main()
