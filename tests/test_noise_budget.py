import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "noise_budget.py")

specification = importlib.util.spec_from_file_location("noise_budget", SCRIPT)
budget = importlib.util.module_from_spec(specification)
specification.loader.exec_module(budget)

LOOP = {
    "kvco_hz_per_v": 125e6, "icp_a": 1.5e-3, "r_ohm": 4650, "c1_f": 46e-12, "c2_f": 1.5e-12,
    "delay_s": 6e-9, "fref_hz": 125e6, "divide": 32, "band": 7, "vctrl_v": 1.046,
    "overlap_s": 100e-12,
}


def loop_text(values):
    return "".join(f"{key} = {value}\n" for key, value in values.items())


class LoopFile(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".loop", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_reads_every_key(self):
        values = budget.read_loop(self.write("# fitted at tt\n" + loop_text(LOOP)))
        self.assertEqual(values["band"], 7)
        self.assertAlmostEqual(values["r_ohm"], 4650)

    def test_missing_key(self):
        text = loop_text({key: value for key, value in LOOP.items() if key != "c2_f"})
        with self.assertRaisesRegex(budget.BudgetError, "missing c2_f"):
            budget.read_loop(self.write(text))

    def test_garbled_value(self):
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_loop(self.write(loop_text(LOOP).replace("4650", "4k65")))

    def test_garbled_line(self):
        with self.assertRaisesRegex(budget.BudgetError, "not a line of one key"):
            budget.read_loop(self.write(loop_text(LOOP) + "icp 1.5e-3\n"))

    def test_repeated_key(self):
        with self.assertRaisesRegex(budget.BudgetError, "given twice"):
            budget.read_loop(self.write(loop_text(LOOP) + "icp_a = 1e-3\n"))

    def test_band_out_of_range(self):
        with self.assertRaisesRegex(budget.BudgetError, "band"):
            budget.read_loop(self.write(loop_text(dict(LOOP, band=16))))

    def test_absent_file(self):
        with self.assertRaisesRegex(budget.BudgetError, "cannot read"):
            budget.read_loop("/nonexistent/loop")

    def test_missing_environment(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        self.addCleanup(os.environ.update, saved)
        with self.assertRaisesRegex(budget.BudgetError, "SIGNOFF_HEADER"):
            budget.environment()

    def test_script_exits_non_zero(self):
        path = self.write(loop_text(LOOP).replace("1.046", "one"))
        with tempfile.TemporaryDirectory() as work:
            result = subprocess.run([sys.executable, SCRIPT, "--loop", path, "--work", work],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("vctrl_v is not a number", result.stderr)
        self.assertNotRegex(result.stdout + result.stderr, r"\w+ = [-+0-9.eE]+")


class Transfers(unittest.TestCase):

    def test_filter_impedance_by_hand(self):
        frequency = 1e6
        omega = 2 * math.pi * frequency
        series = complex(4650, -1 / (omega * 46e-12))
        shunt = complex(0, -1 / (omega * 1.5e-12))
        expected = series * shunt / (series + shunt)
        self.assertAlmostEqual(abs(budget.filter_impedance(LOOP, frequency) / expected), 1, places=9)

    def test_open_loop_by_hand(self):
        frequency = 2e6
        s = 2j * math.pi * frequency
        impedance = budget.filter_impedance(LOOP, frequency)
        expected = 1.5e-3 * impedance * 125e6 / (32 * s) * np.exp(-s * 6e-9)
        self.assertAlmostEqual(abs(budget.open_loop(LOOP, frequency) / expected), 1, places=9)

    def test_limits(self):
        gains = budget.transfers(LOOP, np.array([1e3, 1e9]))
        self.assertAlmostEqual(gains["input"][0] / 32 ** 2, 1, places=3)
        self.assertLess(gains["input"][1], 1e-3)
        self.assertLess(gains["oscillator"][0], 1e-4)
        self.assertAlmostEqual(gains["oscillator"][1], 1, places=2)

    def test_pump_is_input_over_gain(self):
        frequency = np.logspace(4, 8, 9)
        gains = budget.transfers(LOOP, frequency)
        scale = (2 * math.pi / LOOP["icp_a"]) ** 2
        np.testing.assert_allclose(gains["pump"], scale * gains["input"], rtol=1e-9)

    def test_crossover_of_fitted_loop(self):
        high, margin = budget.crossover(LOOP)
        self.assertGreater(high, 1e6)
        self.assertLess(high, 1e7)
        self.assertGreater(margin, 30)


class Integration(unittest.TestCase):

    def test_flat_floor_through_brick_wall(self):
        # -100 dBc/Hz from 1 to 10 MHz only: 2e-10 * 9e6 rad^2, then over 2 pi 4 GHz
        frequency = budget.band_grid(4001)
        density = np.where((frequency >= 1e6) & (frequency <= 1e7), budget.floor_density(-100), 0)
        expected = math.sqrt(2e-10 * 9e6) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(budget.jitter(frequency, density, 4e9) / expected, 1, delta=2e-3)
        self.assertAlmostEqual(expected * 1e15, 1688.1, delta=0.1)

    def test_whole_band(self):
        frequency = budget.band_grid()
        density = np.full_like(frequency, 1e-12)
        expected = math.sqrt(1e-12 * (62.5e6 - 1e4))
        self.assertAlmostEqual(math.sqrt(budget.integrate(frequency, density)) / expected, 1, places=9)

    def test_budget_adds_in_power(self):
        frequency = budget.band_grid()
        sources = {name: np.full_like(frequency, 1e-14) for name in ("osc", "pump", "filter")}
        sources["ref"] = np.full_like(frequency, budget.floor_density(-150))
        sources["divider"] = np.zeros_like(frequency)
        _, _, figures = budget.budget(LOOP, sources, frequency)
        parts = sum(figures[name] ** 2 for name in sources)
        self.assertAlmostEqual(figures["total"] ** 2 / parts, 1, places=9)
        self.assertEqual(figures["divider"], 0)


class Sensitivity(unittest.TestCase):

    def synthetic(self, shape, kicks=32, spacing=11, period=250e-12, charge=20e-15):
        # quiet run drifting slowly in frequency, kicked run shifted by each kick
        cycles = (kicks + 3) * spacing
        drift = period * (1 + 1e-4 * np.arange(cycles) / cycles)
        rises = 1e-9 + np.concatenate([[0], np.cumsum(drift)])
        times = np.sort(np.concatenate([rises, rises[:-1] + drift / 2]))
        kick_times, delay = [], np.zeros_like(times)
        for index in range(kicks):
            cycle = 1 + index * spacing
            phase = (index + 0.5) / kicks
            moment = rises[cycle] + phase * drift[cycle]
            kick_times.append(moment)
            shift = shape(phase) * charge
            delay[times > moment] -= shift / (2 * math.pi) * drift[cycle]
        return (times, rises), times + delay, np.array(kick_times), charge, spacing * period

    def test_recovers_known_function(self):
        def shape(phase):
            return 4e11 * (0.1 + np.sin(2 * np.pi * phase) + 0.3 * np.cos(4 * np.pi * phase))
        quiet, kicked, kicks, charge, spacing = self.synthetic(shape)
        phases, samples = budget.isf_samples(quiet, kicked, kicks, charge, 0.75e-9, spacing)
        np.testing.assert_allclose(phases, (np.arange(32) + 0.5) / 32, atol=1e-6)
        np.testing.assert_allclose(samples, shape(phases), rtol=1e-3, atol=1e-3 * 4e11)
        coefficients = budget.fourier_fit(phases, samples, 6)
        self.assertAlmostEqual(coefficients[0] / 4e10, 1, places=3)
        self.assertAlmostEqual(coefficients[2] / 4e11, 1, places=3)
        self.assertAlmostEqual(coefficients[3] / 1.2e11, 1, places=3)

    def test_too_few_settled_crossings(self):
        quiet, kicked, kicks, charge, spacing = self.synthetic(lambda phase: 0 * phase)
        with self.assertRaises(budget.BudgetError):
            budget.isf_samples(quiet, kicked, kicks, charge, 1e-12, spacing)

    def test_white_noise_gives_hajimiri(self):
        # flat noise of every device: S_phi = mean(h^2) S / (2 pi f)^2
        phases = np.arange(24) / 24
        sensitivity = 3e11 * np.sin(2 * np.pi * phases) + 1e11
        offsets = np.array([1e5, 1e6])
        near = {"a": np.full(24, 4e-24), "b": np.full(24, 1e-24)}
        low = {name: np.tile(values[:, None], (1, 2)) for name, values in near.items()}
        total, devices = budget.oscillator_density(sensitivity, near, low, offsets)
        expected = np.mean(sensitivity ** 2) * 5e-24 / (2 * np.pi * offsets) ** 2
        np.testing.assert_allclose(total, expected, rtol=1e-9)
        self.assertEqual(sorted(devices), ["a", "b"])

    def test_flicker_rides_on_dc_term(self):
        phases = np.arange(24) / 24
        sensitivity = np.full(24, 2e11)
        offsets = np.array([1e4])
        near = {"a": np.full(24, 1e-24)}
        low = {"a": np.full((24, 1), 100e-24)}
        total, _ = budget.oscillator_density(sensitivity, near, low, offsets)
        self.assertAlmostEqual(total[0] / (4e22 * 100e-24 / (2 * np.pi * 1e4) ** 2), 1, places=9)


class RawFiles(unittest.TestCase):

    def test_device_totals(self):
        vectors = {
            "frequency": np.array([1e4, 1e5]),
            "onoise_spectrum": np.sqrt(np.array([5e-24, 5e-24])),
            "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8": np.sqrt(np.array([3e-24, 3e-24])),
            "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.id": np.sqrt(np.array([2e-24, 2e-24])),
            "onoise_r.xvco.xcoil.r1": np.sqrt(np.array([1e-24, 1e-24])),
            "onoise_r.xvco.xcoil.r1_thermal": np.sqrt(np.array([1e-24, 1e-24])),
            "onoise_r.xbias.xr1.rend1": np.sqrt(np.array([0.5e-24, 0.5e-24])),
            "onoise_r.xbias.xr1.rend2": np.sqrt(np.array([0.5e-24, 0.5e-24])),
        }
        devices = budget.device_densities(vectors)
        self.assertEqual(sorted(devices), ["xbias.xr1", "xvco.xcoil.r1", "xvco.xcore.xm1"])
        self.assertAlmostEqual(devices["xbias.xr1"][0] / 1e-24, 1)

    def test_totals_must_add_up(self):
        vectors = {"onoise_spectrum": np.array([1e-12]), "onoise_r.r1": np.array([1e-13])}
        with self.assertRaises(budget.BudgetError):
            budget.device_densities(vectors)


class PhaseNoise(unittest.TestCase):

    def test_free_running_at_one_megahertz(self):
        # 1/f^2 through -120 dBc/Hz at 1 MHz, single-sided 2e-12 rad^2/Hz there
        offsets = np.logspace(4, 8, 21)
        density = 2e-12 * (1e6 / offsets) ** 2
        self.assertAlmostEqual(budget.free_running(offsets, density, 1e6), -120.0, places=6)
        self.assertAlmostEqual(budget.free_running(offsets, density, 3e6), -120.0 - 20 * math.log10(3), places=6)

    def test_free_running_outside_sweep(self):
        offsets = np.logspace(4, 5, 6)
        with self.assertRaisesRegex(budget.BudgetError, "misses"):
            budget.free_running(offsets, np.full(6, 1e-12), 1e6)

    def test_shares_either_order(self):
        frequency = budget.band_grid()
        for first, second in ((3e-14, 1e-14), (1e-14, 3e-14)):
            output = {name: np.zeros_like(frequency) for name in budget.SOURCES}
            output["osc"] = np.full_like(frequency, first)
            output["pump"] = np.full_like(frequency, second)
            total = sum(output.values())
            parts = budget.shares(output, total, frequency, 1e6)
            self.assertAlmostEqual(parts["osc"], 100 * first / (first + second), places=9)
            self.assertAlmostEqual(parts["pump"], 100 * second / (first + second), places=9)
            self.assertEqual(parts["ref"], 0)

    def test_shares_need_noise(self):
        frequency = budget.band_grid()
        output = {name: np.zeros_like(frequency) for name in budget.SOURCES}
        with self.assertRaises(budget.BudgetError):
            budget.shares(output, np.zeros_like(frequency), frequency, 1e6)

    def test_table_by_source(self):
        frequency = np.array([1e5, 1e6])
        output = {name: np.full(2, 2e-13) for name in budget.SOURCES}
        output["pump"] = np.array([2e-11, 2e-12])
        total = sum(output.values())
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, budget.PHASE_NOISE_FILE)
            budget.write_phase_noise(path, frequency, np.array([2e-8, 2e-10]), output, total)
            table = np.loadtxt(path, ndmin=2)
        self.assertEqual(table.shape, (2, 8))
        np.testing.assert_allclose(table[:, 0], frequency)
        np.testing.assert_allclose(table[:, 1], [-80, -100], atol=1e-4)
        np.testing.assert_allclose(table[:, 3], [-110, -120], atol=1e-4)
        np.testing.assert_allclose(table[:, 2], [-130, -130], atol=1e-4)
        np.testing.assert_allclose(table[:, 7], 10 * np.log10(total / 2), atol=1e-3)


if __name__ == "__main__":
    unittest.main()
