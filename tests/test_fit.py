"""Tests of model/fit.py: signals with known answers, both orders where a worst is picked, unusable input."""
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit  # noqa: E402

CASES = os.path.join(HERE, "cases")


class Line(unittest.TestCase):
    def test_known(self):
        x = [0, 1, 2, 3, 4]
        slope, intercept = fit.line(x, [2.5 * a - 1 for a in x])
        self.assertAlmostEqual(slope, 2.5, places=9)
        self.assertAlmostEqual(intercept, -1, places=9)

    def test_falling(self):
        slope, _ = fit.line([0, 1, 2], [3, 1, -1])
        self.assertAlmostEqual(slope, -2, places=9)

    def test_unusable(self):
        self.assertRaises(fit.FitError, fit.line, [1, 1, 1], [1, 2, 3])
        self.assertRaises(fit.FitError, fit.line, [1, 2], [1, 2, 3])
        self.assertRaises(fit.FitError, fit.line, [1, 2, 3], [1, float("nan"), 3])
        self.assertRaises(fit.FitError, fit.line, [1], [1])


class Transconductor(unittest.TestCase):
    def curve(self, gm, xs, sign=1):
        v = [i * 0.005 for i in range(-60, 61)]
        return v, [sign * xs * math.tanh(gm * a / xs) for a in v]

    def test_known(self):
        gm, xs = fit.transconductor(*self.curve(88.0, 120.0))
        self.assertAlmostEqual(gm, 88.0, delta=0.05)
        self.assertAlmostEqual(xs, 120.0, delta=1.0)

    def test_twice_the_gm(self):
        gm, _ = fit.transconductor(*self.curve(176.0, 240.0))
        self.assertAlmostEqual(gm, 176.0, delta=0.1)

    def test_swapped_sign(self):
        self.assertRaises(fit.FitError, fit.transconductor, *self.curve(88.0, 120.0, sign=-1))

    def test_no_compression(self):
        v = [i * 0.005 for i in range(-60, 61)]
        self.assertRaises(fit.FitError, fit.transconductor, v, [88.0 * a for a in v])


class Combiner(unittest.TestCase):
    def test_known(self):
        u = [[-10, 0, 10, 20], [-5, 5, 15, 25]]
        currents = [[0.98 * a + 1.1 for a in u[0]], [0.70 * a - 0.2 for a in u[1]]]
        (g0, o0), (g1, o1) = fit.combiner(u, currents)
        self.assertAlmostEqual(g0, 0.98, places=9)
        self.assertAlmostEqual(o0, 1.1, places=9)
        self.assertAlmostEqual(g1, 0.70, places=9)
        self.assertAlmostEqual(o1, -0.2, places=9)

    def test_inputs_mismatched(self):
        self.assertRaises(fit.FitError, fit.combiner, [[1, 2, 3]], [[1, 2, 3], [1, 2, 3]])


class Core(unittest.TestCase):
    def points(self, w, gain, pedestal):
        inputs, out = [], []
        for amp in [0, 0.2, 0.5, 1, 2, 5, 10, 20]:
            for phase in [0, 11.25, 22.5]:
                row = [amp * math.cos(math.radians(phase - 45 * k)) + 1.0 for k in range(8)]
                inputs.append(row)
                out.append(gain * fit.soft_max(row, w) + pedestal)
        return inputs, out

    def test_known(self):
        w, gain, pedestal = fit.core(*self.points(0.05, 0.99, 0.3))
        self.assertAlmostEqual(w, 0.05, delta=0.001)
        self.assertAlmostEqual(gain, 0.99, delta=1e-4)
        self.assertAlmostEqual(pedestal, 0.3, delta=1e-3)

    def test_twice_the_width(self):
        w, _, _ = fit.core(*self.points(0.1, 1.0, 0.0))
        self.assertAlmostEqual(w, 0.1, delta=0.002)

    def test_soft_max(self):
        self.assertAlmostEqual(fit.soft_max([1.0, 1.0], 0.1), 1.0 + 0.1 * math.log(2), places=12)
        self.assertAlmostEqual(fit.soft_max([5.0, -5.0], 0.1), 5.0, places=12)

    def test_hard_max(self):
        # a hard max: the width runs to the bottom of its range
        inputs, _ = self.points(0.05, 1.0, 0.0)
        w, gain, _ = fit.core(inputs, [max(r) for r in inputs])
        self.assertLess(w, 2e-4)
        self.assertAlmostEqual(gain, 1.0, delta=1e-3)

    def test_no_max(self):
        # an output that follows the mean of the inputs, not their max, has no corner width
        inputs, _ = self.points(0.05, 1.0, 0.0)
        self.assertRaises(fit.FitError, fit.core, inputs, [sum(r) / 8 for r in inputs])

    def test_swapped_sign(self):
        # an output that falls as the max rises fits with a negative gain, which is refused
        inputs, out = self.points(0.05, 1.0, 0.0)
        self.assertRaises(fit.FitError, fit.core, inputs, [-o for o in out])


