#-------------------------------------------------------------------------------
# test_measure.py  known-answer tests of benches/measure.py
#-------------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from casefiles import case, replace  # noqa: E402


#---- box tempco ----------------------------------------------------------------

class BoxTempco(unittest.TestCase):

    def tempco(self, lines):
        return measure.box_tempco(measure.read_tempco(lines))

    def test_rising_slope(self):
        # 10 uV/K over 165 C is 1.65 mV, on 1.200 V at 27 C
        ppm, hottest = self.tempco(case("tempco_rising.txt"))
        self.assertAlmostEqual(ppm, 1.65e-3 / (1.2 * 165) * 1e6, places=6)
        self.assertEqual(hottest, 125)

    def test_falling_slope(self):
        ppm, hottest = self.tempco(case("tempco_falling.txt"))
        self.assertAlmostEqual(ppm, 8.333333, places=5)
        self.assertEqual(hottest, -40)

    def test_peak_before_and_after_dip(self):
        # 6.6 mV between the peak and the dip, in either order of temperature
        for name, hot in (("tempco_peak_cold.txt", -25), ("tempco_peak_hot.txt", 110)):
            with self.subTest(name):
                ppm, hottest = self.tempco(case(name))
                self.assertAlmostEqual(ppm, 6.6e-3 / (1.2 * 165) * 1e6, places=6)
                self.assertEqual(hottest, hot)

    def test_log_order_does_not_matter(self):
        lines = case("tempco_peak_hot.txt")
        self.assertEqual(self.tempco(lines), self.tempco(lines[::-1]))

    def test_reference_is_27_c(self):
        # moving only V(27 C) changes the divisor
        lines = replace(case("tempco_peak_cold.txt"), "temp 27 vref_v 1.2000", "temp 27 vref_v 1.1990")
        ppm, _ = self.tempco(lines)
        self.assertAlmostEqual(ppm, 6.6e-3 / (1.199 * 165) * 1e6, places=6)

    def test_missing_temperature_fails(self):
        for line in ("temp 125 vref_v 1.20098", "temp 27 vref_v 1.20000", "temp -40 vref_v 1.19933"):
            with self.subTest(line):
                with self.assertRaises(MeasureError):
                    self.tempco(replace(case("tempco_rising.txt"), line, None))

    def test_garbled_line_fails(self):
        good = "temp 50 vref_v 1.20023"
        for bad in ("temp 50 vref_v 1.2OO23", "temp 50 vref_v nan", "temp 50 vref_v",
                    "temp 50 vref 1.20023", "temp 50.5 vref_v 1.20023", "temp 51 vref_v 1.20023"):
            with self.subTest(bad):
                with self.assertRaises(MeasureError):
                    self.tempco(replace(case("tempco_rising.txt"), good, bad))

    def test_repeated_temperature_fails(self):
        lines = case("tempco_rising.txt") + ["temp 50 vref_v 1.21000"]
        with self.assertRaises(MeasureError):
            self.tempco(lines)

    def test_extra_line_fails(self):
        # a complete sweep with one more line, garbled or off the sweep
        for extra in ("temp 50 vref_v", "temp 51 vref_v 1.20023", "temp 150 vref_v 1.2"):
            with self.subTest(extra):
                with self.assertRaises(MeasureError):
                    self.tempco(case("tempco_rising.txt") + [extra])


#---- trim sweep ----------------------------------------------------------------

