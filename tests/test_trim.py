import io
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

# the sweep of the first known answer: mean 1.2 V over 0 to 70 C, span 1.1980 to 1.2012 V
SWEEP_6 = (1.1988, 1.1998, 1.2006, 1.2010, 1.2012, 1.2008, 1.1998, 1.1980)
SWEEP_1 = (1.2120, 1.2131, 1.2139, 1.2144, 1.2145, 1.2141, 1.2128, 1.2110)


class Follower:
    """VREF2 - VREF2R of two followers with the gain and offset given, for the tester to null."""

    def __init__(self, vref1, gain=0.75, offset=0.0):
        self.vref1, self.gain, self.offset = vref1, gain, offset

    def gap(self, vtest):
        return self.gain * (self.vref1 + self.offset - vtest)


class Sticky(Follower):
    """A follower whose gap goes as the cube root of the error, which the secant cannot null in six levels."""

    def gap(self, vtest):
        error = self.vref1 - vtest
        return 0.01 * math.copysign(abs(error) ** (1 / 3), error)


def null_levels(follower):
    """The levels that the tester's rule applies, until VREF2 - VREF2R lies within the tolerance."""
    levels, level = [], trim.FIRST_LEVEL
    while True:
        gap = follower.gap(level)
        levels.append((level, gap))
        if abs(gap) <= trim.NULL_TOLERANCE or len(levels) == trim.MAX_LEVELS:
            return levels
        if len(levels) == 1:
            level = trim.rounded(level + gap / trim.FOLLOWER_GAIN)
        else:
            (before, before_gap), (now, now_gap) = levels[-2:]
            level = trim.rounded(now - now_gap * (now - before) / (now_gap - before_gap))


class Writer:
    """A log in the form that the trim deck makes ngspice print."""

    def __init__(self, vdd=3.6):
        self.vdd, self.lines, self.plot = vdd, ["", "Note: Compatibility modes selected: hs a", ""], 0

    def values(self, pairs):
        self.lines += [f"{name} = {value:.10e}" for name, value in pairs]

    def null(self, case, code, celsius, follower, idd=60e-9):
        self.plot += 1
        for step, (level, gap) in enumerate(null_levels(follower)):
            self.lines.append(f"Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000")
            self.lines.append(f"trim: level case={case} code={code} celsius={celsius} step={step} plot=tran{self.plot}")
            vref2r = 0.5
            self.values([
                ("run_level", level), ("run_vref2", vref2r + gap), ("run_vref2r", vref2r),
                ("run_vref1", follower.vref1), ("run_idd", -idd), ("run_vdd", self.vdd),
                ("run_time", trim.NULL_START + step * trim.LEVEL_HOLD),
            ])

    def missed(self, case, code, celsius):
        self.lines.append(f"trim: missed case={case} code={code} celsius={celsius}")

    def step(self, case, bit, kept, code):
        self.lines.append(f"trim: step case={case} bit={bit} kept={int(kept)} code={code}")

    def chosen(self, case, code):
        self.lines.append(f"trim: chosen case={case} code={code}")

    def search(self, case, readings, offset=0.0):
        """readings[(code, celsius)] is the true VREF1; the follower offset moves the reading at 70 C."""
        code = 0
        for bit in trim.BITS:
            trial = code | 1 << bit
            self.null(case, trial, 0, Follower(readings[(trial, 0)]))
            self.null(case, trial, 70, Follower(readings[(trial, 70)], offset=offset))
            kept = readings[(trial, 70)] + offset < readings[(trial, 0)]
            code = trial if kept else code
            self.step(case, bit, kept, code)
        self.chosen(case, code)
        return code

    def sweep(self, code, values, room, idd_room=23.36e-9):
        for celsius, vref1 in [*zip(trim.SWEEP, values), (trim.ROOM, room)]:
            self.plot += 1
            self.lines.append(f"Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000")
            self.lines.append(f"trim: run code={code} celsius={celsius} plot=tran{self.plot}")
            idd = idd_room if celsius == trim.ROOM else 22e-9 + celsius * 1e-11
            self.values([("run_vref1", vref1), ("run_idd", -idd), ("run_vdd", self.vdd), ("run_end", trim.RUN_END)])

    def text(self):
        return "\n".join([*self.lines, "trim: done", ""])


# true VREF1 at each trial code, 0 and 70 C; the drifts on the way to code 6 are -5.0, -0.8 and +4.0 mV,
# and code 5 is reached only when bit 1 is cleared
READINGS_6 = {
    (4, 0): 1.2100, (4, 70): 1.2050, (6, 0): 1.1988, (6, 70): 1.1980, (7, 0): 1.1950, (7, 70): 1.1990,
    (5, 0): 1.2070, (5, 70): 1.2090,
}
# drifts +10, +6 and -1 mV
READINGS_1 = {(4, 0): 1.2200, (4, 70): 1.2300, (2, 0): 1.2150, (2, 70): 1.2210, (1, 0): 1.2120, (1, 70): 1.2110}


def log_6():
    writer = Writer()
    code = writer.search("none", READINGS_6)
    writer.sweep(code, SWEEP_6, 1.2009)
    return writer.text()


