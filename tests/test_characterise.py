import io
import math
import pathlib
import re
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
    "follower_gain": 0.74,
    "test_shift_at_reference": -0.77,
    "test_shift_slope": 1.3e-3,
    "test_shift_curvature": -8e-7,
    "test_gain_at_reference": 0.72,
    "test_gain_slope": 4e-5,
    "null_offset_at_reference": 0.1e-3,
    "null_offset_slope": -2e-6,
    "start_supply": 1.3,
    "stop_supply": 1.2,
    "start_time": 1.7e-3,
}


def offset_of(celsius, parameters):
    return celsius - parameters["reference_celsius"]


def vref1_of(code, celsius, vdd, p):
    """VREF1 and V1 and V2 of a reference that follows the model's equations exactly."""
    offset = offset_of(celsius, p)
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
    return v1 + 4 * step * (1 + error) + line, v1, v1 + step


def outputs_of(code, celsius, vdd, vtest, p):
    """VREF1, VREF2 and VREF2R of that reference, in the application or in test mode."""
    offset = offset_of(celsius, p)
    vref1 = vref1_of(code, celsius, vdd, p)[0]
    moved = vref1 - vref1_of(p["default_code"], celsius, vdd, p)[0]
    if vtest < p["test_threshold"]:
        shift = p["shift_at_reference"] + p["shift_slope"] * offset + p["shift_curvature"] * offset**2
        return vref1, vref1 + shift + (p["follower_gain"] - 1) * moved, 0.0
    gain = p["test_gain_at_reference"] + p["test_gain_slope"] * offset
    shift = p["test_shift_at_reference"] + p["test_shift_slope"] * offset + p["test_shift_curvature"] * offset**2
    vref2 = vref1 + shift + (gain - 1) * moved
    null = p["null_offset_at_reference"] + p["null_offset_slope"] * offset
    return vref1, vref2, max(0.0, vref2 + gain * (vtest - vref1 - null))


def with_threshold(parameters):
    vref1 = vref1_of(parameters["default_code"], parameters["reference_celsius"], parameters["corner_supply"],
                     parameters)[0]
    return {**parameters, "test_threshold": vref1 / 2}


KNOWN = with_threshold(KNOWN)


def synthetic_run(point, step, parameters=KNOWN):
    """One record of the log of that reference."""
    application = outputs_of(point.code, point.celsius, point.vdd, 0.0, parameters)[0]
    level = application + characterise.TEST_LEVELS[step] if point.test else 0.0
    vref1, vref2, vref2r = outputs_of(point.code, point.celsius, point.vdd, level, parameters)
    _, v1, v2 = vref1_of(point.code, point.celsius, point.vdd, parameters)
    end = characterise.TEST_START + step * characterise.TEST_HOLD if point.test else characterise.RUN_END
    values = {
        "run_v1": v1,
        "run_v2": v2,
        "run_vref1": vref1,
        "run_vref2": vref2,
        "run_vref2r": vref2r,
        "run_vtest": level,
        "run_idd": -25e-9,
        "run_vdd": point.vdd,
        "run_level": level,
        "run_end": end,
    }
    return characterise.Run(point.name, point.code, point.celsius, point.vdd, point.test, step, "tran", values)


def synthetic_runs(parameters=KNOWN, names=("fit", "test", "code", "line")):
    steps = characterise.plan(parameters["corner_supply"], 27)
    return [
        synthetic_run(point, step, parameters)
        for item in steps
        if isinstance(item, characterise.Point) and item.name in names
        for point, step in characterise.levels(item)
    ]


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' occurs {text.count(old)} times in the case, not once")
    return text.replace(old, new)


def record(text, header):
    """The text of one record of a log, from its header line to the line before the next record."""
    start = text.index(header)
    following = [text.find(mark, start + len(header)) for mark in ("Doing analysis", "model: ")]
    stop = min(at for at in following if at >= 0)
    return start, stop