class TrimFigures(unittest.TestCase):

    def figures(self, lines):
        return measure.trim_figures(measure.read_trim(lines))

    def test_small_step_early(self):
        f = self.figures(case("trim_small_step_early.txt"))
        self.assertAlmostEqual(f["min_step_mv"], 2.0, places=6)
        self.assertAlmostEqual(f["max_step_mv"], 4.0, places=6)
        self.assertAlmostEqual(f["down_mv"], 47.0, places=6)
        self.assertAlmostEqual(f["up_mv"], 46.0, places=6)
        # code 17 is 1.2 mV high, code 16 1.8 mV low
        self.assertEqual(f["best_code"], 17)
        self.assertAlmostEqual(f["trimmed_error_mv"], 1.2, places=6)

    def test_small_step_late(self):
        f = self.figures(case("trim_small_step_late.txt"))
        self.assertAlmostEqual(f["min_step_mv"], 2.0, places=6)
        self.assertAlmostEqual(f["max_step_mv"], 4.0, places=6)
        self.assertAlmostEqual(f["down_mv"], 49.0, places=6)
        self.assertAlmostEqual(f["up_mv"], 44.0, places=6)
        # code 16 is 1.2 mV low, code 17 1.8 mV high
        self.assertEqual(f["best_code"], 16)
        self.assertAlmostEqual(f["trimmed_error_mv"], -1.2, places=6)

    def test_falling_code_gives_negative_steps(self):
        lines = case("trim_small_step_early.txt")
        flipped = [f"code {31 - int(line.split()[1])} vref_mv {line.split()[3]}" for line in lines]
        f = self.figures(flipped)
        self.assertAlmostEqual(f["min_step_mv"], -4.0, places=6)
        self.assertAlmostEqual(f["max_step_mv"], -2.0, places=6)
        # VREF(15) - VREF(31) and VREF(0) - VREF(15) of the case
        self.assertAlmostEqual(f["down_mv"], -49.0, places=6)
        self.assertAlmostEqual(f["up_mv"], -44.0, places=6)

    def test_log_order_does_not_matter(self):
        lines = case("trim_small_step_late.txt")
        self.assertEqual(self.figures(lines), self.figures(lines[::-1]))

    def test_missing_code_fails(self):
        for line in ("code 0 vref_mv 1151.2", "code 16 vref_mv 1198.2", "code 31 vref_mv 1244.2"):
            with self.subTest(line):
                with self.assertRaises(MeasureError):
                    self.figures(replace(case("trim_small_step_early.txt"), line, None))

    def test_garbled_line_fails(self):
        good = "code 5 vref_mv 1165.2"
        for bad in ("code 5 vref_mv", "code 5 vref_mv 1165.2 mV", "code 5 vref_mv -", "code 5.5 vref_mv 1165.2",
                    "code 5 vref_mv inf", "code 32 vref_mv 1165.2"):
            with self.subTest(bad):
                with self.assertRaises(MeasureError):
                    self.figures(replace(case("trim_small_step_early.txt"), good, bad))

    def test_repeated_code_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(case("trim_small_step_early.txt") + ["code 5 vref_mv 1166.0"])

    def test_extra_line_fails(self):
        for extra in ("code 32 vref_mv 1247.2", "code -1 vref_mv 1148.2", "code 12 vref_mv"):
            with self.subTest(extra):
                with self.assertRaises(MeasureError):
                    self.figures(case("trim_small_step_early.txt") + [extra])


#---- zero-slope voltage --------------------------------------------------------

class ZeroSlope(unittest.TestCase):

    def fit(self, lines):
        return measure.zero_slope(measure.read_zeroslope(lines))

    def test_least_right_of_vertex(self):
        # tempco = 2 + 0.5 (VREF - 1194.3)^2: least sample at 1197 mV
        vref, tempco = self.fit(case("zeroslope_right.txt"))
        self.assertAlmostEqual(vref, 1194.3, places=6)
        self.assertAlmostEqual(tempco, 5.645, places=6)

    def test_least_left_of_vertex(self):
        # tempco = 2 + 0.5 (VREF - 1193.7)^2: least sample at 1191 mV
        vref, tempco = self.fit(case("zeroslope_left.txt"))
        self.assertAlmostEqual(vref, 1193.7, places=6)
        self.assertAlmostEqual(tempco, 5.645, places=6)

    def test_log_order_does_not_matter(self):
        lines = case("zeroslope_left.txt")
        self.assertEqual(self.fit(lines), self.fit(lines[::-1]))

    def test_least_at_sweep_end_fails(self):
        rising = [f"zs code {2 * i} vref27_mv {1155 + 6 * i} tempco_ppm {10 + i}" for i in range(16)]
        falling = [f"zs code {2 * i} vref27_mv {1155 + 6 * i} tempco_ppm {25 - i}" for i in range(16)]
        for lines in (rising, falling):
            with self.assertRaises(MeasureError):
                self.fit(lines)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            self.fit(replace(case("zeroslope_right.txt"), "zs code 30 vref27_mv 1245 tempco_ppm 1287.245", None))

    def test_garbled_line_fails(self):
        good = "zs code 16 vref27_mv 1203 tempco_ppm 39.845"
        for bad in ("zs code 16 vref27_mv 1203 tempco_ppm", "zs code 16 vref27_mv 1203 tempco_ppm nan",
                    "zs code 16 vref_mv 1203 tempco_ppm 39.845", "zs code 17 vref27_mv 1203 tempco_ppm 39.845"):
            with self.subTest(bad):
                with self.assertRaises(MeasureError):
                    self.fit(replace(case("zeroslope_right.txt"), good, bad))

    def test_repeated_code_fails(self):
        with self.assertRaises(MeasureError):
            self.fit(case("zeroslope_right.txt") + ["zs code 16 vref27_mv 1204 tempco_ppm 40"])

    def test_extra_line_fails(self):
        for extra in ("zs code 31 vref27_mv 1248 tempco_ppm 1400", "zs code 32 vref27_mv 1251 tempco_ppm 1500",
                      "zs code 30 vref27_mv 1245"):
            with self.subTest(extra):
                with self.assertRaises(MeasureError):
                    self.fit(case("zeroslope_right.txt") + [extra])


