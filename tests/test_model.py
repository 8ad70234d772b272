import importlib.util
import math
import random
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "elmcal_model.py"
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = sorted((Path(__file__).resolve().parent / "faults").glob("model_*.patch"))


def load(path):
    spec = importlib.util.spec_from_file_location(f"model_{abs(hash(path))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic(model):
    """A DAC of exactly 1 mV a code and an offset worked out by hand.

    Vth(code) in calibration = -(3.0 uA - code x 0.1 uA) / 100 uA/V + 8 mV / 8 + 0.3 mV
                             = code x 1 mV - 28.7 mV,
    so codes up to 28 decide high, and the search ends on 28. In use the half unit moves the
    threshold by +0.5 mV and the kick is gone: Vth(28) = -0.2 mV - 0.3 mV = -0.5 mV.
    """
    return model.Blocks(
        transconductance=100e-6, gain=8.0, current_zero=3.0e-6,
        weights=tuple(-0.1e-6 * 2**bit for bit in range(6)), half_unit=0.05e-6,
        latch_offset=8e-3, kick_calibration=-0.3e-3, kick_operation=0.0,
        noise_amplifier=0.0, output_capacitance=1e-12, supply_shift=0.0, temperature=27.0)


def block_lines(model):
    blocks = synthetic(model)
    lines = [f"{name} = {getattr(blocks, name)}" for name in model.NAMES]
    lines += [f"weight_{bit} = {weight}" for bit, weight in enumerate(blocks.weights)]
    return lines


class HandWorked(unittest.TestCase):
    def setUp(self):
        self.model = load(MODEL)

    def test_code(self):
        self.assertEqual(self.model.calibrate(synthetic(self.model), random.Random(1)), 28)

    def test_residual(self):
        blocks = synthetic(self.model)
        self.assertAlmostEqual(self.model.residual(blocks, 28) * 1e3, -0.5, places=9)

    def test_step(self):
        self.assertAlmostEqual(self.model.step(synthetic(self.model)) * 1e3, 1.0, places=9)

    def test_ends_of_reach(self):
        blocks = synthetic(self.model)
        low = self.model.Blocks(**{**blocks.__dict__, "current_zero": 20e-6})
        high = self.model.Blocks(**{**blocks.__dict__, "current_zero": -20e-6})
        self.assertEqual(self.model.calibrate(low, random.Random(1)), 63)
        self.assertEqual(self.model.calibrate(high, random.Random(1)), 0)

    def test_majority_outvotes_noise(self):
        # 0.5 mV of margin at 0.2 mV rms: a wrong majority of seven is rarer than 1e-6
        blocks = self.model.Blocks(**{**synthetic(self.model).__dict__, "current_zero": 2.98e-6,
                                      "noise_amplifier": 0.2e-3})
        codes = {self.model.calibrate(blocks, random.Random(seed)) for seed in range(50)}
        self.assertEqual(codes, {28})

    def test_ktc(self):
        # kT/C of 1 pF at 27 C is 64.4 uV
        self.assertAlmostEqual(self.model.noise_ktc(synthetic(self.model)) * 1e6, 64.36, places=1)


    def test_ripple_shift(self):
        # 2 uV for 100 mV of supply moves the threshold by 3 uV peak to peak under 150 mVpp
        blocks = self.model.Blocks(**{**synthetic(self.model).__dict__, "supply_shift": -2e-6})
        self.assertAlmostEqual(self.model.ripple_shift(blocks, 0.15) * 1e6, 3.0, places=9)


class BlockResults(unittest.TestCase):
    def setUp(self):
        self.model = load(MODEL)

    def test_reads_all_terms(self):
        blocks = self.model.read_blocks(block_lines(self.model), 27.0)
        self.assertEqual(blocks, synthetic(self.model))

    def test_missing_term_fails(self):
        lines = [line for line in block_lines(self.model) if not line.startswith("weight_3")]
        with self.assertRaises(ValueError):
            self.model.read_blocks(lines, 27.0)

    def test_garbled_term_fails(self):
        lines = [("weight_3 = 1.2.3e" if line.startswith("weight_3") else line)
                 for line in block_lines(self.model)]
        with self.assertRaises(ValueError):
            self.model.read_blocks(lines, 27.0)

    def test_repeated_term_fails(self):
        with self.assertRaises(ValueError):
            self.model.read_blocks(block_lines(self.model) + ["gain = 8"], 27.0)

    def test_empty_and_garbled_logs_fail(self):
        for name in ("empty.dat", "garbled.dat"):
            with self.subTest(name), open(CASES / name) as handle:
                with self.assertRaises(ValueError):
                    self.model.read_blocks(handle, 27.0)

    def test_bench_fails_without_its_environment(self):
        result = subprocess.run(["python3", str(ROOT / "benches" / "model.py")], capture_output=True,
                                env={"PATH": "/usr/bin:/bin"}, text=True)
        self.assertNotEqual(result.returncode, 0)


class PlantedBugs(unittest.TestCase):
    def test_each_bug_changes_the_hand_worked_code(self):
        self.assertTrue(FAULTS, "no planted model bugs found")
        for patch in FAULTS:
            with self.subTest(patch.name), tempfile.TemporaryDirectory() as folder:
                copy = Path(folder) / "model" / "elmcal_model.py"
                copy.parent.mkdir()
                shutil.copy(MODEL, copy)
                subprocess.run(["patch", "-s", "-p1", "-d", folder, "-i", str(patch)], check=True)
                model = load(copy)
                code = model.calibrate(synthetic(model), random.Random(1))
                self.assertNotEqual(code, 28, f"{patch.name} left the hand-worked code at 28")


if __name__ == "__main__":
    unittest.main()
