"""Tests of model/records.py's measures: known answers, both orders where a worst is picked, bad input."""
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import records  # noqa: E402

AMPS = records.STEP_AMPS


class Linearity(unittest.TestCase):
    def test_straight(self):
        means = [0.5 + 0.9 * a for a in AMPS]
        self.assertAlmostEqual(records.lin_errors(AMPS, means, 2.0), 0.0, places=9)

    def test_known_both_ends(self):
        # 2 uA reads 10% low (-0.915 dB); then 20 uA 20% high (+1.584 dB) is the worse one
        means = [1.0 + a for a in AMPS]
        means[AMPS.index(2.0)] = 1.0 + 2.0 * 0.9
        self.assertAlmostEqual(records.lin_errors(AMPS, means, 2.0), -20 * math.log10(0.9), places=6)
        means[AMPS.index(20.0)] = 1.0 + 20.0 * 1.2
        self.assertAlmostEqual(records.lin_errors(AMPS, means, 2.0), 20 * math.log10(1.2), places=6)

    def test_range(self):
        # a bad 0.63 uA point counts over 0.63..20 and not over 2..20
        means = [1.0 + a for a in AMPS]
        means[AMPS.index(0.63)] = 1.0 + 0.63 * 0.5
        self.assertAlmostEqual(records.lin_errors(AMPS, means, 2.0), 0.0, places=9)
        self.assertAlmostEqual(records.lin_errors(AMPS, means, 0.63), -20 * math.log10(0.5), places=6)

    def test_gain_errors_signed(self):
        # each amplitude's own error, with its sign: 2 uA 10% low, 20 uA 20% high, 10 uA the reference
        means = [1.0 + a for a in AMPS]
        means[AMPS.index(2.0)] = 1.0 + 2.0 * 0.9
        means[AMPS.index(20.0)] = 1.0 + 20.0 * 1.2
        errors = records.gain_errors_db(AMPS, means)
        self.assertEqual(sorted(errors), [a for a in AMPS if a > 0])
        self.assertAlmostEqual(errors[2.0], 20 * math.log10(0.9), places=6)
        self.assertAlmostEqual(errors[20.0], 20 * math.log10(1.2), places=6)
        self.assertAlmostEqual(errors[10.0], 0.0, places=9)

    def test_falling_output(self):
        means = [1.0 - a for a in AMPS]
        self.assertRaises(records.RecordError, records.gain_errors_db, AMPS, means)

    def test_no_reference(self):
        self.assertRaises(records.RecordError, records.lin_errors, [0.0, 2.0, 20.0], [0, 2, 20], 2.0)


class Settle(unittest.TestCase):
    def edge(self, tau, final, start):
        times = [t * 10.0 for t in range(-100, 500)]
        return times, [start if t < 0 else final + (start - final) * math.exp(-t / tau) for t in times]

    def test_known_both_orders(self):
        # a falling edge with tau 100 ns settles to 2% of 2 at ln(18 / 0.04) tau = 611 ns; a rising one with
        # tau 50 ns to 2% of 20 at ln(18 / 0.4) tau = 190 ns; the worst is the first, in either order
        t1, v1 = self.edge(100.0, 2.0, 20.0)
        t2, v2 = self.edge(50.0, 20.0, 2.0)
        self.assertAlmostEqual(records.settle(t1 + t2, v1 + v2), 610.0, delta=10.0)
        self.assertAlmostEqual(records.settle(t2 + t1, v2 + v1), 610.0, delta=10.0)

    def test_edge_count(self):
        t1, v1 = self.edge(100.0, 2.0, 20.0)
        self.assertRaises(records.RecordError, records.settle, t1, v1)


class Parse(unittest.TestCase):
    def test_garbled(self):
        path = os.path.join(HERE, "cases", "records_garbled.txt")
        self.assertRaises(records.RecordError, records.parse, path)

    def test_incomplete(self):
        path = os.path.join(HERE, "cases", "records_incomplete.txt")
        self.assertRaises(records.RecordError, records.parse, path)


class TransistorMeans(unittest.TestCase):
    def test_known(self):
        means = records.transistor_means(os.path.join(HERE, "cases", "records_linearity.log"))
        self.assertEqual(means, [0.1365, 0.1565, 0.174, 0.208, 0.2692, 0.3731, 0.5157, 0.8975])

    def test_short(self):
        path = os.path.join(HERE, "cases", "records_incomplete.txt")
        self.assertRaises(records.RecordError, records.transistor_means, path)

    def test_missing(self):
        self.assertRaises(records.RecordError, records.transistor_means, os.path.join(HERE, "cases", "nosuch.log"))


if __name__ == "__main__":
    unittest.main()
