#-------------------------------------------------------------------------------
# test_tport_run.py  known-answer tests of benches/tport_run.py
#-------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "tport_run.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import tport_run  # noqa: E402
from tport_run import LogError  # noqa: E402
from casefiles import case, replace  # noqa: E402

BENCH = ("checks", "mismatches")
RESET = ("checks", "unknown", "nonzero")


#---- summary line --------------------------------------------------------------

class Summary(unittest.TestCase):

    def test_good_bench(self):
        counts = tport_run.summary(case("tport_bench_good.log"), "tport_bench", BENCH)
        self.assertEqual(counts, {"checks": 25300, "mismatches": 0})

    def test_bench_with_failures(self):
        counts = tport_run.summary(case("tport_bench_failures.log"), "tport_bench", BENCH)
        self.assertEqual(counts, {"checks": 42021, "mismatches": 36590})

    def test_reset_counts_keep_their_names(self):
        counts = tport_run.summary(case("tport_reset_unknowns.log"), "tport_reset", RESET)
        self.assertEqual(counts, {"checks": 6144, "unknown": 1404, "nonzero": 1378})

    def test_garbled_line_fails(self):
        with self.assertRaises(LogError):
            tport_run.summary(case("tport_bench_garbled.log"), "tport_bench", BENCH)

    def test_missing_line_fails(self):
        with self.assertRaises(LogError):
            tport_run.summary(case("tport_bench_missing.log"), "tport_bench", BENCH)

    def test_other_bench_line_is_no_summary(self):
        with self.assertRaises(LogError):
            tport_run.summary(case("tport_reset_good.log"), "tport_bench", BENCH)

    def test_garbled_variants_fail(self):
        good = "tport_bench checks 25300 mismatches 0"
        for bad in ("tport_bench checks 25300 mismatches O", "tport_bench checks 25300 mismatches -1",
                    "tport_bench checks 25300 mismatches 0.5", "tport_bench checks 25300 mismatches",
                    "tport_bench checks 25300 mismatch 0", "tport_bench mismatches 0 checks 25300",
                    "tport_bench checks 25300 mismatches 0 extra", "tport_benchchecks 25300 mismatches 0",
                    "tport_bench checks 25300 mismatches x"):
            with self.subTest(bad):
                with self.assertRaises(LogError):
                    tport_run.summary(replace(case("tport_bench_good.log"), good, bad), "tport_bench", BENCH)

    def test_repeated_line_fails(self):
        lines = case("tport_bench_good.log") + ["tport_bench checks 25300 mismatches 0"]
        with self.assertRaises(LogError):
            tport_run.summary(lines, "tport_bench", BENCH)

    def test_nothing_checked_fails(self):
        lines = replace(case("tport_bench_good.log"), "tport_bench checks 25300 mismatches 0",
                        "tport_bench checks 0 mismatches 0")
        with self.assertRaises(LogError):
            tport_run.summary(lines, "tport_bench", BENCH)


#---- figures -------------------------------------------------------------------

class Figures(unittest.TestCase):

    def counts(self, bench, reset):
        return (tport_run.summary(case(bench), "tport_bench", BENCH),
                tport_run.summary(case(reset), "tport_reset", RESET))

    def test_clean_run(self):
        result = tport_run.figures(*self.counts("tport_bench_good.log", "tport_reset_good.log"))
        self.assertEqual(result, {"failures": 0, "reset_unknowns": 0})

    def test_reset_bits_at_one_are_failures(self):
        # unequal counts: a swap of unknown and nonzero shows
        result = tport_run.figures(*self.counts("tport_bench_good.log", "tport_reset_unknowns.log"))
        self.assertEqual(result, {"failures": 1378, "reset_unknowns": 1404})

    def test_both_benches_add(self):
        result = tport_run.figures(*self.counts("tport_bench_failures.log", "tport_reset_unknowns.log"))
        self.assertEqual(result, {"failures": 36590 + 1378, "reset_unknowns": 1404})

    def test_impossible_counts_fail(self):
        with self.assertRaises(LogError):
            tport_run.figures({"checks": 5, "mismatches": 6}, {"checks": 1, "unknown": 0, "nonzero": 0})
        with self.assertRaises(LogError):
            tport_run.figures({"checks": 5, "mismatches": 0}, {"checks": 1, "unknown": 5, "nonzero": 4})


#---- the command with stand-in tools --------------------------------------------

class Command(unittest.TestCase):

    def run_with(self, iverilog, vvp):
        """The script run with shell stand-ins for iverilog and vvp (None: absent)."""
        with tempfile.TemporaryDirectory() as tmp:
            tools = os.path.join(tmp, "bin")
            os.mkdir(tools)
            for name, body in (("iverilog", iverilog), ("vvp", vvp)):
                if body is None:
                    continue
                path = os.path.join(tools, name)
                with open(path, "w") as fh:
                    fh.write("#!/bin/sh\n" + body + "\n")
                os.chmod(path, 0o755)
            env = dict(os.environ, PATH=tools, SIGNOFF_DIR=os.path.join(tmp, "run"))
            return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)

    def vvp_printing(self, bench, reset):
        cases = os.path.join(HERE, "cases")
        return (f'case "$2" in *tport_bench*) exec /bin/cat {cases}/{bench};; '
                f'*tport_reset*) exec /bin/cat {cases}/{reset};; esac; exit 3')

    def test_good_logs_give_two_figures(self):
        p = self.run_with("exit 0", self.vvp_printing("tport_bench_good.log", "tport_reset_unknowns.log"))
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(p.stdout.splitlines(), ["failures = 1378", "reset_unknowns = 1404"])

    def test_missing_tools_fail(self):
        vvp = self.vvp_printing("tport_bench_good.log", "tport_reset_good.log")
        for iverilog, simulator in ((None, vvp), ("exit 0", None)):
            with self.subTest(iverilog=iverilog, vvp=simulator):
                p = self.run_with(iverilog, simulator)
                self.assertNotEqual(p.returncode, 0)
                self.assertEqual(p.stdout, "")

    def test_failing_tools_fail(self):
        vvp = self.vvp_printing("tport_bench_good.log", "tport_reset_good.log")
        for iverilog, simulator in (("exit 1", vvp), ("exit 0", "exit 1")):
            with self.subTest(iverilog=iverilog, vvp=simulator):
                p = self.run_with(iverilog, simulator)
                self.assertNotEqual(p.returncode, 0)
                self.assertEqual(p.stdout, "")

    def test_bad_logs_fail(self):
        for bench in ("tport_bench_garbled.log", "tport_bench_missing.log"):
            with self.subTest(bench):
                p = self.run_with("exit 0", self.vvp_printing(bench, "tport_reset_good.log"))
                self.assertNotEqual(p.returncode, 0)
                self.assertEqual(p.stdout, "")


if __name__ == "__main__":
    unittest.main()
