import io
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from measure import MeasureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' occurs {text.count(old)} times in the case, not once")
    return text.replace(old, new)


def figures(text, vdd):
    return trim.check_log(trim.parse_log(text), vdd)


def search_runs(drifts):
    """Search runs whose drift at each step is drifts[bit], with the codes that the rule gives."""
    runs, code, plot = [], 0, 1
    for bit in trim.BITS:
        trial = code | 1 << bit
        for celsius, vref1 in ((0, 1.2), (70, 1.2 + drifts[bit])):
            runs.append(trim.Run(trial, celsius, f"tran{plot}", vref1, 23.0, 3.6, 1e-2))
            plot += 1
        if drifts[bit] < 0:
            code = trial
    return runs


class KnownAnswers(unittest.TestCase):
    def test_kept_kept_cleared_gives_6(self):
        found = figures(case("trim_code6.log"), 3.6)
        self.assertEqual(found["code"], 6)
        self.assertEqual(found["vref1_v"], 1.2009)
        # mean 1.2 V, span 1.2012 - 1.1980 V: 3.2e-3 / (1.2 * 70) * 1e6 = 800 / 21
        self.assertAlmostEqual(found["tc_ppm"], 800 / 21, places=9)
        self.assertAlmostEqual(found["idd_na"], 23.36, places=9)
        self.assertAlmostEqual(found["drift_bit2_mv"], -5.0, places=9)
        self.assertAlmostEqual(found["drift_bit1_mv"], -0.8, places=9)
        self.assertAlmostEqual(found["drift_bit0_mv"], 4.0, places=9)

    def test_cleared_cleared_kept_gives_1(self):
        found = figures(case("trim_code1.log"), 2.8)
        self.assertEqual(found["code"], 1)
        self.assertEqual(found["vref1_v"], 1.2142)
        mean = (1.2120 + 1.2131 + 1.2139 + 1.2144 + 1.2145 + 1.2141 + 1.2128 + 1.2110) / 8
        self.assertAlmostEqual(found["tc_ppm"], (1.2145 - 1.2110) / (mean * 70) * 1e6, places=9)
        self.assertAlmostEqual(found["tc_ppm"], 41.2125, places=4)

    def test_every_code_from_its_drifts(self):
        for target in range(8):
            with self.subTest(code=target):
                drifts = {bit: -1e-3 if target >> bit & 1 else 1e-3 for bit in trim.BITS}
                code, steps, _ = trim.derive_code(search_runs(drifts))
                self.assertEqual(code, target)
                self.assertEqual([step.kept for step in steps], [bool(target >> bit & 1) for bit in trim.BITS])

    def test_steps_follow_msb_first(self):
        code, steps, _ = trim.derive_code(search_runs({2: -1e-3, 1: 1e-3, 0: 1e-3}))
        self.assertEqual(code, 4)
        self.assertEqual(steps, [trim.Step(2, True, 4), trim.Step(1, False, 4), trim.Step(0, False, 4)])

    def test_temperatures_agree(self):
        text = case("trim_code6.log")
        trim.check_temperatures(text, trim.parse_log(text).runs)

    def test_ten_na_is_running(self):
        text = replaced(case("trim_code6.log"), "run_idd = -2.166000000e-08", "run_idd = -1.000000000e-08")
        self.assertEqual(figures(text, 3.6)["code"], 6)

    def test_good_log_has_no_error(self):
        self.assertEqual(trim.ngspice_errors(case("trim_code6.log")), [])


class BadLogs(unittest.TestCase):
    def assertFails(self, text, vdd=3.6):
        with self.assertRaises(MeasureError):
            figures(text, vdd)

    def assertFailsWith(self, old, new):
        self.assertFails(replaced(case("trim_code6.log"), old, new))

    def test_missing_value_line(self):
        self.assertFailsWith("run_idd = -2.170000000e-08\n", "")

    def test_missing_run(self):
        text = case("trim_code6.log")
        start = text.index("Doing analysis at TEMP = 70.000000", text.index("trim: step bit=2"))
        stop = text.index("trim: step bit=1")
        self.assertFails(text[:start] + text[stop:])

    def test_missing_done(self):
        self.assertFailsWith("trim: done\n", "")

    def test_missing_chosen(self):
        self.assertFailsWith("trim: chosen code=6\n", "")

    def test_not_a_number(self):
        self.assertFailsWith("run_vref1 = 1.2009000000e+00", "run_vref1 = 1.2OO9e+00")

    def test_nan(self):
        self.assertFailsWith("run_vref1 = 1.2009000000e+00", "run_vref1 = nan")

    def test_garbled_code(self):
        self.assertFailsWith("trim: run code=6 celsius=27", "trim: run code=6.5 celsius=27")

    def test_below_ten_na(self):
        self.assertFailsWith("run_idd = -2.336000000e-08", "run_idd = -9.990000000e-09")

    def test_stuck_in_search(self):
        text = replaced(case("trim_code1.log"), "run_idd = -2.617000000e-08", "run_idd = -3.100000000e-12")
        self.assertFails(text, 2.8)

    def test_failed_measure_sentinel(self):
        self.assertFailsWith("run_vref1 = 1.2050000000e+00", "run_vref1 = -1.000000000e+30")
        self.assertFailsWith("run_idd = -2.617000000e-08", "run_idd = 1.000000000e+30")

    def test_stop(self):
        self.assertFails(case("trim_code6.log") + "trim: stop, the reference is stuck at code 6, 27 C\n")

    def test_other_supply(self):
        self.assertFails(case("trim_code6.log"), vdd=4.5)

    def test_ended_early(self):
        text = case("trim_code6.log")
        end = "run_end = 1.0000000000e-02"
        at = text.index(end, text.index("celsius=40"))
        self.assertFails(text[:at] + "run_end = 5.0000000000e-03" + text[at + len(end) :])

    def test_stale_plot(self):
        self.assertFailsWith("plot=tran9\n", "plot=tran8\n")

    def test_undecided(self):
        self.assertFailsWith("run_vref1 = 1.1990000000e+00", "run_vref1 = 1.1950000000e+00")

    def test_clears_a_falling_bit(self):
        self.assertFails(case("trim_clears_falling.log"))

    def test_keeps_a_rising_bit(self):
        self.assertFails(case("trim_keeps_rising.log"), 2.8)

    def test_step_code_disagrees(self):
        self.assertFailsWith("bit=0 kept=0 code=6", "bit=0 kept=0 code=7")

    def test_chosen_disagrees(self):
        self.assertFailsWith("trim: chosen code=6", "trim: chosen code=7")

    def test_sweep_at_other_code(self):
        self.assertFailsWith("trim: run code=6 celsius=50", "trim: run code=7 celsius=50")

    def test_sweep_out_of_order(self):
        text = replaced(case("trim_code6.log"), "celsius=20 ", "celsius=X ")
        text = replaced(text, "celsius=30 ", "celsius=20 ")
        self.assertFails(replaced(text, "celsius=X ", "celsius=30 "))

    def test_unparsed_line(self):
        self.assertFailsWith("trim: done", "trim: done twice")

    def test_temperatures_disagree(self):
        text = replaced(case("trim_code6.log"), "TEMP = 40.000000", "TEMP = 45.000000")
        with self.assertRaises(MeasureError):
            trim.check_temperatures(text, trim.parse_log(text).runs)

    def test_errors_found(self):
        self.assertTrue(trim.ngspice_errors("Error: no such device or model name rth3\n"))
        self.assertTrue(trim.ngspice_errors("doAnalyses: TRAN:  Timestep too small\n"))
        self.assertTrue(trim.ngspice_errors("tran simulation(s) aborted\n"))
        self.assertTrue(trim.ngspice_errors(" meas tran run_vref1 avg v(vref1) from=9m to=10m failed!\n"))