def log_1():
    writer = Writer(2.8)
    code = writer.search("none", READINGS_1)
    writer.sweep(code, SWEEP_1, 1.2142)
    return writer.text()


def leakage_log(offsets):
    """The four cases of the leakage search, each with its follower offset at 70 C."""
    writer = Writer()
    codes = {case: writer.search(case, READINGS_6, offsets.get(case, 0.0)) for case in trim.CASES}
    return writer.text(), codes


def replaced(text, old, new, count=1):
    if text.count(old) != count:
        raise AssertionError(f"'{old}' occurs {text.count(old)} times in the case, not {count}")
    return text.replace(old, new)


def figures(text, vdd=3.6):
    return trim.check_log(trim.parse_log(text), vdd)


class Tester(unittest.TestCase):
    def test_secant_reaches_the_null(self):
        for gain in (0.5, 0.7, 0.75, 1.0):
            with self.subTest(gain=gain):
                levels = null_levels(Follower(1.2617, gain))
                self.assertLessEqual(abs(levels[-1][1]), trim.NULL_TOLERANCE)
                self.assertLessEqual(len(levels), 4)
                self.assertAlmostEqual(levels[-1][0], 1.2617, delta=trim.NULL_TOLERANCE / gain)

    def test_first_level_and_resolution(self):
        levels = null_levels(Follower(1.2617))
        self.assertEqual(levels[0][0], trim.FIRST_LEVEL)
        for level, _ in levels[1:]:
            self.assertAlmostEqual(level / trim.LEVEL_RESOLUTION, round(level / trim.LEVEL_RESOLUTION), places=6)

    def test_reading_from_the_log(self):
        log = trim.parse_log(log_6())
        nulls = trim.group_nulls(log.levels, 3.6)
        self.assertEqual(len(nulls), 6)
        self.assertEqual([(null.code, null.celsius) for null in nulls], list(READINGS_6)[:6])
        for null in nulls:
            self.assertAlmostEqual(null.reading, READINGS_6[(null.code, null.celsius)], delta=2e-4)
            self.assertGreaterEqual(len(null.levels), 2)