#---- noise log -----------------------------------------------------------------

XMB4 = "m.xp.xcore.xmb4_1.msky130_fd_pr__pfet_g5v0d10v5"
XQA1 = "_q.xp.xcore.xqa1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"


class NoiseLog(unittest.TestCase):

    def summary(self, lines):
        vref, total, parts = measure.read_noise(lines)
        return vref, measure.noise_summary(total, parts)

    def test_ascending_log(self):
        # 3, 4 and 12 uV add to 13 uV; the input-referred lines are not read
        vref, s = self.summary(case("noise_ascending.txt"))
        self.assertAlmostEqual(vref, 1.20147, places=9)
        self.assertAlmostEqual(s["noise_uv"], 13.0, places=9)
        self.assertAlmostEqual(s["unaccounted_pct"], 0.0, places=9)
        self.assertEqual(s["negative"], [])
        self.assertEqual(s["unknown"], [".m.xp.xsu.xms.msky130_fd_pr__nfet_g5v0d10v5"])
        self.assertEqual([k.lstrip("._") for k in s["top"]],
                         [XMB4, "m.xp.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5", "r.xp.xtrim.xrlo0.rbody"])

    def test_descending_log_with_a_negative_device(self):
        # 8 and 6 uV add to 10 uV; the -2 uV device is counted, not added
        vref, s = self.summary(case("noise_descending.txt"))
        self.assertAlmostEqual(s["noise_uv"], 10.0, places=9)
        self.assertAlmostEqual(s["unaccounted_pct"], 0.0, places=9)
        self.assertEqual(len(s["negative"]), 1)
        self.assertEqual([k.lstrip("._") for k in s["top"]], [XMB4, XQA1.lstrip("_")])

    def test_unaccounted_share(self):
        # without the 6 uV pnp, 8 uV of 10 is found: 20% unaccounted
        lines = [line for line in case("noise_descending.txt") if XQA1 not in line]
        _, s = self.summary(lines)
        self.assertAlmostEqual(s["unaccounted_pct"], 20.0, places=9)

    def test_missing_total_fails(self):
        lines = replace(case("noise_ascending.txt"), "onoise_total = 1.3000000000e-05", None)
        with self.assertRaises(MeasureError):
            self.summary(lines)

    def test_garbled_or_unusable_total_fails(self):
        good = "onoise_total = 1.3000000000e-05"
        for bad in ("onoise_total = 1.3O00000000e-05", "onoise_total = nan", "onoise_total = 0.0000000000e+00",
                    "onoise_total = -1.3000000000e-05", "onoise_total =", "onoise_total = 1.3e-05 V"):
            with self.subTest(bad):
                with self.assertRaises(MeasureError):
                    self.summary(replace(case("noise_ascending.txt"), good, bad))

    def test_garbled_contribution_fails(self):
        good = f"onoise_total.{XMB4} = 1.2000000000e-05"
        for bad in (good.replace("e-05", "e-0S"), f"onoise_total.{XMB4} =", f"onoise_total.{XMB4} = inf"):
            with self.subTest(bad):
                with self.assertRaises(MeasureError):
                    self.summary(replace(case("noise_ascending.txt"), good, bad))

    def test_repeated_line_fails(self):
        for extra in ("onoise_total = 1.3000000000e-05", f"onoise_total.{XMB4} = 1.2000000000e-05",
                      "noise_vref_op_v = 1.20147"):
            with self.subTest(extra):
                with self.assertRaises(MeasureError):
                    self.summary(case("noise_ascending.txt") + [extra])

    def test_extra_garbled_line_fails(self):
        for extra in ("onoise_total.m.xp.xtbuf.xno.msky130_fd_pr__nfet_g5v0d10v5 =",
                      "onoise_total.m.xp.xtbuf.xno.msky130_fd_pr__nfet_g5v0d10v5 = 1e-6 V"):
            with self.subTest(extra):
                with self.assertRaises(MeasureError):
                    self.summary(case("noise_ascending.txt") + [extra])

    def test_no_devices_fails(self):
        lines = ["noise_vref_op_v = 1.2", "onoise_total = 1.0e-05"]
        with self.assertRaises(MeasureError):
            self.summary(lines)

    def test_garbled_vref_fails(self):
        lines = replace(case("noise_ascending.txt"), "noise_vref_op_v = 1.20147", "noise_vref_op_v = l.20147")
        with self.assertRaises(MeasureError):
            self.summary(lines)



