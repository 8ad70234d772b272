import importlib.util
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model.py"
IMAGE = ROOT / "build" / "elmcal_cal.vvp"
PROBE = Path(__file__).resolve().parent / "cases" / "cosim_probe.sp"


def load():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class MixedCasePath(unittest.TestCase):
    """A checkout under a folder with capital letters, where ngspice lowers the card's path."""

    def setUp(self):
        if not IMAGE.is_file():
            self.fail(f"{IMAGE} is missing: run make first")
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        self.bench = load()
        self.scratch = Path(tempfile.mkdtemp())
        self.root = self.scratch / "Mixed_Case"
        (self.root / "build").mkdir(parents=True)
        shutil.copyfile(IMAGE, self.root / "build" / "elmcal_cal.vvp")
        self.folder = self.root / "Run"
        self.folder.mkdir()

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def simulate(self, lines, timeout=60):
        (self.folder / "probe.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=self.folder, capture_output=True,
                                stdin=subprocess.DEVNULL, text=True, timeout=timeout)
        return result.stdout + result.stderr

    def test_image_copied_under_lower_case_name(self):
        lines = [self.bench.local_images(line, self.root, self.folder).replace("$ROOT", str(self.root))
                 for line in PROBE.read_text().splitlines()]
        card = next(line for line in lines if line.startswith(".model calibration"))
        self.assertIn('sim_args=["./elmcal_cal.vvp"]', card)
        self.assertTrue((self.folder / "elmcal_cal.vvp").is_file())
        output = self.simulate(lines)
        self.assertNotIn("Unable to open", output)
        done = re.search(r"^tdone\s*=\s*(\S+)", output, re.MULTILINE)
        self.assertIsNotNone(done, output[-2000:])
        self.assertTrue(5e-6 < float(done.group(1)) < 6.5e-6, done.group(1))

    def test_absolute_path_fails(self):
        # Without the image, ngspice may also hang, so a time-out counts as the failure too.
        lines = [line.replace("$ROOT", str(self.root)) for line in PROBE.read_text().splitlines()]
        try:
            output = self.simulate(lines, timeout=15)
        except subprocess.TimeoutExpired as stopped:
            output = "".join(part.decode() if isinstance(part, bytes) else part or ""
                             for part in (stopped.stdout, stopped.stderr))
        self.assertIn("Unable to open input file", output)
        self.assertIsNone(re.search(r"^tdone\s*=", output, re.MULTILINE))

    def test_missing_image_fails(self):
        (self.root / "build" / "elmcal_cal.vvp").unlink()
        with self.assertRaises(FileNotFoundError):
            self.bench.local_images('sim_args=["$ROOT/build/elmcal_cal.vvp"]', self.root, self.folder)

    def test_mixed_case_image_name(self):
        shutil.copyfile(IMAGE, self.root / "build" / "Logic_Image.vvp")
        line = self.bench.local_images('sim_args=["$ROOT/build/Logic_Image.vvp"]', self.root, self.folder)
        self.assertEqual(line, 'sim_args=["./logic_image.vvp"]')
        self.assertTrue((self.folder / "logic_image.vvp").is_file())


if __name__ == "__main__":
    unittest.main()
