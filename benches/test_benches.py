#!/usr/bin/env python3
# Bench arithmetic tests

import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402


def sampled(function, stop, step):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return times, [function(time) for time in times]


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges_of_a_sine(self):
        times, values = sampled(lambda t: math.sin(2 * math.pi * 100e6 * t), 50e-9, 10e-12)
        rising = bench.crossings(times, values)
        falling = bench.crossings(times, values, rising=False)
        self.assertAlmostEqual(rising[0], 10e-9, delta=1e-12)
        self.assertAlmostEqual(falling[0], 5e-9, delta=1e-12)

    def test_level(self):
        times, values = sampled(lambda t: t / 10e-9, 10e-9, 0.1e-9)
        self.assertAlmostEqual(bench.crossings(times, values, 0.25)[0], 2.5e-9, delta=1e-15)


class Bands(unittest.TestCase):
    def test_interpolation_keeps_the_period_linear(self):
        found = bench.interpolated_bands({0: 300e6, 16: 500e6, 31: 900e6})
        self.assertAlmostEqual(1 / found[8], (1 / 300e6 + 1 / 500e6) / 2, delta=1e-15)
        self.assertEqual(found[16], 500e6)

    def test_interpolation_needs_the_end_bands(self):
        with self.assertRaises(bench.BenchError):
            bench.interpolated_bands({0: 300e6, 16: 500e6})

    def test_pick_is_the_highest_band_not_counting_fast(self):
        target = 800e6
        bands = {27: 760e6, 28: 810e6, 29: 813e6, 30: 850e6}
        self.assertEqual(bench.picked_band(bands, target), 28)
        self.assertEqual(bench.picked_band(dict(reversed(list(bands.items()))), target), 28)

    def test_every_band_fast_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.picked_band({0: 820e6, 1: 850e6}, 800e6)

    def test_band_within_a_count_leaves_the_band_below_possible(self):
        bands = {27: 760e6, 28: 805e6, 29: 850e6}
        self.assertEqual(bench.possible_bands(bands, 800e6), (27, 28))
        self.assertEqual(bench.possible_bands(dict(reversed(list(bands.items()))), 800e6), (27, 28))
        self.assertEqual(bench.possible_bands({27: 760e6, 28: 795e6, 29: 850e6}, 800e6), (28,))


def ring_rows(vmid):
    """Ring table rows with the vmid figures given and made-up figures at the other voltages."""
    return {band: [0.9 * value, 0.95 * value, value, 1.05 * value, 1.2 * value] for band, value in vmid.items()}


class BandChoice(unittest.TestCase):
    # Period linear in the band word, 400 MHz at band 0 and 1.2 GHz at band 31
    RING = {band: 1 / (2.5e-9 - band * (2.5e-9 - 1 / 1.2e9) / 31) for band in range(32)}

    def test_table_holds_every_pick_and_passes(self):
        picks = bench.vmid_picks(self.RING)
        self.assertEqual(picks[16], (23,))
        self.assertEqual(picks[11], (12, 13))
        self.assertLessEqual(bench.count_edges(picks), set(self.RING))
        bands = bench.table_bands(self.RING, picks)
        table = ring_rows({band: self.RING[band] for band in bands})
        self.assertEqual(bench.check_picks(table, picks), picks)
        for possible in picks.values():
            self.assertLessEqual(set(possible), set(bands))

    def test_pick_missing_from_the_table_fails(self):
        bands = bench.table_bands(self.RING, bench.vmid_picks(self.RING))
        top = bench.vmid_picks(self.RING)[16][-1]
        table = ring_rows({band: self.RING[band] for band in bands if band != top})
        with self.assertRaisesRegex(bench.BenchError, "does not hold"):
            bench.check_picks(table, bench.vmid_picks(self.RING))

    def test_estimate_that_differs_fails(self):
        picks = bench.vmid_picks(self.RING)
        table = ring_rows({band: self.RING[band] for band in bench.table_bands(self.RING, picks)})
        for moved in ((picks[16][-1] + 1,), (picks[16][-1] - 1,)):
            with self.assertRaisesRegex(bench.BenchError, "where the runs at vmid picked"):
                bench.check_picks(table, {**picks, 16: moved})

    def test_scaled_rows_of_a_separable_ring(self):
        gains = [0.88, 0.95, 1.0, 1.05, 1.15]
        full = {band: [gain * self.RING[band] for gain in gains] for band in (0, 23, 31)}
        rows = bench.scaled_rows(self.RING, full, [31, 23, 20, 12, 0])
        for band in (20, 12):
            for got, gain in zip(rows[band], gains):
                self.assertAlmostEqual(got / (gain * self.RING[band]), 1, delta=1e-12)
        self.assertEqual(rows[23], full[23])

    def test_scaled_rows_between_unequal_ratios(self):
        full = {0: [100.0, 200.0, 300.0], 10: [700.0, 800.0, 900.0]}
        rows = bench.scaled_rows({0: 300.0, 5: 500.0, 10: 900.0}, full, [5])
        self.assertAlmostEqual(rows[5][0], 500.0 * (0.5 / 3 + 0.5 * 7 / 9))
        self.assertAlmostEqual(rows[5][1], 500.0 * (0.5 * 2 / 3 + 0.5 * 8 / 9))
        self.assertAlmostEqual(rows[5][2], 500.0)

    def test_ring_too_fast_for_the_search_fails(self):
        fast = {band: 1.3 * value for band, value in self.RING.items()}
        with self.assertRaises(bench.BenchError):
            bench.vmid_picks(fast)