def changed(text, header, name, value):
    """The log with one value of one record changed."""
    start, stop = record(text, header)
    part, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", text[start:stop], flags=re.M)
    if count != 1:
        raise AssertionError(f"the record '{header}' has {count} lines '{name} = ...'")
    return text[:start] + part + text[stop:]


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
        self.assertEqual(sorted(fitted), sorted(set(characterise.PARAMETERS) - set(characterise.START_UP)))
        for name, value in fitted.items():
            with self.subTest(name=name):
                close = math.isclose(value, KNOWN[name], rel_tol=1e-6, abs_tol=1e-12)
                self.assertTrue(close, f"{value} against {KNOWN[name]}")

    def test_prediction_matches_the_runs(self):
        runs = synthetic_runs(names=("fit", "test", "code", "line", "check", "check_test"))
        fitted = characterise.fit(runs, KNOWN["corner_supply"])
        for run in runs:
            with self.subTest(run=characterise.describe(run, run.step)):
                predicted = characterise.predict(fitted, run.celsius, run.vdd, run.code, run.values["run_vtest"])
                self.assertAlmostEqual(predicted[0], run.values["run_vref1"], delta=1e-9)
                self.assertAlmostEqual(predicted[1], run.values["run_vref2"], delta=1e-9)
                self.assertAlmostEqual(predicted[2], run.values["run_vref2r"], delta=1e-9)

    def test_outputs_near_the_design(self):
        vref1, vref2, vref2r = characterise.predict(KNOWN, 27, 3.6, 4, 0.0)
        self.assertTrue(1.2 < vref1 < 1.3, vref1)
        self.assertTrue(0.5 < vref2 < 0.7, vref2)
        self.assertEqual(vref2r, 0.0)
        vref1 = characterise.predict(KNOWN, 35, 3.6, 4, 0.0)[0]
        vref1, vref2, vref2r = characterise.predict(KNOWN, 35, 3.6, 4, vref1)
        self.assertTrue(0.4 < vref2 < 0.6, vref2)
        self.assertAlmostEqual(vref2r, vref2 - 0.72 * KNOWN["null_offset_at_reference"], delta=1e-9)

    def test_threshold(self):
        threshold = KNOWN["test_threshold"]
        self.assertTrue(0.6 < threshold < 0.65, threshold)
        below = characterise.predict(KNOWN, 27, 3.6, 4, threshold - 1e-6)
        at = characterise.predict(KNOWN, 27, 3.6, 4, threshold)
        self.assertEqual(below[2], 0.0)
        self.assertGreater(at[2], 0.0)
        self.assertLess(at[1], below[1] - 0.1)

    def test_vref2r_never_negative(self):
        parameters = {**KNOWN, "test_threshold": 0.3}
        vref1, vref2, vref2r = characterise.predict(parameters, 27, 3.6, 4, 0.35)
        self.assertLess(vref2 + 0.72 * (0.35 - vref1), 0)
        self.assertEqual(vref2r, 0.0)

    def test_other_answers(self):
        others = {
            "veb_slope": -2.0e-3,
            "ideality_slope": 2e-4,
            "gain_error_at_reference": -0.02,
            "trim_unit": 0.5,
            "follower_gain": 0.6,
            "test_gain_at_reference": 0.8,
            "test_gain_slope": -6e-5,
            "test_shift_at_reference": -0.7,
            "null_offset_at_reference": -0.3e-3,
            "null_offset_slope": 5e-6,
        }
        for name, value in others.items():
            with self.subTest(name=name):
                parameters = with_threshold({**KNOWN, name: value})
                fitted = characterise.fit(synthetic_runs(parameters), parameters["corner_supply"])
                self.assertTrue(math.isclose(fitted[name], value, rel_tol=1e-6), f"{fitted[name]} against {value}")

    def test_factor_of_two_is_seen(self):
        doubled = []
        for run in synthetic_runs():
            values = dict(run.values)
            values["run_v2"] = values["run_v1"] + 2 * (values["run_v2"] - values["run_v1"])
            doubled.append(run._replace(values=values))
        fitted = characterise.fit(doubled, KNOWN["corner_supply"])
        self.assertFalse(math.isclose(fitted["ideality_at_reference"], KNOWN["ideality_at_reference"], rel_tol=0.1))

    def test_doubled_replica_step_doubles_the_gain(self):
        runs = []
        for run in synthetic_runs():
            values = dict(run.values)
            if run.test and run.step == 1:
                before = synthetic_run(characterise.Point(run.name, run.code, run.celsius, run.vdd, True), 0)
                values["run_vref2r"] += values["run_vref2r"] - before.values["run_vref2r"]
            runs.append(run._replace(values=values))
        fitted = characterise.fit(runs, KNOWN["corner_supply"])
        self.assertAlmostEqual(fitted["test_gain_at_reference"], 2 * KNOWN["test_gain_at_reference"], delta=1e-6)

    def test_swapped_slopes_are_seen(self):
        for name in ("veb_slope", "test_gain_slope", "null_offset_at_reference", "test_shift_slope"):
            with self.subTest(name=name):
                parameters = with_threshold({**KNOWN, name: -KNOWN[name]})
                fitted = characterise.fit(synthetic_runs(parameters), KNOWN["corner_supply"])
                self.assertAlmostEqual(fitted[name], -KNOWN[name], delta=abs(KNOWN[name]) * 1e-6)

    def test_replica_that_falls(self):
        runs = []
        for run in synthetic_runs():
            values = dict(run.values)
            if run.test:
                values["run_vref2r"] = values["run_vref2"] - (values["run_vref2r"] - values["run_vref2"])
            runs.append(run._replace(values=values))
        with self.assertRaises(MeasureError):
            characterise.fit(runs, KNOWN["corner_supply"])

    def test_level_that_does_not_rise(self):
        runs = []
        for run in synthetic_runs():
            values = dict(run.values)
            if run.test and run.step == 1:
                values["run_vtest"] -= 4e-3
            runs.append(run._replace(values=values))
        with self.assertRaises(MeasureError):
            characterise.fit(runs, KNOWN["corner_supply"])

    def test_missing_runs(self):
        cases = {
            "fit at 70 C": lambda run: run.name == "fit" and run.celsius == 70,
            "code 7": lambda run: run.name == "code" and run.code == 7,
            "line": lambda run: run.name == "line",
            "second test level at 0 C": lambda run: run.name == "test" and run.celsius == 0 and run.step == 1,
            "test at 35 C": lambda run: run.name == "test" and run.celsius == 35,
        }
        for name, left_out in cases.items():
            with self.subTest(missing=name):
                with self.assertRaises(MeasureError):
                    characterise.fit([run for run in synthetic_runs() if not left_out(run)], KNOWN["corner_supply"])

    def test_trim_unit_at_the_edge(self):
        with self.assertRaises(MeasureError):
            characterise.fit(synthetic_runs(with_threshold({**KNOWN, "trim_unit": 3.0})), KNOWN["corner_supply"])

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
    TRANSISTORS = [1.2600, 1.2610, 1.2620]

    def assertLargest(self, model, expected):
        self.assertAlmostEqual(characterise.largest_error(model, self.TRANSISTORS), expected, delta=1e-12)

    def test_largest_first_above(self):
        self.assertLargest([1.2630, 1.2611, 1.2618], 3e-3)

    def test_largest_first_below(self):
        self.assertLargest([1.2570, 1.2611, 1.2618], 3e-3)

    def test_largest_last(self):
        self.assertLargest([1.2601, 1.2608, 1.2595], 2.5e-3)

    def test_largest_in_the_middle_below(self):
        self.assertLargest([1.2601, 1.2570, 1.2621], 4e-3)

    def test_other_length(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error([1.26, 1.26], self.TRANSISTORS)

    def test_nothing(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error([], [])

    def test_not_finite(self):
        with self.assertRaises(MeasureError):
            characterise.largest_error([1.26, math.nan, 1.26], self.TRANSISTORS)


class Figures(unittest.TestCase):
    """The held-out figures of a reference that the model matches but at the points given."""

    def setUp(self):
        self.runs = synthetic_runs(names=("fit", "test", "code", "line", "check", "check_test"))
        self.checks = [run for run in self.runs if run.name.startswith("check")]
        self.parameters = characterise.fit(self.runs, KNOWN["corner_supply"])

    def figures(self, errors):
        modelled = []
        for index, run in enumerate(self.checks):
            values = [run.values[name] for name in ("run_vref1", "run_vref2", "run_vref2r")]
            modelled.append(tuple(value + error for value, error in zip(values, errors.get(index, (0, 0, 0)))))
        return characterise.figures_of(self.parameters, self.runs, modelled)

    def exact(self):
        return [tuple(run.values[name] for name in ("run_vref1", "run_vref2", "run_vref2r")) for run in self.checks]

    def index(self, test, last=False):
        found = [index for index, run in enumerate(self.checks) if run.test == test]
        return found[-1] if last else found[0]

    def test_known_answers(self):
        first, last = self.index(False), self.index(True, last=True)
        figures = self.figures({first: (-1.1e-3, 0.4e-3, 0), last: (0.3e-3, -0.2e-3, 0.7e-3)})
        self.assertAlmostEqual(figures["vref1_err_mv"], 1.1, delta=1e-6)
        self.assertAlmostEqual(figures["vref2_err_mv"], 0.4, delta=1e-6)
        self.assertAlmostEqual(figures["test_vref2_err_mv"], 0.2, delta=1e-6)
        self.assertAlmostEqual(figures["vref2r_err_mv"], 0.7, delta=1e-6)
        self.assertAlmostEqual(figures["vref2r_idle_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["fit_err_mv"], 0.0, delta=1e-6)

    def test_worst_in_either_order(self):
        first, last = self.index(False), self.index(True, last=True)
        for errors in ({first: (2e-3, 0, 0), last: (-1e-3, 0, 0)}, {first: (1e-3, 0, 0), last: (-2e-3, 0, 0)}):
            with self.subTest(errors=errors):
                self.assertAlmostEqual(self.figures(errors)["vref1_err_mv"], 2.0, delta=1e-6)

    def test_idle_vref2r(self):
        figures = self.figures({self.index(False, last=True): (0, 0, -0.05e-3)})
        self.assertAlmostEqual(figures["vref2r_idle_mv"], 0.05, delta=1e-6)
        self.assertAlmostEqual(figures["vref2r_err_mv"], 0.0, delta=1e-6)

    def test_fit_error_is_its_own(self):
        runs = []
        for run in self.runs:
            values = dict(run.values)
            if run.name == "line":
                values["run_vref1"] += 0.5e-3
            runs.append(run._replace(values=values))
        figures = characterise.figures_of(self.parameters, runs, self.exact())
        self.assertAlmostEqual(figures["fit_err_mv"], 0.5, delta=1e-6)
        self.assertAlmostEqual(figures["vref1_err_mv"], 0.0, delta=1e-6)

    def test_model_points_missing(self):
        with self.assertRaises(MeasureError):
            characterise.figures_of(self.parameters, self.runs, self.exact()[:-1])


class Log(unittest.TestCase):
    def steps(self, text):
        steps = characterise.parse_log(text)
        characterise.check_steps(steps, characterise.plan(3.6, 27))
        trim.check_temperatures(text, [step.celsius for step in steps])
        return steps

    def assertFails(self, text):
        with self.assertRaises(MeasureError):
            self.steps(text)

    def test_good_log(self):
        steps = self.steps(case("model_tt.log"))
        runs = [step for step in steps if isinstance(step, characterise.Run)]
        points = [step for step in characterise.plan(3.6, 27) if isinstance(step, characterise.Point)]
        self.assertEqual(len(runs), sum(len(characterise.levels(point)) for point in points))
        fitted = characterise.fit([run for run in runs if not run.name.startswith("check")], 3.6)
        for run in runs:
            with self.subTest(run=characterise.describe(run, run.step)):
                predicted = characterise.predict(fitted, run.celsius, run.vdd, run.code, run.values["run_vtest"])
                self.assertLess(abs(predicted[0] - run.values["run_vref1"]), 3e-3)

    def test_missing_value_line(self):
        text = case("model_tt.log")
        start, stop = record(text, "model: run name=check code=3 celsius=10 vdd=4.5")
        part = re.sub(r"^run_vref2r = \S+\n", "", text[start:stop], flags=re.M)
        self.assertFails(text[:start] + part + text[stop:])

    def test_not_a_number(self):
        self.assertFails(changed(case("model_tt.log"), "name=fit code=4 celsius=35", "run_vref1", "1.26l343e+00"))

    def test_nan(self):
        self.assertFails(changed(case("model_tt.log"), "name=code code=7", "run_v2", "nan"))

    def test_below_ten_na(self):
        self.assertFails(changed(case("model_tt.log"), "name=check code=5 celsius=25 vdd=2.8", "run_idd",
                                 "-9.990000000e-09"))

    def test_ten_na_is_running(self):
        self.steps(changed(case("model_tt.log"), "name=check code=5 celsius=25 vdd=2.8", "run_idd",
                           "-1.000000000e-08"))

    def test_missing_temperature(self):
        text = case("model_tt.log")
        start = text.index("model: run name=check code=2 celsius=25 vdd=4.5")
        at = text.rindex("Doing analysis", 0, start)
        self.assertFails(text[:at] + text[start:])

    def test_other_temperature(self):
        self.assertFails(replaced(case("model_tt.log"), "name=check code=6 celsius=60 vdd=2.8",
                                  "name=check code=6 celsius=50 vdd=2.8"))

    def test_temperatures_disagree(self):
        text = case("model_tt.log")
        start = text.index("model: run name=check code=6 celsius=60 vdd=2.8")
        at = text.rindex("Doing analysis at TEMP = 60.000000", 0, start)
        self.assertFails(text[:at] + text[at:].replace("TEMP = 60.000000", "TEMP = 27.000000", 1))

    def test_missing_ramp(self):
        text = case("model_tt.log")
        start, stop = record(text, "model: ramp name=start")
        self.assertFails(text[:start] + text[stop:])

    def test_garbled_code(self):
        self.assertFails(replaced(case("model_tt.log"), "name=code code=7 celsius=35",
                                  "name=code code=7.5 celsius=35"))

    def test_garbled_mode(self):
        text = case("model_tt.log")
        header = re.search(r"model: run name=test code=4 celsius=35 vdd=3.6 test=1 step=1", text)[0]
        self.assertFails(replaced(text, header, header.replace("test=1", "test=2")))

    def test_measure_found_nothing(self):
        self.assertFails(changed(case("model_tt.log"), "name=fit code=4 celsius=35", "run_vref1",
                                 "-1.000000000e+30"))

    def test_other_supply(self):
        self.assertFails(changed(case("model_tt.log"), "name=line", "run_vdd", "3.6000000000e+00"))

    def test_ended_early(self):
        self.assertFails(changed(case("model_tt.log"), "name=check code=1 celsius=10 vdd=4.5", "run_end",
                                 "5.0000000000e-03"))

    def test_level_read_late(self):
        header = "name=test code=4 celsius=70 vdd=3.6 test=1 step=0"
        self.assertFails(changed(case("model_tt.log"), header, "run_end", "1.0500000000e-02"))

    def test_vtest_off_its_level(self):
        text = case("model_tt.log")
        header = "name=check_test code=3 celsius=45 vdd=2.8 test=1 step=1"
        start, stop = record(text, header)
        level = float(re.search(r"^run_level = (\S+)$", text[start:stop], re.M)[1])
        self.assertFails(changed(text, header, "run_vtest", f"{level + 0.1e-3:.10e}"))

    def test_vtest_in_the_application(self):
        self.assertFails(changed(case("model_tt.log"), "name=check code=3 celsius=45 vdd=2.8", "run_vtest",
                                 "1.2500000000e+00"))

    def test_level_off_the_application_vref1(self):
        text = case("model_tt.log")
        header = "name=check_test code=0 celsius=10 vdd=2.8 test=1 step=0"
        start, stop = record(text, header)
        level = float(re.search(r"^run_level = (\S+)$", text[start:stop], re.M)[1])
        text = changed(text, header, "run_level", f"{level + 1e-3:.10e}")
        self.assertFails(changed(text, header, "run_vtest", f"{level + 1e-3:.10e}"))

    def test_stale_plot(self):
        text = case("model_tt.log")
        plots = re.findall(r"plot=(tran\d+)", text)
        self.assertFails(replaced(text, f"plot={plots[-1]}\n", f"plot={plots[-3]}\n"))

    def test_level_in_another_plot(self):
        text = case("model_tt.log")
        header = re.search(r"model: run name=check_test code=7 celsius=10 vdd=4.5 test=1 step=1 plot=\S+", text)[0]
        self.assertFails(replaced(text, header, header.rsplit("=", 1)[0] + "=tran999"))

    def test_levels_swapped(self):
        text = case("model_tt.log")
        first = record(text, "model: run name=test code=4 celsius=0 vdd=3.6 test=1 step=0")
        second = record(text, "model: run name=test code=4 celsius=0 vdd=3.6 test=1 step=1")
        swapped = text[: first[0]] + text[second[0]:second[1]] + text[first[0]:first[1]] + text[second[1]:]
        self.assertFails(swapped)

    def test_stop(self):
        with self.assertRaises(MeasureError):
            text = replaced(case("model_tt.log"), "model: done\n", "model: stop, a measure found nothing\n")
            characterise.parse_log(text)

    def test_missing_done(self):
        self.assertFails(replaced(case("model_tt.log"), "model: done\n", ""))

    def test_unparsed_line(self):
        self.assertFails(replaced(case("model_tt.log"), "model: done", "model: done twice"))


class StartUp(unittest.TestCase):
    def test_known_answer(self):
        figures = characterise.start_figures(slow_trace(1.3, 1.2), start_trace(0.4e-3))
        self.assertAlmostEqual(figures["start_supply"], 1.3, delta=3e-3)
        self.assertAlmostEqual(figures["stop_supply"], 1.2, delta=3e-3)
        self.assertAlmostEqual(figures["start_time"], 0.4e-3 * math.log(100), delta=2e-6)

    def test_current_of_the_rail_alone_is_no_start(self):
        trace = slow_trace(1.3, 1.2)
        trace["i(vsup)"] = [-60e-9 if 0.5 < vdd < 1.3 else value for vdd, value in zip(trace["v(vdd)"], trace["i(vsup)"])]
        figures = characterise.start_figures(trace, start_trace(0.4e-3))
        self.assertAlmostEqual(figures["start_supply"], 1.3, delta=3e-3)
        self.assertAlmostEqual(figures["stop_supply"], 1.2, delta=3e-3)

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
    def setUp(self):
        self.top = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        self.steps = characterise.plan(3.6, 27)
        text = characterise.build_deck("/h/header.spice", "/n/cells.spice", "/l/loads.spice", self.top, self.steps)
        self.deck = text.split("\n")

    def test_deck(self):
        deck, steps = self.deck, self.steps
        tests = sum(isinstance(step, characterise.Point) and step.test for step in steps)
        self.assertEqual([line for line in deck if line.startswith(".include")], deck[1:4])
        self.assertEqual(sum(line.lower().startswith(".subckt") for line in deck), 1)
        self.assertEqual(sum(line.startswith("tran 5u") for line in deck), len(steps))
        self.assertEqual(sum(line.startswith("option temp=") for line in deck), len(steps))
        self.assertEqual(sum(line == "reset" for line in deck), len(steps))
        self.assertEqual(sum(line.startswith("stop when time = 0.01") for line in deck), tests)
        self.assertEqual(sum(line == "resume" for line in deck), tests)
        self.assertIn("wrdata ramp_slow.txt v(vdd) v(vref1) i(vsup)", deck)
        self.assertIn("alter @vsup[pwl] = [ 0 0 100u 4.5 ]", deck)
        self.assertIn("XDUT vdd 0 trim2 trim1 trim0 vtest vref1 vref2 vref2r bgr_top", deck)
        self.assertIn("XLOADS vref1 vref2 vref2r 0 bgr_loads", deck)
        save = next(line for line in deck if line.startswith("save "))
        for net in [*characterise.PROBES.values(), "vref2r", "vtest"]:
            self.assertIn(f"v({net})", save)
        records = sum(len(characterise.levels(step)) for step in steps if isinstance(step, characterise.Point))
        for net in [*characterise.PROBES.values(), "vref2r", "vtest"]:
            self.assertEqual(sum(line.startswith("meas ") and f"v({net})" in line for line in deck), records)

    def test_levels_about_the_application_vref1(self):
        deck = self.deck
        tests = sum(isinstance(step, characterise.Point) and step.test for step in self.steps)
        for shifted in ("application_vref1 - 0.002", "application_vref1 + 0.002"):
            self.assertEqual(deck.count(f"let test_level = floor(({shifted}) / 1e-05 + 0.5) * 1e-05"), tests)
        self.assertEqual(sum(line == "let application_vref1 = run_vref1" for line in deck),
                         sum(isinstance(step, characterise.Point) and not step.test for step in self.steps))

        # VTEST is set before the power-up that it is held through
        start = deck.index("* test run at code 4, 35 C, 3.6 V, level 0")
        block = deck[start:]
        self.assertLess(block.index("alter vt dc = $&test_level"), block.index("tran 5u 0.011"))
        self.assertLess(block.index("tran 5u 0.011"), block.index("resume"))

    def test_plan(self):
        steps = characterise.plan(2.8, 0)
        points = [step for step in steps if isinstance(step, characterise.Point)]
        self.assertEqual([step.vdd for step in points if step.name == "line"], [4.5])
        self.assertEqual([step.celsius for step in steps if isinstance(step, characterise.Ramp)], [0, 0])
        self.assertEqual([step.celsius for step in points if step.name == "test"], list(characterise.FIT_CELSIUS))

    def test_held_out_points(self):
        points = characterise.check_points()
        application = [point for point in points if not point.test]
        for vdd in characterise.SUPPLY_RANGE:
            for code in range(8):
                with self.subTest(vdd=vdd, code=code):
                    temperatures = [point.celsius for point in application if (point.vdd, point.code) == (vdd, code)]
                    self.assertEqual(len(temperatures), 2)
                    self.assertEqual(sum(celsius < 35 for celsius in temperatures), 1)
                    self.assertEqual(sum(celsius > 35 for celsius in temperatures), 1)
                    tested = [point for point in points if point.test and (point.vdd, point.code) == (vdd, code)]
                    self.assertEqual(len(tested), 1)
        self.assertFalse({point.celsius for point in points} & set(characterise.FIT_CELSIUS))
        self.assertEqual({point.celsius for point in points if point.test}, {10, 25, 45, 60})

    def test_test_points_follow_their_application_point(self):
        steps = [step for step in characterise.plan(3.6, 27) if isinstance(step, characterise.Point)]
        for before, step in zip(steps, steps[1:]):
            if step.test:
                self.assertFalse(before.test)
                self.assertEqual((before.code, before.celsius, before.vdd), (step.code, step.celsius, step.vdd))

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
        for name in ("line_gain", "test_gain_slope", "test_threshold"):
            with self.subTest(name=name):
                with self.assertRaises(MeasureError):
                    characterise.parameter_text({key: value for key, value in KNOWN.items() if key != name}, "tt")

    def test_not_finite(self):
        with self.assertRaises(MeasureError):
            characterise.parameter_text({**KNOWN, "gain_error_slope": math.nan}, "tt")

    def test_garbled_line(self):
        text = characterise.parameter_text(KNOWN, "tt").replace("LINE_GAIN = ", "LINE_GAIN := ")
        with self.assertRaises(MeasureError):
            characterise.read_parameters(text)

    def test_committed_file(self):
        text = (ROOT / "model" / "bgr_params_tt.svh").read_text()
        self.assertTrue(text.split("\n")[0].startswith("// generated by model/characterise.py"))
        self.assertIn("tt_3v6_27c", text.split("\n")[0])
        parameters = characterise.read_parameters(text)
        self.assertEqual(list(parameters), list(characterise.PARAMETERS))
        self.assertEqual(parameters["corner_supply"], 3.6)
        vref1, vref2, vref2r = characterise.predict(parameters, 27, 3.6, 4, 0.0)
        self.assertTrue(1.12 <= vref1 <= 1.30, vref1)
        self.assertEqual(vref2r, 0.0)
        self.assertAlmostEqual(parameters["test_threshold"], vref1 / 2, delta=5e-3)
        self.assertTrue(0.6 < parameters["test_gain_at_reference"] < 0.9)
        self.assertLess(abs(parameters["null_offset_at_reference"]), 0.2e-3)


class ModelOutput(unittest.TestCase):
    POINTS = [(2.8, 0, 10.0, 0.0), (4.5, 7, 60.0, 1.2875)]
    TEXT = (
        "model: point=0 vdd=2.800000000000e+00 code=0 celsius=1.000000000000e+01 vtest=0.000000000000e+00"
        " vref1=1.219300000000e+00 vref2=5.340000000000e-01 vref2r=0.000000000000e+00\n"
        "model: point=1 vdd=4.500000000000e+00 code=7 celsius=6.000000000000e+01 vtest=1.287500000000e+00"
        " vref1=1.292600000000e+00 vref2=5.480000000000e-01 vref2r=5.440000000000e-01\n"
        "model: done\n"
    )

    def test_good(self):
        values = characterise.parse_model(self.TEXT, self.POINTS)
        self.assertEqual(values, [(1.2193, 0.534, 0.0), (1.2926, 0.548, 0.544)])

    def assertFails(self, text, points=None):
        with self.assertRaises(MeasureError):
            characterise.parse_model(text, self.POINTS if points is None else points)

    def test_missing_point(self):
        self.assertFails(self.TEXT, [*self.POINTS, (3.6, 4, 25.0, 0.0)])

    def test_extra_point(self):
        self.assertFails(self.TEXT, self.POINTS[:1])

    def test_points_swapped(self):
        first, second, done = self.TEXT.split("\n")[:3]
        self.assertFails("\n".join([second, first, done]) + "\n")

    def test_other_code(self):
        self.assertFails(self.TEXT.replace("code=7", "code=6"))

    def test_other_vtest(self):
        self.assertFails(self.TEXT.replace("vtest=1.287500000000e+00", "vtest=1.287600000000e+00"))

    def test_missing_done(self):
        self.assertFails(self.TEXT.replace("model: done\n", ""))

    def test_nan(self):
        self.assertFails(self.TEXT.replace("vref2r=5.440000000000e-01", "vref2r=nan"))

    def test_warning(self):
        self.assertFails("WARNING: something\n" + self.TEXT)


class Icarus(unittest.TestCase):
    def test_driver_follows_the_equations(self):
        parameters = {**KNOWN, "test_threshold": 0.3}
        points = [(3.1, 0, 0.0, 0.0), (3.1, 7, 70.0, 0.0), (2.8, 3, 45.0, 1.25), (4.5, 7, 10.0, 1.3),
                  (3.6, 4, 35.0, 0.29), (3.6, 4, 35.0, 0.35)]
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            path = folder / "bgr_params.svh"
            path.write_text(characterise.parameter_text(parameters, "synthetic"))
            values = characterise.run_model(folder, path, points)
        self.assertEqual(values[-1][2], 0.0)
        self.assertEqual(values[-2][2], 0.0)
        self.assertGreater(values[2][2], 0.3)
        for point, found in zip(points, values):
            vdd, code, celsius, vtest = point
            with self.subTest(point=point):
                expected = outputs_of(code, celsius, vdd, vtest if vtest >= 0.3 else 0.0, parameters)
                for ours, theirs in zip(found, expected):
                    self.assertAlmostEqual(ours, theirs, delta=1e-9)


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
        steps = characterise.parse_log(case("model_tt.log"))
        self.checks = [step for step in steps if getattr(step, "name", "").startswith("check")]
        application = [index for index, run in enumerate(self.checks) if not run.test]
        test = [index for index, run in enumerate(self.checks) if run.test]
        self.errors = {
            application[0]: (0.4e-3, 0, 0),
            application[-1]: (-1.1e-3, 0.6e-3, 0),
            test[1]: (0.2e-3, 0, -0.3e-3),
        }

    def tearDown(self):
        self.folder.cleanup()

    def simulate(self, text, returncode=0, stderr=""):
        def run(deck):
            write_trace(deck.parent / "ramp_slow.txt", slow_trace())
            write_trace(deck.parent / "ramp_start.txt", start_trace())
            return returncode, text, stderr

        return run

    def model(self, folder, path, points):
        self.assertEqual(len(points), len(self.checks))
        values = []
        for index, (point, run) in enumerate(zip(points, self.checks)):
            self.assertEqual(point, (run.vdd, run.code, run.celsius, run.values["run_vtest"]))
            errors = self.errors.get(index, (0, 0, 0))
            names = ("run_vref1", "run_vref2", "run_vref2r")
            values.append(tuple(run.values[name] + error for name, error in zip(names, errors)))
        return values

    def main(self, simulate, environ=None):
        out, err = io.StringIO(), io.StringIO()
        code = characterise.main(self.environ if environ is None else environ, simulate, self.model, out, err)
        return code, out.getvalue(), err.getvalue()

    def test_figures(self):
        code, out, err = self.main(self.simulate(case("model_tt.log")))
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertAlmostEqual(float(lines["vref1_err_mv"]), 1.1, delta=1e-5)
        self.assertAlmostEqual(float(lines["vref2_err_mv"]), 0.6, delta=1e-5)
        self.assertAlmostEqual(float(lines["vref2r_err_mv"]), 0.3, delta=1e-5)
        self.assertAlmostEqual(float(lines["start_supply_v"]), 1.3, delta=3e-3)
        self.assertLess(float(lines["fit_err_mv"]), 3)
        written = pathlib.Path(self.folder.name) / "bgr_params_tt_3v6_27c.svh"
        self.assertEqual(list(characterise.read_parameters(written.read_text())), list(characterise.PARAMETERS))
        deck = (pathlib.Path(self.folder.name) / "model.sp").read_text()
        self.assertIn(f".include {self.environ['SIGNOFF_HEADER']}", deck)
        table = (pathlib.Path(self.folder.name) / "model_points.txt").read_text().strip().split("\n")
        self.assertEqual(len(table), len(self.checks) + 1)

    def test_failures_print_no_figure(self):
        text = case("model_tt.log")
        cut = text.index("model: run name=check code=4 celsius=10 vdd=2.8")
        cases = {
            "stop": self.simulate(text[:cut] + "model: stop, a measure found nothing\n", 1),
            "error": self.simulate(text, 0, "Error: no such vector v(xdut.xcore.v2)\n"),
            "breakpoint": self.simulate(text, 0, "Warning: breakpoint in the past\n"),
            "exit code": self.simulate(text, 139),
            "below 10 nA": self.simulate(changed(text, "name=fit code=4 celsius=0", "run_idd", "-5.0e-09")),
            "missing line": self.simulate(text[:cut] + text[cut:].replace("run_vref2r = ", "run_vref2r_ = ", 1)),
            "cut short": self.simulate(text[:cut]),
        }
        for name, simulate in cases.items():
            with self.subTest(case=name):
                code, out, err = self.main(simulate)
                self.assertEqual((code, out), (1, ""))
                self.assertTrue(err.startswith("model: "))

    def test_model_failure_prints_no_figure(self):
        def broken(folder, path, points):
            raise MeasureError("vvp: the output ends before the model is done")

        out, err = io.StringIO(), io.StringIO()
        code = characterise.main(self.environ, self.simulate(case("model_tt.log")), broken, out, err)
        self.assertEqual((code, out.getvalue()), (1, ""))

    def test_missing_environment(self):
        for name in self.environ:
            with self.subTest(name=name):
                environ = {key: value for key, value in self.environ.items() if key != name}
                code, out, err = self.main(self.simulate(case("model_tt.log")), environ)
                self.assertEqual((code, out), (1, ""))
                self.assertIn(name, err)


if __name__ == "__main__":
    unittest.main()
