import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "alias_shift.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import alias_shift  # noqa: E402
from filter_fit import FitError  # noqa: E402

LEVEL = 1.21
EDGE = 1e-9
NAMES = ["alias_reference.dat"] + [f"alias_phase{quarter}.dat" for quarter in range(4)]
HEADER = "time v(xdut.phase1) v(xdut.sample1) v(xdut.phase2) v(xdut.sample2)"


def run_rows(level, clock_rate=1e6, cycles=10, early=0.0, second=None):
    """Rows of time, v(xdut.phase1), v(xdut.sample1), v(xdut.phase2), v(xdut.sample2).

    Phase 1 is high for the first half of each period and phase 2 for the second. Half 1 of C1
    is at level and half 2 at second (level if None), and early is added to both before the
    settling time.
    """
    period = 1 / clock_rate
    second = level if second is None else second
    rows = []
    for cycle in range(cycles):
        start = cycle * period
        extra = early if start < alias_shift.SETTLE_CLOCKS * period else 0.0
        one, two = level + extra, second + extra
        rows += [
            (start, 0.0, one, 1.8, two),
            (start + EDGE, 1.8, one, 0.0, two),
            (start + period / 8, 1.8, one, 0.0, two),
            (start + period / 4, 1.8, one, 0.0, two),
            (start + period / 2, 1.8, one, 0.0, two),
            (start + period / 2 + EDGE, 0.0, one, 1.8, two),
            (start + period * 5 / 8, 0.0, one, 1.8, two),
            (start + period * 3 / 4, 0.0, one, 1.8, two),
        ]
    return np.array(rows)


def write(path, table, header=HEADER):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), folder], capture_output=True, text=True)


class Shift(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write_runs(self, offsets, **options):
        write(os.path.join(self.folder.name, NAMES[0]), run_rows(LEVEL, **options))
        for name, offset in zip(NAMES[1:], offsets):
            write(os.path.join(self.folder.name, name), run_rows(LEVEL + offset, **options))

    def figures(self):
        result = run_script(self.folder.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    def test_known_shifts_with_sign(self):
        self.write_runs([1e-3, -2e-3, 0.5e-3, 0.0])
        figures = self.figures()
        self.assertAlmostEqual(figures["shift_phase0_mv"], 1.0, places=6)
        self.assertAlmostEqual(figures["shift_phase1_mv"], -2.0, places=6)
        self.assertAlmostEqual(figures["shift_phase2_mv"], 0.5, places=6)
        self.assertAlmostEqual(figures["shift_mv"], 2.0, places=6)

    def test_worst_in_either_order(self):
        for offsets in ([-3e-3, 1e-3, 2e-3, 0.0], [0.0, 2e-3, 1e-3, -3e-3], [1e-3, 3e-3, -2e-3, 0.0]):
            with self.subTest(offsets=offsets):
                self.write_runs(offsets)
                self.assertAlmostEqual(self.figures()["shift_mv"], 3.0, places=6)

    def test_samples_before_settling_are_left_out(self):
        self.write_runs([1e-3, 0.0, 0.0, 0.0], early=50e-3)
        self.assertAlmostEqual(self.figures()["shift_mv"], 1.0, places=6)

    def test_settling_is_counted_in_clocks(self):
        # At 250 kHz five clocks are 20 us, so samples at 5 to 20 us are still settling.
        self.write_runs([0.0, 0.0, -1.5e-3, 0.0], clock_rate=2.5e5, cycles=9, early=50e-3)
        self.assertAlmostEqual(self.figures()["shift_mv"], 1.5, places=6)

    def test_halves_weigh_the_same(self):
        # An odd multiple of FCLK moves the two halves in opposite directions.
        write(os.path.join(self.folder.name, NAMES[0]), run_rows(LEVEL))
        for name in NAMES[1:]:
            write(os.path.join(self.folder.name, name), run_rows(LEVEL + 4e-3, second=LEVEL - 2e-3))
        self.assertAlmostEqual(self.figures()["shift_mv"], 1.0, places=6)

    def test_halves_give_as_many_samples(self):
        # Half 2 alone has a sample left at the end of this run, which must not be counted.
        path = os.path.join(self.folder.name, "run.dat")
        table = run_rows(LEVEL, cycles=8)
        last = table[-1].copy()
        tail = [(last[0] + 0.25e-6, 0.0, LEVEL, 0.0, LEVEL + 0.1), (last[0] + 0.5e-6, 0.0, LEVEL, 0.0, LEVEL + 0.1)]
        write(path, np.vstack([table, tail]))
        self.assertAlmostEqual(alias_shift.held_level(path), LEVEL, places=6)

    def test_held_level_is_taken_at_the_falling_edge(self):
        # Each half is at the level while its phase is high and 0.1 V away while it is low.
        path = os.path.join(self.folder.name, "run.dat")
        table = run_rows(LEVEL)
        for phase, sample in ((1, 2), (3, 4)):
            table[:, sample] = np.where(table[:, phase] > 0.9, LEVEL, LEVEL + 0.1)
            falls = np.flatnonzero((table[:-1, phase] > 0.9) & (table[1:, phase] < 0.9))
            table[falls + 1, sample] = LEVEL
        write(path, table)
        self.assertAlmostEqual(alias_shift.held_level(path), LEVEL, places=6)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        for name in NAMES:
            write(os.path.join(self.folder.name, name), run_rows(LEVEL))

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, reason):
        result = run_script(self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(reason, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_phase(self):
        os.remove(os.path.join(self.folder.name, "alias_phase2.dat"))
        self.assertFails("cannot read")

    def test_missing_reference(self):
        os.remove(os.path.join(self.folder.name, "alias_reference.dat"))
        self.assertFails("cannot read")

    def test_garbled_line(self):
        path = Path(self.folder.name) / "alias_phase1.dat"
        lines = path.read_text().splitlines()
        lines[20] = lines[20][:25] + "#" + lines[20][26:]
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("is not numeric")

    def test_missing_column(self):
        write(os.path.join(self.folder.name, "alias_phase3.dat"), run_rows(LEVEL)[:, :4], header=HEADER.rsplit(" ", 1)[0])
        self.assertFails("lacks the columns v(xdut.sample2)")

    def test_run_too_short_to_settle(self):
        # Five clocks, with a row between each pair so that the file is long enough to be read.
        table = run_rows(LEVEL, cycles=5)
        middles = (table[:-1] + table[1:]) / 2
        table = np.vstack([table, middles])
        write(os.path.join(self.folder.name, "alias_phase0.dat"), table[np.argsort(table[:, 0], kind="stable")])
        self.assertFails("samples a half after")

    def test_phase_that_never_switches(self):
        for column in (1, 3):
            with self.subTest(column=column):
                table = run_rows(LEVEL)
                table[:, column] = 0.0
                write(os.path.join(self.folder.name, "alias_reference.dat"), table)
                self.assertFails("does not switch")

    def test_error_is_raised_in_process(self):
        os.remove(os.path.join(self.folder.name, "alias_phase0.dat"))
        with self.assertRaises(FitError):
            alias_shift.shifts(self.folder.name)


if __name__ == "__main__":
    unittest.main()