class Pole(unittest.TestCase):
    def test_known(self):
        f = [1e5 * 10 ** (i / 40) for i in range(161)]
        h = [1 / math.sqrt(1 + (a / 4e6) ** 2) for a in f]
        self.assertAlmostEqual(fit.pole(f, h) / 1e6, 4.0, delta=0.02)

    def test_no_pole(self):
        f = [1e5 * 10 ** (i / 40) for i in range(41)]
        self.assertRaises(fit.FitError, fit.pole, f, [1.0] * len(f))

    def test_falling_frequency(self):
        self.assertRaises(fit.FitError, fit.pole, [3, 2, 1], [1, 0.5, 0.1])


class Agreement(unittest.TestCase):
    def test_both_orders(self):
        transistors = [1.0, 2.0, 3.0, 4.0]
        worst, where = fit.agreement([1.1, 2.0, 2.6, 4.0], transistors)
        self.assertAlmostEqual(worst, 0.4, places=9)
        self.assertEqual(where, 2)
        worst, where = fit.agreement([1.4, 2.0, 3.1, 4.0], transistors)
        self.assertAlmostEqual(worst, 0.4, places=9)
        self.assertEqual(where, 0)

    def test_sign(self):
        worst, _ = fit.agreement([0.0, -0.3], [0.0, 0.0])
        self.assertAlmostEqual(worst, 0.3, places=9)

    def test_unusable(self):
        self.assertRaises(fit.FitError, fit.agreement, [1.0], [1.0, 2.0])
        self.assertRaises(fit.FitError, fit.agreement, [], [])


class Ripple(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(fit.ripple([9.0, 11.0, 10.0, 10.0], 0.0), 20.0, places=9)
        self.assertAlmostEqual(fit.ripple([11.0, 13.0, 12.0, 12.0], 2.0), 20.0, places=9)

    def test_below_pedestal(self):
        self.assertRaises(fit.FitError, fit.ripple, [1.0, 2.0], 2.0)


class ReadColumns(unittest.TestCase):
    def test_known(self):
        data = fit.read_columns(os.path.join(CASES, "fit_table.txt"), ["i_a", "i_out"])
        self.assertEqual(data["i_a"], [1.0, 2.5, -3.0])
        self.assertEqual(data["i_out"], [3.3, 4.8, 0.5e-6])

    def test_missing_column(self):
        self.assertRaises(fit.FitError, fit.read_columns, os.path.join(CASES, "fit_table.txt"), ["nosuch"])

    def test_garbled(self):
        self.assertRaises(fit.FitError, fit.read_columns, os.path.join(CASES, "fit_garbled.txt"), ["i_a"])

    def test_short_row(self):
        self.assertRaises(fit.FitError, fit.read_columns, os.path.join(CASES, "fit_short_row.txt"), ["i_a"])

    def test_missing_file(self):
        self.assertRaises(fit.FitError, fit.read_columns, os.path.join(CASES, "nosuch.txt"), ["i_a"])


if __name__ == "__main__":
    unittest.main()