class KnownAnswers(unittest.TestCase):
    def test_kept_kept_cleared_gives_6(self):
        found = figures(log_6())
        self.assertEqual(found["code"], 6)
        self.assertEqual(found["vref1_v"], 1.2009)
        # mean 1.2 V, span 1.2012 - 1.1980 V: 3.2e-3 / (1.2 * 70) * 1e6 = 800 / 21
        self.assertAlmostEqual(found["tc_ppm"], 800 / 21, places=9)
        self.assertAlmostEqual(found["idd_na"], 23.36, places=9)
        self.assertAlmostEqual(found["drift_bit2_mv"], -5.0, delta=0.3)
        self.assertAlmostEqual(found["drift_bit1_mv"], -0.8, delta=0.3)
        self.assertAlmostEqual(found["drift_bit0_mv"], 4.0, delta=0.3)
        self.assertLess(found["null_err_mv"], 0.2)
        self.assertAlmostEqual(found["test_idd_na"], 60, places=6)

    def test_cleared_cleared_kept_gives_1(self):
        found = figures(log_1(), 2.8)
        self.assertEqual(found["code"], 1)
        self.assertEqual(found["vref1_v"], 1.2142)
        mean = sum(SWEEP_1) / 8
        self.assertAlmostEqual(found["tc_ppm"], (1.2145 - 1.2110) / (mean * 70) * 1e6, places=9)
        self.assertAlmostEqual(found["tc_ppm"], 41.2125, places=4)

    @staticmethod
    def with_hot_offset(offset):
        """Figures of the search of READINGS_6 with the follower's offset at 70 C."""
        writer = Writer()
        code = writer.search("none", READINGS_6, offset=offset)
        writer.sweep(code, SWEEP_6, 1.2009)
        return figures(writer.text())

    def test_null_error_is_the_largest_either_way(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                found = self.with_hot_offset(sign * 0.5e-3)
                self.assertAlmostEqual(found["null_err_mv"], 0.5, delta=0.15)

    def test_drift_error_follows_the_offset_at_70c_either_way(self):
        # the follower's offset of 0.5 mV moves only the hot readings, so each nulled drift is 0.5 mV off
        # the true one, less what the two nulls' tolerance of 0.1 mV each leaves
        for sign in (1, -1):
            with self.subTest(sign=sign):
                found = self.with_hot_offset(sign * 0.5e-3)
                for bit in trim.BITS:
                    self.assertAlmostEqual(found[f"drift_err_bit{bit}_mv"], sign * 0.5, delta=0.2)
                largest = max(abs(found[f"drift_err_bit{bit}_mv"]) for bit in trim.BITS)
                self.assertEqual(found["drift_err_mv"], largest)

    def test_drift_error_without_offset_is_within_the_tolerance(self):
        found = figures(log_6())
        for bit in trim.BITS:
            self.assertLessEqual(abs(found[f"drift_err_bit{bit}_mv"]), 2 * trim.NULL_TOLERANCE * 1e3)

    def test_every_code_from_its_drifts(self):
        for target in range(8):
            with self.subTest(code=target):
                readings, code = {}, 0
                for bit in trim.BITS:
                    trial = code | 1 << bit
                    drift = -1e-3 if target >> bit & 1 else 1e-3
                    readings[(trial, 0)], readings[(trial, 70)] = 1.2, 1.2 + drift
                    code = trial if drift < 0 else code
                writer = Writer()
                self.assertEqual(writer.search("none", readings), target)
                writer.sweep(target, SWEEP_6, 1.2009)
                self.assertEqual(figures(writer.text())["code"], target)

    def test_temperatures_agree(self):
        text = log_6()
        trim.check_temperatures(text, trim.analysed(trim.parse_log(text)))

    def test_ten_na_is_running(self):
        text = replaced(log_6(), "run_idd = -2.3360000000e-08", "run_idd = -1.0000000000e-08")
        self.assertEqual(figures(text)["code"], 6)

    def test_good_log_has_no_error(self):
        self.assertEqual(trim.ngspice_errors(log_6()), [])


def missed_log(first_code=4):
    """The first null of the search finds nothing within its levels, and ngspice ends there."""
    writer = Writer()
    writer.null("none", first_code, 0, Sticky(1.2617))
    writer.missed("none", first_code, 0)
    return writer


class Missed(unittest.TestCase):
    def test_only_the_null_error_is_printed(self):
        levels = null_levels(Sticky(1.2617))
        self.assertEqual(len(levels), trim.MAX_LEVELS)
        found = trim.check_log(trim.parse_log("\n".join(missed_log().lines) + "\n"), 3.6)
        self.assertEqual(sorted(found), ["null_err_mv", "nulls_missed"])
        self.assertEqual(found["nulls_missed"], 1)
        self.assertAlmostEqual(found["null_err_mv"], abs(levels[-1][0] - 1.2617) * 1e3, places=6)
        self.assertGreater(found["null_err_mv"], 1)

    def test_after_good_nulls(self):
        writer = Writer()
        writer.null("none", 4, 0, Follower(1.2100))
        writer.null("none", 4, 70, Sticky(1.2050))
        writer.missed("none", 4, 70)
        found = trim.check_log(trim.parse_log("\n".join(writer.lines) + "\n"), 3.6)
        self.assertEqual(found["nulls_missed"], 1)
        self.assertGreater(found["null_err_mv"], 1)

    def test_leakage_log(self):
        found = trim.check_leakage_log(trim.parse_log("\n".join(missed_log().lines) + "\n"), 3.6)
        self.assertEqual(found["nulls_missed"], 1)

    def test_missed_at_another_null_fails(self):
        text = "\n".join(missed_log().lines).replace("trim: missed case=none code=4", "trim: missed case=none code=6")
        with self.assertRaises(MeasureError):
            trim.check_log(trim.parse_log(text + "\n"), 3.6)

    def test_missed_with_a_null_fails(self):
        writer = Writer()
        writer.null("none", 4, 0, Follower(1.2100))
        writer.missed("none", 4, 0)
        with self.assertRaises(MeasureError):
            trim.check_log(trim.parse_log("\n".join(writer.lines) + "\n"), 3.6)

    def test_missed_before_the_last_level_fails(self):
        lines = missed_log().lines
        last = max(i for i, line in enumerate(lines) if line.startswith("Doing analysis"))
        with self.assertRaises(MeasureError):
            trim.check_log(trim.parse_log("\n".join(lines[:last] + lines[-1:]) + "\n"), 3.6)

    def test_missed_and_done_fails(self):
        with self.assertRaises(MeasureError):
            trim.parse_log(missed_log().text())

    def test_unnulled_without_the_missed_line_fails(self):
        with self.assertRaises(MeasureError):
            trim.check_log(trim.parse_log("\n".join(missed_log().lines[:-1]) + "\n"), 3.6)


class Leakage(unittest.TestCase):
    def test_no_code_moves(self):
        text, codes = leakage_log({"vref2_high": -0.3e-3, "vref2r_high": 0.3e-3})
        self.assertEqual(set(codes.values()), {6})
        found = trim.check_leakage_log(trim.parse_log(text), 3.6)
        self.assertEqual(found["codes_moved"], 0)
        self.assertEqual([found[f"code_{case}"] for case in ("equal", "vref2_high", "vref2r_high")], [6, 6, 6])
        self.assertAlmostEqual(found["leak_shift_mv"], 0.3, delta=0.05)

    def test_a_moved_code_is_counted(self):
        # +1 mV at 70 C turns the -0.8 mV drift of bit 1 into a rise, so that case stops at code 4
        text, codes = leakage_log({"vref2r_high": 1e-3})
        self.assertEqual(codes["vref2r_high"], 4)
        found = trim.check_leakage_log(trim.parse_log(text), 3.6)
        self.assertEqual(found["codes_moved"], 1)
        self.assertEqual(found["code_vref2r_high"], 4)
        self.assertEqual(found["code"], 6)

    def test_shift_is_the_largest_in_both_orders(self):
        for small, large in (("vref2_high", "vref2r_high"), ("vref2r_high", "vref2_high")):
            with self.subTest(large=large):
                text, _ = leakage_log({small: 0.1e-3, large: -0.4e-3})
                found = trim.check_leakage_log(trim.parse_log(text), 3.6)
                self.assertAlmostEqual(found["leak_shift_mv"], 0.4, delta=0.05)

    def test_missing_case_fails(self):
        text, _ = leakage_log({})
        cut = text.index("trim: level case=vref2r_high")
        with self.assertRaises(MeasureError):
            trim.check_leakage_log(trim.parse_log(text[:cut] + "trim: done\n"), 3.6)

    def test_sweep_in_leakage_log_fails(self):
        writer = Writer()
        for case in trim.CASES:
            writer.search(case, READINGS_6)
        writer.sweep(6, SWEEP_6, 1.2009)
        with self.assertRaises(MeasureError):
            trim.check_leakage_log(trim.parse_log(writer.text()), 3.6)

    def test_plain_log_is_no_leakage_log(self):
        with self.assertRaises(MeasureError):
            trim.check_leakage_log(trim.parse_log(log_6()), 3.6)


class BadLogs(unittest.TestCase):
    def assertFails(self, text, vdd=3.6):
        with self.assertRaises(MeasureError):
            figures(text, vdd)

    def assertFailsWith(self, old, new, count=1):
        self.assertFails(replaced(log_6(), old, new, count))

    def test_missing_value_line(self):
        self.assertFailsWith("run_idd = -2.3360000000e-08\n", "")

    def test_missing_null(self):
        text = log_6()
        start = text.index("Doing analysis at TEMP = 70.000000", text.index("code=6 celsius=0 step=0"))
        stop = text.index("trim: step case=none bit=1")
        self.assertFails(text[:start] + text[stop:])

    def test_missing_done(self):
        self.assertFailsWith("trim: done\n", "")

    def test_missing_chosen(self):
        self.assertFailsWith("trim: chosen case=none code=6\n", "")

    def test_not_a_number(self):
        self.assertFailsWith("run_vref1 = 1.2009000000e+00", "run_vref1 = 1.2OO9e+00")

    def test_nan(self):
        self.assertFailsWith("run_vref1 = 1.2009000000e+00", "run_vref1 = nan")

    def test_garbled_code(self):
        self.assertFailsWith("trim: run code=6 celsius=27", "trim: run code=6.5 celsius=27")

    def test_below_ten_na(self):
        self.assertFailsWith("run_idd = -2.3360000000e-08", "run_idd = -9.9900000000e-09")

    def test_stuck_in_a_null(self):
        text = log_6()
        at = text.index("run_idd", text.index("code=6 celsius=70 step=0"))
        end = text.index("\n", at)
        self.assertFails(text[:at] + "run_idd = -3.1000000000e-12" + text[end:])

    def test_failed_measure_sentinel(self):
        text = log_6()
        at = text.index("run_vref2r", text.index("code=4 celsius=70 step=1"))
        end = text.index("\n", at)
        self.assertFails(text[:at] + "run_vref2r = -1.0000000000e+30" + text[end:])
        self.assertFailsWith("run_idd = -2.3360000000e-08", "run_idd = 1.0000000000e+30")

    def test_stop(self):
        self.assertFails(log_6() + "trim: stop, the reference is stuck at code 6, 27 C\n")

    def test_other_supply(self):
        self.assertFails(log_6(), vdd=4.5)

    def test_ended_early(self):
        text = log_6()
        end = "run_end = 1.0000000000e-02"
        at = text.index(end, text.index("celsius=40 plot"))
        self.assertFails(text[:at] + "run_end = 5.0000000000e-03" + text[at + len(end):])

    def test_level_read_at_another_time(self):
        text = log_6()
        at = text.index("run_time", text.index("code=6 celsius=0 step=1"))
        end = text.index("\n", at)
        self.assertFails(text[:at] + "run_time = 1.0500000000e-02" + text[end:])

    def test_level_off_the_rule(self):
        text = log_6()
        at = text.index("run_level", text.index("code=6 celsius=0 step=1"))
        end = text.index("\n", at)
        level = float(text[at:end].split(" = ")[1])
        self.assertFails(text[:at] + f"run_level = {level + 1e-3:.10e}" + text[end:])

    def test_no_null_within_the_levels(self):
        text = log_6()
        start = text.index("Doing analysis", text.index("code=6 celsius=70 step=0"))
        last = text.index("trim: step case=none bit=1")
        self.assertFails(text[:start] + text[last:])

    def test_goes_on_after_a_null(self):
        # VREF1 at the first level itself, and one more level after it
        level = trim.Level("none", 4, 0, 0, "tran1", trim.FIRST_LEVEL, 0.5, 0.5, trim.FIRST_LEVEL, 60, 3.6, trim.NULL_START)
        extra = level._replace(step=1, time=trim.NULL_START + trim.LEVEL_HOLD)
        trim.group_nulls([level], 3.6)
        with self.assertRaises(MeasureError):
            trim.group_nulls([level, extra], 3.6)

    def test_gap_at_the_tolerance_as_printed(self):
        # the deck saw this gap just above 0.1 mV and went on; seven printed digits show it at 0.1 mV
        gap = trim.NULL_TOLERANCE
        first = trim.Level("none", 4, 0, 0, "tran1", trim.FIRST_LEVEL, 0.5 + gap, 0.5, 1.2001, 60, 3.6, trim.NULL_START)
        level = trim.rounded(trim.FIRST_LEVEL + gap / trim.FOLLOWER_GAIN)
        second = first._replace(step=1, vtest=level, vref2=0.5, vref2r=0.5, time=trim.NULL_START + trim.LEVEL_HOLD)
        self.assertTrue(trim.group_nulls([first, second], 3.6)[0].nulled)

    def test_stale_plot(self):
        self.assertFailsWith("plot=tran9\n", "plot=tran8\n")

    def test_equal_readings_clear_the_bit(self):
        writer = Writer()
        code = writer.search("none", {**READINGS_6, (6, 70): READINGS_6[(6, 0)]})
        self.assertEqual(code, 4)
        writer.sweep(code, SWEEP_6, 1.2009)
        log = trim.parse_log(writer.text())
        nulls = trim.group_nulls(log.levels, 3.6)
        self.assertEqual(nulls[2].reading, nulls[3].reading)
        self.assertEqual(trim.check_log(log, 3.6)["code"], 4)
        self.assertEqual(trim.check_log(log, 3.6)["drift_bit1_mv"], 0)

    def test_equal_readings_kept_fails(self):
        writer = Writer()
        writer.search("none", {**READINGS_6, (6, 70): READINGS_6[(6, 0)]})
        writer.sweep(4, SWEEP_6, 1.2009)
        text = replaced(writer.text(), "bit=1 kept=0 code=4", "bit=1 kept=1 code=6")
        self.assertFails(text)

    def test_step_code_disagrees(self):
        self.assertFailsWith("bit=0 kept=0 code=6", "bit=0 kept=0 code=7")

    def test_chosen_disagrees(self):
        self.assertFailsWith("trim: chosen case=none code=6", "trim: chosen case=none code=7")

    def test_clears_a_falling_bit(self):
        self.assertFailsWith("bit=1 kept=1 code=6", "bit=1 kept=0 code=4")

    def test_keeps_a_rising_bit(self):
        self.assertFailsWith("bit=0 kept=0 code=6", "bit=0 kept=1 code=7")

    def test_sweep_at_other_code(self):
        self.assertFailsWith("trim: run code=6 celsius=50", "trim: run code=7 celsius=50")

    def test_sweep_out_of_order(self):
        text = replaced(log_6(), "run code=6 celsius=20 ", "run code=6 celsius=X ")
        text = replaced(text, "run code=6 celsius=30 ", "run code=6 celsius=20 ")
        self.assertFails(replaced(text, "run code=6 celsius=X ", "run code=6 celsius=30 "))

    def test_unparsed_line(self):
        self.assertFailsWith("trim: done", "trim: done twice")

    def test_line_after_done(self):
        self.assertFails(log_6() + "trim: chosen case=none code=6\n")

    def test_temperatures_disagree(self):
        text = replaced(log_6(), "TEMP = 40.000000", "TEMP = 45.000000")
        with self.assertRaises(MeasureError):
            trim.check_temperatures(text, trim.analysed(trim.parse_log(text)))

    def test_errors_found(self):
        self.assertTrue(trim.ngspice_errors("Error: no such device or model name rth3\n"))
        self.assertTrue(trim.ngspice_errors("doAnalyses: TRAN:  Timestep too small\n"))
        self.assertTrue(trim.ngspice_errors("tran simulation(s) aborted\n"))
        self.assertTrue(trim.ngspice_errors(" meas tran run_vref1 avg v(vref1) from=9m to=10m failed!\n"))
        self.assertTrue(trim.ngspice_errors("Warning: command 'stop' would set breakpoint in the past, ignored!\n"))


class Deck(unittest.TestCase):
    def deck(self, leakage=False):
        top = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        return trim.build_deck("/h/header.spice", "/n/cells.spice", "/l/loads.spice", top, leakage).split("\n")

    def test_top_block_alone(self):
        block = trim.top_block((ROOT / "circuits" / "bgr_top.spice").read_text())
        self.assertTrue(block.lower().startswith(".subckt bgr_top "))
        self.assertTrue(block.lower().endswith(".ends bgr_top"))
        self.assertNotIn(".include", block.lower())

    def test_no_top_block(self):
        with self.assertRaises(MeasureError):
            trim.top_block(".include bgr_core.spice\n.subckt bgr_core A B\n.ends bgr_core\n")

    def test_deck(self):
        deck = self.deck()
        self.assertIn(".include /h/header.spice", deck)
        self.assertIn(".include /n/cells.spice", deck)
        self.assertIn(".include /l/loads.spice", deck)
        self.assertEqual([line for line in deck if line.startswith(".include")], deck[1:4])
        self.assertEqual(sum(line.lower().startswith(".subckt") for line in deck), 1)
        for bit in "210":
            self.assertIn(f"RTH{bit} vdd trim{bit} 1e15", deck)
            self.assertIn(f"RTL{bit} 0 trim{bit} 10k", deck)
        for line in ("VSUP sup 0 pwl(0 0 100u {vdd})", "RSUP sup vdd 10", "RVT vtsrc vtest 1k",
                     "RIN2 vref2 0 1G", "RIN2R vref2r 0 1G", "CIN2 vref2 0 20p", "CIN2R vref2r 0 20p",
                     "XDUT vdd 0 trim2 trim1 trim0 vtest vref1 vref2 vref2r bgr_top",
                     "XLOADS vref1 vref2 vref2r 0 bgr_loads"):
            self.assertIn(line, deck)
        trans = [line.strip() for line in deck if line.strip().startswith("tran ")]
        self.assertEqual(trans, ["tran 5u 0.015"] * 6 + ["tran 5u 0.01"] * 9)
        self.assertEqual(sum(line.strip() == "reset" for line in deck), 15)
        self.assertEqual(sum(line.strip() == "resume" for line in deck), 6)

    def test_leakage_deck(self):
        deck = self.deck(leakage=True)
        trans = [line.strip() for line in deck if line.strip().startswith("tran ")]
        self.assertEqual(trans, ["tran 5u 0.015"] * 24)
        hot = [line.strip() for line in deck if line.strip().startswith("alter ilk2")]
        self.assertIn("alter ilk2 dc = 1.25e-09", hot)
        self.assertIn("alter ilk2r dc = 1.25e-09", hot)
        self.assertEqual(sum(line == "alter ilk2 dc = 1e-09" for line in hot), 6)

    def test_leakage_only_when_hot(self):
        deck = self.deck(leakage=True)
        for index, line in enumerate(deck):
            if line.strip().startswith("alter ilk2") and not line.strip().endswith("= 0"):
                option = max(i for i in range(index) if deck[i].startswith("option temp="))
                self.assertEqual(deck[option], f"option temp={trim.HOT}")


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

    def main(self, simulate, environ=None, argv=()):
        out, err = io.StringIO(), io.StringIO()
        code = trim.main(list(argv), self.environ if environ is None else environ, simulate, out, err)
        return code, out.getvalue(), err.getvalue()

    def test_figures(self):
        code, out, err = self.main(lambda deck: (0, log_6(), ""))
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertEqual(lines["code"], "6")
        self.assertEqual(float(lines["vref1_v"]), 1.2009)
        self.assertTrue(math.isclose(float(lines["tc_ppm"]), 800 / 21, rel_tol=1e-6))
        deck = (pathlib.Path(self.folder.name) / "trim.sp").read_text()
        self.assertIn(f".include {self.environ['SIGNOFF_HEADER']}", deck)

    def test_leakage_figures(self):
        text, _ = leakage_log({"vref2r_high": 1e-3})
        code, out, err = self.main(lambda deck: (0, text, ""), argv=["--leakage"])
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertEqual(lines["codes_moved"], "1")
        self.assertTrue((pathlib.Path(self.folder.name) / "trim_leakage.sp").is_file())

    def test_missed_null_prints_its_error_alone(self):
        text = "\n".join(missed_log().lines) + "\n"
        code, out, err = self.main(lambda deck: (0, text, ""))
        self.assertEqual((code, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertEqual(sorted(lines), ["null_err_mv", "nulls_missed"])

    def test_stop_prints_nothing(self):
        text = log_6().split("trim: run code=6 celsius=40")[0]
        code, out, err = self.main(lambda deck: (1, text + "trim: stop, the reference is stuck at code 6, 40 C\n", ""))
        self.assertEqual((code, out), (1, ""))
        self.assertIn("stuck", err)

    def test_error_prints_nothing(self):
        code, out, err = self.main(lambda deck: (0, log_6(), "Error: no such vector v(vref1)\n"))
        self.assertEqual((code, out), (1, ""))
        self.assertIn("Error", err)

    def test_exit_code_prints_nothing(self):
        code, out, _ = self.main(lambda deck: (139, log_6(), ""))
        self.assertEqual((code, out), (1, ""))

    def test_missing_environment(self):
        for name in self.environ:
            with self.subTest(name=name):
                environ = {key: value for key, value in self.environ.items() if key != name}
                code, out, err = self.main(lambda deck: (0, log_6(), ""), environ)
                self.assertEqual((code, out), (1, ""))
                self.assertIn(name, err)


# the noisy tester's cases: nulls at every code with drifts of -10 mV at code 4, +10 mV at code 6 and none
# at code 5, so the noiseless search picks code 4 and the noise decides bit 0 alone; sweeps at codes 4
# and 5; an output density squared of 1e-9 V^2 / f up to 10 Hz and 1e-10 V^2/Hz above, 0.75 V/V from VTEST
CASES = ROOT / "tests" / "cases"
SWEEP_5 = (1.2040, 1.2060, 1.2075, 1.2085, 1.2090, 1.2085, 1.2070, 1.2050)
DENSITY_K = 1e-9
READ_GAIN = 0.75
SPECTRUM_TOTAL = math.sqrt(DENSITY_K * math.log(1e4) + DENSITY_K / 10 * (1e4 - 10))
READ_SIGMA = math.sqrt(DENSITY_K * math.log(10 * 600) + DENSITY_K / 10 * (2500 - 10)) / READ_GAIN
SETTLE_LINES = "-i(vsup) = 6.0000000000e-08\nv(vref1) = 1.2205000000e+00\nv(xdut.nb) = 6.4200000000e-01\n"


def case_text(name):
    return (CASES / name).read_text()


def case_readings(name="trim_noise_nulls.log"):
    return trim.check_grid(trim.parse_log(case_text(name)), 3.6)[0]


def spectrum_rows(name="trim_noise_spectrum.txt"):
    return trim.small_signal().read_table(CASES / name, ["frequency", "onoise_spectrum", "inoise_spectrum"])


def box_tc(values):
    return (max(values) - min(values)) / (sum(values) / len(values) * 70) * 1e6


class NoisyKnownAnswers(unittest.TestCase):
    def test_readings_at_every_code(self):
        readings = case_readings()
        self.assertEqual(sorted(readings), [(code, celsius) for code in range(8) for celsius in (0, 70)])
        self.assertEqual(readings[(5, 0)], readings[(5, 70)])
        self.assertAlmostEqual(readings[(4, 70)] - readings[(4, 0)], -10e-3, delta=0.3e-3)
        self.assertEqual(trim.search(readings), 4)

    def test_decks(self):
        nulls = trim.grid_control()
        self.assertEqual(nulls.count("* null, case none"), 16)
        self.assertNotIn("* sweep", nulls)
        sweeps = trim.grid_control([4, 5])
        self.assertEqual(sweeps.count("* sweep"), 2)
        self.assertEqual(sweeps.count("tran 5u"), 16)
        self.assertNotIn("* null", sweeps)

    def test_read_band(self):
        self.assertAlmostEqual(trim.READ_BAND[0], 1 / 600)
        self.assertAlmostEqual(trim.READ_BAND[1], 2500)

    def test_sigma_of_the_spectrum(self):
        sigma, output = trim.reading_error(spectrum_rows())
        self.assertAlmostEqual(sigma / READ_SIGMA, 1, places=9)
        self.assertAlmostEqual(trim.check_total(output, SPECTRUM_TOTAL) / SPECTRUM_TOTAL, 1, places=9)

    def test_total_off_by_five_percent_fails(self):
        _, output = trim.reading_error(spectrum_rows())
        with self.assertRaises(MeasureError):
            trim.check_total(output, 1.05 * SPECTRUM_TOTAL)

    def test_no_noise_leaves_every_seed_at_the_code(self):
        self.assertEqual(set(trim.noisy_codes(case_readings(), 0.0)), {4})

    def test_tie_splits_the_seeds(self):
        # only bit 0 rests on a drift within a few sigma, so about half the seeds set it
        codes = trim.noisy_codes(case_readings(), READ_SIGMA)
        self.assertEqual(len(codes), 200)
        self.assertEqual(set(codes), {4, 5})
        self.assertTrue(70 <= codes.count(5) <= 130, codes.count(5))
        self.assertEqual(codes, trim.noisy_codes(case_readings(), READ_SIGMA))

    def test_worst_tc_over_the_codes(self):
        sweeps = trim.check_sweeps(trim.parse_log(case_text("trim_noise_sweep.log")), 3.6, [4, 5])
        worst, code = trim.worst_tc([4, 5, 4], sweeps)
        self.assertEqual(code, 5)
        self.assertAlmostEqual(worst, box_tc(SWEEP_5), places=9)
        self.assertAlmostEqual(trim.worst_tc([4], sweeps)[0], 800 / 21, places=9)


class NoisyOrders(unittest.TestCase):
    def test_one_level_step_either_way(self):
        for drift, code in ((-trim.LEVEL_RESOLUTION, 7), (trim.LEVEL_RESOLUTION, 0)):
            with self.subTest(drift=drift):
                readings = {(trial, celsius): 1.2 + (drift if celsius == 70 else 0.0)
                            for trial in trim.CODES for celsius in (0, 70)}
                self.assertEqual(trim.search(readings), code)

    def test_every_code_from_its_drifts(self):
        for target in trim.CODES:
            with self.subTest(code=target):
                readings = {}
                for trial in trim.CODES:
                    lowest = trial & -trial
                    drift = -1e-3 if target & lowest else 1e-3
                    readings[(trial, 0)], readings[(trial, 70)] = 1.2, 1.2 + drift
                self.assertEqual(trim.search(readings), target)

    def test_largest_sigma_either_way(self):
        sweeps = trim.check_sweeps(trim.parse_log(case_text("trim_noise_sweep.log")), 3.6, [4, 5])
        readings, nulls = trim.check_grid(trim.parse_log(case_text("trim_noise_nulls.log")), 3.6)
        for hot in (False, True):
            with self.subTest(largest_hot=hot):
                sigmas = {state: 0.4e-3 for state in trim.NOISE_STATES}
                sigmas[(7, 70 if hot else 0)] = 0.6e-3
                codes = trim.noisy_codes(readings, max(sigmas.values()))
                found = trim.noisy_figures(readings, sweeps, nulls, sigmas, codes)
                self.assertAlmostEqual(found["sigma_mv"], 0.6)
                self.assertAlmostEqual(found["sigma_least_mv"], 0.4)


class NoisyGarbled(unittest.TestCase):
    def test_garbled_null_log(self):
        with self.assertRaises(MeasureError):
            trim.check_grid(trim.parse_log(case_text("trim_noise_nulls_garbled.log")), 3.6)

    def test_garbled_spectrum(self):
        with self.assertRaises(MeasureError):
            trim.reading_error(spectrum_rows("trim_noise_spectrum_garbled.txt"))

    def test_missing_null(self):
        text = case_text("trim_noise_nulls.log")
        cut = text.index("trim: level case=none code=7 celsius=70")
        log = trim.parse_log(text[:cut] + "trim: done\n")
        with self.assertRaises(MeasureError):
            trim.check_grid(log, 3.6)

    def test_missing_reading(self):
        readings = case_readings()
        del readings[(6, 70)]
        with self.assertRaises(MeasureError):
            trim.search(readings)

    def test_bad_sigma(self):
        for sigma in (math.nan, -1e-3, math.inf):
            with self.subTest(sigma=sigma), self.assertRaises(MeasureError):
                trim.noisy_codes(case_readings(), sigma)

    def test_sweep_at_other_codes(self):
        log = trim.parse_log(case_text("trim_noise_sweep.log"))
        with self.assertRaises(MeasureError):
            trim.check_sweeps(log, 3.6, [4, 6])

    def test_band_outside_the_sweep(self):
        _, output = trim.reading_error(spectrum_rows())
        with self.assertRaises(MeasureError):
            trim.band_rms(output[20:], *trim.READ_BAND)


class NoisyBench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        for name in ("header.spice", "cells.spice"):
            (self.path / name).write_text("* stand-in\n")
        self.environ = {
            "SIGNOFF_DIR": str(self.path),
            "SIGNOFF_HEADER": str(self.path / "header.spice"),
            "SIGNOFF_NETLIST": str(self.path / "cells.spice"),
            "SIGNOFF_VDD": "3.6",
        }
        self.nulls, self.scales, self.swept = "trim_noise_nulls.log", {}, []

    def tearDown(self):
        self.folder.cleanup()

    def simulate(self, deck):
        if deck.name == "trim_noise.sp":
            return 0, case_text(self.nulls), ""
        if deck.name == "trim_settle.sp":
            for state in trim.NOISE_STATES:
                (self.path / trim.raw_name(state)).write_text(case_text("trim_settle_raw.txt"))
            temperatures = [f"Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000" for _, celsius in trim.NOISE_STATES]
            return 0, "\n".join(temperatures) + "\n", ""
        if deck.name == "trim_noise_sweep.sp":
            # the first is the vector's own set-up
            self.swept = [int(line.split()[-1]) for line in deck.read_text().split("\n") if line.startswith("let code = ")][1:]
            return 0, case_text("trim_noise_sweep.log"), ""
        state = next(state for state in trim.NOISE_STATES if deck.name == f"trim_noise_code{state[0]}_{state[1]}c.sp")
        scale = self.scales.get(state, 1.0)
        rows = [" ".join(f"{value * (scale if column else 1):.10e}" for column, value in enumerate(row))
                for row in spectrum_rows()]
        (self.path / trim.spectrum_name(state)).write_text(
            "\n".join(["frequency onoise_spectrum inoise_spectrum", *rows, ""]))
        celsius = f"Doing analysis at TEMP = {state[1]:f} and TNOM = 27.000000\n"
        solver = "Using SPARSE 1.3 as Direct Linear Solver\n"
        stdout = solver + celsius + SETTLE_LINES + solver + celsius + f"onoise_total = {SPECTRUM_TOTAL * scale:.10e}\n"
        return 0, stdout, ""

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        code = trim.main(["--noise"], self.environ, self.simulate, out, err)
        return code, dict(line.split(" = ") for line in out.getvalue().strip().split("\n") if line), err.getvalue()

    def test_figures(self):
        code, lines, err = self.main()
        self.assertEqual((code, err), (0, ""))
        self.assertEqual(self.swept, [4, 5])
        self.assertEqual((lines["code"], lines["code_low"], lines["code_high"], lines["code_worst"]), ("4", "4", "5", "5"))
        self.assertEqual((lines["codes_distinct"], lines["seeds"]), ("2", "200"))
        self.assertTrue(70 <= int(lines["codes_moved"]) <= 130)
        self.assertEqual(lines["seeds_code5"], lines["codes_moved"])
        self.assertEqual(int(lines["seeds_code4"]) + int(lines["seeds_code5"]), 200)
        self.assertAlmostEqual(float(lines["tc_ppm"]), 800 / 21, places=4)
        self.assertAlmostEqual(float(lines["tc_worst_ppm"]), box_tc(SWEEP_5), places=3)
        self.assertAlmostEqual(float(lines["sigma_mv"]), READ_SIGMA * 1e3, places=5)

    def test_largest_sigma_either_way(self):
        for state in ((0, 0), (7, 70)):
            with self.subTest(state=state):
                self.scales = {state: 1.5}
                code, lines, err = self.main()
                self.assertEqual((code, err), (0, ""))
                self.assertAlmostEqual(float(lines["sigma_mv"]), 1.5 * READ_SIGMA * 1e3, places=5)
                self.assertAlmostEqual(float(lines["sigma_least_mv"]), READ_SIGMA * 1e3, places=5)

    def test_garbled_log_prints_nothing(self):
        self.nulls = "trim_noise_nulls_garbled.log"
        code, lines, err = self.main()
        self.assertEqual((code, lines), (1, {}))
        self.assertIn("not a number", err)


if __name__ == "__main__":
    unittest.main()