#---- mismatch samples ----------------------------------------------------------

class Samples(unittest.TestCase):

    def summary(self, lines):
        return measure.sample_summary(measure.read_samples(lines, "tempco_mismatch"), 50)

    def test_known_summary(self):
        # 20, 60, 40, 30: mean 37.5, sigma (n - 1) 17.078, worst 60 in sample 2
        s = self.summary(case("samples_values.csv.txt"))
        self.assertEqual(s["count"], 4)
        self.assertAlmostEqual(s["mean"], 37.5, places=6)
        self.assertAlmostEqual(s["sigma"], 17.0782513, places=6)
        self.assertEqual((s["worst"], s["worst_sample"], s["over"]), (60.0, 2, 1))

    def test_worst_in_either_order(self):
        lines = case("samples_values.csv.txt")
        flipped = [lines[0]] + lines[1:][::-1]
        self.assertEqual(self.summary(lines), self.summary(flipped))

    def test_other_rows_are_not_samples(self):
        s = measure.read_samples(case("samples_values.csv.txt"), "tempco_mismatch")
        self.assertEqual(sorted(s), [1, 2, 3, 4])

    def test_garbled_or_missing_input_fails(self):
        lines = case("samples_values.csv.txt")
        for bad in ([], lines[1:], lines + ["tempco_mismatch,tt sample 2,61.0,ppm/C,schematic"],
                    replace(lines, lines[2], "tempco_mismatch,tt sample 1,abc,ppm/C,schematic"),
                    replace(lines, lines[2], "tempco_mismatch"),
                    lines[:3]):
            with self.subTest(bad=bad[:3]):
                with self.assertRaises(MeasureError):
                    self.summary(bad)

class SampleLogs(unittest.TestCase):

    folder = os.path.join(HERE, "cases", "samples_logs")

    def copy(self, tmp):
        shutil.copytree(self.folder, os.path.join(tmp, "logs"))
        return os.path.join(tmp, "logs")

    def test_known_values(self):
        # the nominal folder (no sample number, 99.0) is not a sample
        s = measure.read_sample_logs(self.folder, "untrimmed_error_mv")
        self.assertEqual(s, {1: -2.5, 2: 4.0, 3: 1.0})
        t = measure.sample_summary(s, 3.0)
        self.assertAlmostEqual(t["mean"], 2.5 / 3, places=6)
        self.assertAlmostEqual(t["sigma"], 3.2532035, places=6)
        self.assertEqual((t["worst"], t["worst_sample"], t["over"]), (4.0, 2, 1))

    def test_garbled_or_missing_input_fails(self):
        edits = [
            ("tt_temp_27_sample_2/command.log", "vref_mv = 1204.0\n"),
            ("tt_temp_27_sample_2/command.log", "untrimmed_error_mv = x\n"),
            ("tt_temp_27_sample_2/command.log", "untrimmed_error_mv = 4.0\nuntrimmed_error_mv = 4.0\n"),
            ("tt_temp_27_sample_2/command.log", None),
        ]
        for path, text in edits:
            with self.subTest(path=path, text=text), tempfile.TemporaryDirectory() as tmp:
                logs = self.copy(tmp)
                if text is None:
                    os.remove(os.path.join(logs, path))
                else:
                    with open(os.path.join(logs, path), "w") as fh:
                        fh.write(text)
                with self.assertRaises(MeasureError):
                    measure.read_sample_logs(logs, "untrimmed_error_mv")
        with tempfile.TemporaryDirectory() as tmp:
            logs = self.copy(tmp)
            for n in (2, 3):
                shutil.rmtree(os.path.join(logs, f"tt_temp_27_sample_{n}"))
            with self.assertRaises(MeasureError):
                measure.read_sample_logs(logs, "untrimmed_error_mv")


