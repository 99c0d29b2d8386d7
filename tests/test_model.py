#-------------------------------------------------------------------------------
# test_model.py  known-answer tests of the model and its bench
#-------------------------------------------------------------------------------
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bowref_model as bm  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
from casefiles import case  # noqa: E402

# a unit unlike the kit's, so the fit cannot land on it by its start
KNOWN = {"log_is": math.log(5e-18), "eg": 1.10, "xti": 4.0, "nf": 1.004, "tnf": 0.0, "var": 6.0,
         "log_bf": math.log(25.0), "xtb": 1.5, "log_ise": math.log(5e-16), "ne": 1.7,
         "log_ikf": math.log(3e-4), "tikf": -1e-3, "re": 8.0}
CURRENTS = (1e-7, 2e-7, 4.5e-7, 1e-6, 2.2e-6, 4.7e-6, 1e-5, 1.5e-5)


def unit_bench(p):
    """(T, IE, VEB, IB) of the unit p over the pnp bench's grid."""
    temps, currents = np.meshgrid(bm.TEMPS, CURRENTS, indexing="ij")
    temps, currents = temps.ravel(), currents.ravel()
    veb, ib = bm.pnp_veb(p, currents, temps)
    return temps, currents, veb, ib


#---- code search and tester ---------------------------------------------------------

class CodeSearch(unittest.TestCase):

    def values(self, offset_mv):
        return bm.VREF_TARGET + 3.5e-3 * (bm.CODES - 16) + offset_mv * 1e-3

    def test_nearer_the_lower_code(self):
        # code 16 at 1199.0 mV, code 17 at 1202.5 mV
        self.assertEqual(bm.nearest_code(self.values(-1.0)), 16)

    def test_nearer_the_upper_code(self):
        # code 16 at 1197.5 mV, code 17 at 1201.0 mV
        self.assertEqual(bm.nearest_code(self.values(-2.5)), 17)

    def test_far_below(self):
        self.assertEqual(bm.nearest_code(self.values(+20.0)), 10)

    def test_falling_values_fail(self):
        with self.assertRaises(bm.ModelError):
            bm.nearest_code(self.values(-1.0)[::-1])

    def test_missing_code_fails(self):
        with self.assertRaises(bm.ModelError):
            bm.nearest_code(self.values(-1.0)[:31])

    def test_not_a_number_fails(self):
        v = self.values(-1.0)
        v[5] = float("nan")
        with self.assertRaises(bm.ModelError):
            bm.nearest_code(v)


class Tester(unittest.TestCase):

    def test_low_reading_raises_the_code(self):
        # 5.0 mV low over 3.5 mV a step: one step up
        self.assertEqual(bm.tester_code(1.1950, 27, 16, 3.5e-3, 0.0), 17)
        # 7.0 mV low: two steps
        self.assertEqual(bm.tester_code(1.1930, 27, 16, 3.5e-3, 0.0), 18)

    def test_high_reading_lowers_the_code(self):
        self.assertEqual(bm.tester_code(1.2052, 27, 16, 3.5e-3, 0.0), 15)
        self.assertEqual(bm.tester_code(1.2052, 27, 20, 3.5e-3, 0.0), 19)

    def test_reading_is_taken_to_27_c(self):
        # 1.2 mV above at 32 C on a slope of +300 uV/C is 0.3 mV below at 27 C
        self.assertEqual(bm.tester_code(1.2012, 32, 16, 3.5e-3, 300e-6), 16)
        self.assertEqual(bm.tester_code(1.1988, 32, 16, 3.5e-3, 300e-6), 17)
        self.assertEqual(bm.tester_code(1.2012, 22, 16, 3.5e-3, -300e-6), 16)

    def test_out_of_range_fails(self):
        for args in ((1.10, 27, 16, 3.5e-3, 0.0), (1.2, 27, 16, 0.0, 0.0), (float("nan"), 27, 16, 3.5e-3, 0.0)):
            with self.subTest(args=args), self.assertRaises(bm.ModelError):
                bm.tester_code(*args)


#---- fits ------------------------------------------------------------------------------