class Deck(unittest.TestCase):
    def test_top_block_alone(self):
        block = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        self.assertTrue(block.lower().startswith(".subckt bgr_top "))
        self.assertTrue(block.lower().endswith(".ends bgr_top"))
        self.assertNotIn(".include", block.lower())

    def test_no_top_block(self):
        with self.assertRaises(MeasureError):
            trim.top_block(".include bgr_core.spice\n.subckt bgr_core A B\n.ends bgr_core\n")

    def test_deck(self):
        top = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        deck = trim.build_deck("/h/header.spice", "/n/cells.spice", "/l/loads.spice", top).split("\n")
        self.assertIn(".include /h/header.spice", deck)
        self.assertIn(".include /n/cells.spice", deck)
        self.assertIn(".include /l/loads.spice", deck)
        self.assertEqual([line for line in deck if line.startswith(".include")], deck[1:4])
        self.assertEqual(sum(line.lower().startswith(".subckt") for line in deck), 1)
        for bit in "210":
            self.assertIn(f"RTH{bit} vdd trim{bit} 1e15", deck)
            self.assertIn(f"RTL{bit} 0 trim{bit} 10k", deck)
        self.assertIn("VSUP sup 0 pwl(0 0 100u {vdd})", deck)
        self.assertIn("RSUP sup vdd 10", deck)
        self.assertIn("XLOADS vref1 vref2 0 bgr_loads", deck)
        self.assertIn("foreach bit 2 1 0", deck)
        self.assertIn("foreach celsius 0 10 20 30 40 50 60 70 27", deck)
        self.assertEqual(sum(line.strip() == "tran 5u 10m" for line in deck), 3)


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
            "SIGNOFF_VDD": "3.6",
        }

    def tearDown(self):
        self.folder.cleanup()

    def main(self, simulate, environ=None):
        out, err = io.StringIO(), io.StringIO()
        code = trim.main(self.environ if environ is None else environ, simulate, out, err)
        return code, out.getvalue(), err.getvalue()

    def test_figures(self):
        code, out, err = self.main(lambda deck: (0, case("trim_code6.log"), ""))
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertEqual(lines["code"], "6")
        self.assertEqual(float(lines["vref1_v"]), 1.2009)
        self.assertTrue(math.isclose(float(lines["tc_ppm"]), 800 / 21, rel_tol=1e-6))
        deck = (pathlib.Path(self.folder.name) / "trim.sp").read_text()
        self.assertIn(f".include {self.environ['SIGNOFF_HEADER']}", deck)

    def test_stop_prints_nothing(self):
        text = case("trim_code6.log").split("trim: run code=6 celsius=40")[0]
        code, out, err = self.main(lambda deck: (1, text + "trim: stop, the reference is stuck at code 6, 40 C\n", ""))
        self.assertEqual((code, out), (1, ""))
        self.assertIn("stuck", err)

    def test_error_prints_nothing(self):
        code, out, err = self.main(lambda deck: (0, case("trim_code6.log"), "Error: no such vector v(vref1)\n"))
        self.assertEqual((code, out), (1, ""))
        self.assertIn("Error", err)

    def test_exit_code_prints_nothing(self):
        code, out, _ = self.main(lambda deck: (139, case("trim_code6.log"), ""))
        self.assertEqual((code, out), (1, ""))

    def test_missing_environment(self):
        for name in self.environ:
            with self.subTest(name=name):
                environ = {key: value for key, value in self.environ.items() if key != name}
                code, out, err = self.main(lambda deck: (0, case("trim_code6.log"), ""), environ)
                self.assertEqual((code, out), (1, ""))
                self.assertIn(name, err)


if __name__ == "__main__":
    unittest.main()