class Waveforms(unittest.TestCase):
    def test_read_and_refuse(self):
        with tempfile.TemporaryDirectory() as folder:
            good = pathlib.Path(folder) / "good.dat"
            good.write_text("time v(a)\n0 1\n1e-9 2\n")
            self.assertEqual(bench.read_wrdata(good)["v(a)"], [1.0, 2.0])
            short = pathlib.Path(folder) / "short.dat"
            short.write_text("time v(a)\n0 1\n1e-9\n")
            garbled = pathlib.Path(folder) / "garbled.dat"
            garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
            for path in (short, garbled, pathlib.Path(folder) / "missing.dat"):
                with self.assertRaises(bench.BenchError):
                    bench.read_wrdata(path)


class RingCurrent(unittest.TestCase):
    def test_mean_over_the_kept_periods_of_each_segment(self):
        # A ring at 1 GHz that steps to 500 MHz at 20 ns, its current stepping from 4 to 3 mA with a
        # ripple at twice its frequency, which the whole periods average out
        def phase(time):
            return 1e9 * time if time < 20e-9 else 20 + 0.5e9 * (time - 20e-9)

        def current(time):
            level = 4e-3 if time < 20e-9 else 3e-3
            return level + 1e-3 * math.sin(4 * math.pi * phase(time))

        times = [k * 5e-12 for k in range(int(40e-9 / 5e-12) + 1)]
        rows = ["time v(p0) v(p4) ring_a"]
        for time in times:
            wave = math.sin(2 * math.pi * phase(time))
            rows.append(f"{time!r} {wave!r} {-wave!r} {current(time)!r}")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ring.dat"
            path.write_text("\n".join(rows) + "\n")
            found = bench.segment_currents(path, [0.0, 20e-9], 40e-9)
        self.assertAlmostEqual(found[0], 4e-3, delta=2e-6)
        self.assertAlmostEqual(found[1], 3e-3, delta=2e-6)

    def test_segment_without_its_edges_fails(self):
        times = [k * 5e-12 for k in range(int(4e-9 / 5e-12) + 1)]
        rows = ["time v(p0) v(p4) ring_a"] + [f"{t!r} {math.sin(2e9 * math.pi * t)!r} 0 1e-3" for t in times]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ring.dat"
            path.write_text("\n".join(rows) + "\n")
            with self.assertRaises(bench.BenchError):
                bench.segment_currents(path, [0.0], 4e-9)


class ParameterFile(unittest.TestCase):
    def test_every_key_of_the_format(self):
        site = {"name": "tt", "vdd": 1.8}
        ring = {"volts": [0.4, 0.85, 1.3], "table": {0: [3e8, 3.1e8, 3.2e8], 31: [9e8, 9.4e8, 9.8e8]}}
        pump = {"volts": [0.4, 1.3], "up": [1e-4, 1e-4], "dn": [1e-4, 1e-4]}
        detector = {"reset": 0.7e-9, "window": 1.4e-9}
        divider = (18, 0.4e-9)
        startup = {"bias": 1e-7, "tail": 8e-8}
        text = bench.parameter_text(site, ring, pump, detector, divider, startup, (12e3, 20e-12, 1.3e-12), 8e7)
        keys = {line.split("=")[0].strip() for line in text.splitlines() if line and not line.startswith("#")}
        wanted = {"corner", "vdd_v", "ref_hz", "vmid_v", "vctrl_min_v", "vctrl_max_v", "ring_vctrl_v", "ring_band_0_hz",
                  "ring_band_31_hz", "ring_pole_hz", "pump_vctrl_v", "pump_up_a", "pump_dn_a", "pfd_reset_s", "pfd_window_s",
                  "divider_delay_s", "divider_first_count", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "bias_start_s",
                  "tail_start_s"}
        self.assertEqual(keys, wanted)
        self.assertIn("divider_first_count = 18\n", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