class PnpFit(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.fit = bm.fit_pnp(*unit_bench(KNOWN))

    def test_recovers_the_unit(self):
        self.assertAlmostEqual(self.fit["eg"], KNOWN["eg"], delta=0.005)
        self.assertAlmostEqual(self.fit["xti"], KNOWN["xti"], delta=0.1)
        self.assertAlmostEqual(self.fit["nf"], KNOWN["nf"], delta=0.001)
        self.assertAlmostEqual(math.exp(self.fit["log_bf"]), 25.0, delta=0.5)
        self.assertAlmostEqual(self.fit["xtb"], KNOWN["xtb"], delta=0.05)
        self.assertLess(self.fit["max_veb_uv"], 2.0)

    def test_veb_of_a_known_current(self):
        veb, ib = bm.pnp_veb(self.fit, 1e-6, 27.0)
        veb_known, ib_known = bm.pnp_veb(KNOWN, 1e-6, 27.0)
        self.assertAlmostEqual(float(veb), float(veb_known), delta=2e-6)
        self.assertAlmostEqual(float(ib) / float(ib_known), 1.0, delta=0.01)

    def test_a_doubled_current_is_seen(self):
        # the bench's currents read twice too large leave VT ln 2 unexplained
        temps, currents, veb, ib = unit_bench(KNOWN)
        wrong = bm.fit_pnp(temps, currents * 2, veb, ib * 2)
        veb_wrong, _ = bm.pnp_veb(wrong, 1e-6, 27.0)
        veb_known, _ = bm.pnp_veb(KNOWN, 1e-6, 27.0)
        self.assertGreater(abs(float(veb_wrong) - float(veb_known)), 0.015)

    def test_negative_current_fails(self):
        temps, currents, veb, ib = unit_bench(KNOWN)
        ib = ib.copy()
        ib[3] = -ib[3]
        with self.assertRaises(bm.ModelError):
            bm.fit_pnp(temps, currents, veb, ib)


class StackRatio(unittest.TestCase):

    def test_ratio_of_a_known_difference(self):
        temps = bm.TEMPS
        current = np.full(len(temps), 5e-6)
        for rho in (20.2, 24.0, 28.5):
            dv = bm.stack_difference(KNOWN, current, temps, rho)
            got = bm.stack_ratio_points(KNOWN, temps, dv, current)
            self.assertTrue(np.allclose(got, rho, rtol=1e-9), (rho, got))

    def test_more_difference_is_a_larger_ratio(self):
        dv = bm.stack_difference(KNOWN, 5e-6, 27.0)
        low = bm.stack_ratio_points(KNOWN, 27.0, dv - 1e-3, 5e-6)
        high = bm.stack_ratio_points(KNOWN, 27.0, dv + 1e-3, 5e-6)
        self.assertLess(float(low), 24.0)
        self.assertGreater(float(high), 24.0)


class DriftFit(unittest.TestCase):

    def test_recovers_known_coefficients(self):
        temps, currents = np.meshgrid(bm.TEMPS, (3e-6, 5e-6, 9.5e-6), indexing="ij")
        coef = np.array([math.log(24.07), -1.1e-3, -7.5e-6, -2.3e-6])
        values = np.exp(bm.Drift._basis(temps, currents) @ coef)
        d = bm.Drift(temps.ravel(), currents.ravel(), values.ravel())
        self.assertTrue(np.allclose(d.coef, coef, rtol=1e-8, atol=1e-12))
        self.assertAlmostEqual(d.x0, 24.07, places=9)

    def test_non_positive_value_fails(self):
        with self.assertRaises(bm.ModelError):
            bm.Drift([27, 50], [5e-6, 5e-6], [3.0, 0.0])


class BoxTempco(unittest.TestCase):

    def test_rising_and_falling(self):
        # 10 uV/K over 165 C on 1.200 V at 27 C, either sign
        rising = 1.2 + 10e-6 * (bm.TEMPS - 27)
        want = 1.65e-3 / (1.2 * 165) * 1e6
        self.assertAlmostEqual(bm.box_tempco_ppm(bm.TEMPS, rising), want, places=9)
        self.assertAlmostEqual(bm.box_tempco_ppm(bm.TEMPS, 2.4 - rising), want, places=9)


#---- the bench's inputs -------------------------------------------------------------

class BenchInputs(unittest.TestCase):

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_run.table("model_pnp", case("model_pnp_garbled.txt"))

    def test_empty_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_run.table("model_core", ["Circuit: bowref model_core", "done"])

    def test_tempco_code_once(self):
        with self.assertRaises(measure.MeasureError):
            model_run.tempco_code(case("model_tempco_two_codes.txt"))
        with self.assertRaises(measure.MeasureError):
            model_run.tempco_code(case("model_tempco_code_garbled.txt"))
        self.assertEqual(model_run.tempco_code(["tempco_code = 16"]), 16)

    def test_ladder_missing_temperature_fails(self):
        rows = [(code, t, 65000.0 * (1 - 0.0025 * (t - 27)), 31500.0) for code in bm.CODES for t in bm.TEMPS]
        model_run.ladder_fit(np.array(rows))
        with self.assertRaises(bm.ModelError):
            model_run.ladder_fit(np.array([r for r in rows if not (r[0] == 7 and r[1] == 80)]))

    def test_offset_grid_with_a_hole_fails(self):
        grid = [(t, i, c, -1e-4) for t in (-40, 27, 125) for i in (3e-6, 5e-6) for c in (2.0, 3.0)]
        bm.Offset(*np.array(grid).T)
        with self.assertRaises(bm.ModelError):
            bm.Offset(*np.array(grid[:-1]).T)


#---- mismatch draws -----------------------------------------------------------------

class XtiDraw(unittest.TestCase):
    SIGMA = {"ln_rho": 0.0, "k_rel": 0.0, "r2_rtap_rel": 0.0, "vos_v": 0.0, "veb_qc_v": 0.0}

    def spread(self, xti_sigma):
        draw = bm.draw_mismatch(np.random.default_rng(7), 20000, self.SIGMA, xti_sigma=xti_sigma)
        return float(np.std(draw["xti_qc"])) * math.sqrt(bm.UNITS_QC)

    def test_kit_card_sigma(self):
        # 5 x 0.13 x 1.662e-2 a unit, as the combined card draws it
        self.assertAlmostEqual(self.spread(bm.XTI_SIGMA_KIT), 0.0108, delta=0.0004)

    def test_reference_card_sigma(self):
        self.assertAlmostEqual(self.spread(bm.XTI_SIGMA_UNIT), 0.3, delta=0.01)

    def test_default_is_the_reference_card(self):
        draw = bm.draw_mismatch(np.random.default_rng(7), 20000, self.SIGMA)
        self.assertGreater(float(np.std(draw["xti_qc"])) * math.sqrt(bm.UNITS_QC), 0.25)


if __name__ == "__main__":
    unittest.main()