#---- start-up from a supply ramp -----------------------------------------------

class RampStart(unittest.TestCase):

    RAMP_END = 0.01

    def figures(self, lines, vref_run=1.2, isu_run=1e-7, ramp_end=RAMP_END):
        time, (vdd, pull, isu, vref) = measure.read_waveform(lines, 4)
        return measure.ramp_start(time, vdd, pull, isu, vref, ramp_end, vref_run, isu_run)

    @staticmethod
    def edit(lines, time, column, value):
        """The case with one value changed (column 1 VDD, 2 pull, 3 ISU, 4 VREF)."""
        out = []
        for line in lines:
            words = line.split()
            if float(words[0]) == time:
                words[2 * column - 1] = repr(value)
            out.append(" ".join(words))
        return out

    def test_known_case(self):
        # ISU passes 1 nA at 6.01 ms: VDD 2.7045 V, pull 0.8 VDD; VREF 1.206 V at
        # 11.5 ms is 0.5 % over its running value
        f = self.figures(case("ramp_wave.txt"))
        self.assertAlmostEqual(f["pull_share"], 0.8, places=9)
        self.assertAlmostEqual(f["leave_vdd"], 2.7045, places=9)
        self.assertAlmostEqual(f["settle_pct"], 0.5, places=9)

    def test_largest_error_in_either_order(self):
        # 1.0 % under the running value beats 0.5 % over it, before or after it
        lines = case("ramp_wave.txt")
        later = self.edit(lines, 0.012, 4, 1.188)
        earlier = self.edit(self.edit(lines, 0.0115, 4, 1.188), 0.012, 4, 1.206)
        for name, edited in (("later", later), ("earlier", earlier)):
            with self.subTest(name):
                self.assertAlmostEqual(self.figures(edited)["settle_pct"], 1.0, places=9)

    def test_error_before_the_window_is_not_counted(self):
        lines = self.edit(case("ramp_wave.txt"), 0.01, 4, 0.6)
        self.assertAlmostEqual(self.figures(lines)["settle_pct"], 0.5, places=9)

    def test_pull_off_when_the_core_leaves(self):
        lines = case("ramp_wave.txt")
        for t in (0.005, 0.006, 0.007, 0.01, 0.011, 0.0115, 0.012):
            lines = self.edit(lines, t, 2, 0.0)
        self.assertEqual(self.figures(lines)["pull_share"], 0.0)

    def test_threshold_follows_the_running_current(self):
        # twice the running ISU puts the 1 % crossing at 6.02 ms
        f = self.figures(case("ramp_wave.txt"), isu_run=2e-7)
        self.assertAlmostEqual(f["leave_vdd"], 2.709, places=9)

    def test_core_that_never_leaves(self):
        lines = case("ramp_wave.txt")
        for t in (0.007, 0.01, 0.011, 0.0115, 0.012):
            lines = self.edit(lines, t, 3, 0.0)
        f = self.figures(lines)
        self.assertIsNone(f["leave_vdd"])
        self.assertAlmostEqual(f["pull_share"], 0.8, places=9)

    def test_garbled_or_missing_input_fails(self):
        lines = case("ramp_wave.txt")
        bad = {
            "empty": [],
            "one point": lines[:1],
            "short line": lines[:3] + [" ".join(lines[3].split()[:7])] + lines[4:],
            "not a number": [lines[0].replace("0.000000e+00", "x", 1)] + lines[1:],
            "time columns differ": lines[:4] + [lines[4].replace("7.000000e-03", "7.100000e-03", 2)] + lines[5:],
            "time falls": lines[:4] + lines[5:6] + lines[4:5] + lines[6:],
        }
        for name, edited in bad.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError):
                    self.figures(edited)

    def test_run_too_short_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(case("ramp_wave.txt"), ramp_end=0.0115)

    def test_unusable_running_values_fail(self):
        for vref_run, isu_run in ((0.0, 1e-7), (1.2, 0.0), (-1.2, 1e-7)):
            with self.subTest(vref_run=vref_run, isu_run=isu_run):
                with self.assertRaises(MeasureError):
                    self.figures(case("ramp_wave.txt"), vref_run=vref_run, isu_run=isu_run)

    def test_core_leaving_without_supply_fails(self):
        lines = self.edit(case("ramp_wave.txt"), 0.004, 3, 1e-7)
        with self.assertRaises(MeasureError):
            self.figures(lines)


if __name__ == "__main__":
    unittest.main()
