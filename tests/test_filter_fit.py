import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "filter_fit.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import filter_fit  # noqa: E402

DESIGN_POLE = 8 / 9
EDGE = 1e-9
SETTLE = 3e-9


def corner_khz(clock_rate, pole):
    return clock_rate * math.log(1 / pole) / (2 * math.pi) / 1e3


def staircase(pole, clock_rate=1e6, step_phase=0.37, offset=0.0, cycles=130, start=1.1, final=1.2, antialias=0.0):
    """Rows of time, v(fclk), v(out), v(pin) as the bench writes them.

    FCLK rises a quarter period in, C1 samples the pin while FCLK is high, and OUT moves
    a few ns after each falling edge, when S2 closes. C1 sees the pin through a pole of
    time constant antialias.
    """
    period = 1 / clock_rate
    step_time = (10 + step_phase) * period
    vdd = 1.8

    def pin_at(time):
        return start if time < step_time else final

    def sampled_at(time):
        if time < step_time or antialias == 0:
            return pin_at(time)
        return final - (final - start) * math.exp(-(time - step_time) / antialias)

    out = start
    rows = [(0.0, 0.0, out)]
    for cycle in range(cycles):
        rise = (cycle + 0.25) * period
        fall = rise + period / 2
        rows += [(rise, 0.0, out), (rise + EDGE, vdd, out), (fall, vdd, out), (fall + EDGE, 0.0, out)]
        out = pole * out + (1 - pole) * (sampled_at(fall) + offset)
        rows.append((fall + SETTLE, 0.0, out))

    table = np.array(rows)
    edge = [step_time - EDGE, step_time]
    inserted = np.column_stack([edge] + [np.interp(edge, table[:, 0], table[:, column]) for column in (1, 2)])
    table = np.vstack([table, inserted])
    table = table[np.argsort(table[:, 0], kind="stable")]
    pin = [pin_at(time) for time in table[:, 0]]
    return np.column_stack([table, pin])


def write(path, table, header="time v(fclk) v(out) v(pin)"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(*arguments, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments],
        capture_output=True,
        text=True,
        env=env,
    )


class PoleFit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "filter.dat")

    def tearDown(self):
        self.folder.cleanup()

    def analyse(self, table):
        write(self.path, table)
        return filter_fit.analyse(self.path)

    def test_design_pole_at_two_step_phases(self):
        for phase in (0.37, 0.81):
            with self.subTest(step_phase=phase):
                figures = self.analyse(staircase(DESIGN_POLE, step_phase=phase))
                self.assertAlmostEqual(figures["f3db_khz"] / 18.75, 1, delta=0.005)
                self.assertLess(figures["corner_error_pct"], 0.5)

    def test_design_pole_at_250_khz(self):
        figures = self.analyse(staircase(DESIGN_POLE, clock_rate=2.5e5))
        self.assertAlmostEqual(figures["f3db_khz"] / corner_khz(2.5e5, DESIGN_POLE), 1, delta=0.005)

    def test_twice_the_corner_is_told_apart(self):
        pole = DESIGN_POLE**2
        figures = self.analyse(staircase(pole))
        self.assertAlmostEqual(figures["f3db_khz"] / 37.5, 1, delta=0.005)
        self.assertGreater(figures["corner_error_pct"], 90)

    def test_half_the_corner_is_told_apart(self):
        figures = self.analyse(staircase(math.sqrt(DESIGN_POLE)))
        self.assertAlmostEqual(figures["f3db_khz"] / 9.375, 1, delta=0.005)
        self.assertGreater(figures["corner_error_pct"], 45)

    def test_anti_alias_pole_is_left_out(self):
        figures = self.analyse(staircase(DESIGN_POLE, antialias=1.5e-6))
        self.assertAlmostEqual(figures["f3db_khz"] / 18.75, 1, delta=0.01)

    def test_anti_alias_pole_four_times_slower_at_250_khz_is_left_out(self):
        figures = self.analyse(staircase(DESIGN_POLE, clock_rate=2.5e5, antialias=6e-6))
        self.assertAlmostEqual(figures["f3db_khz"] / corner_khz(2.5e5, DESIGN_POLE), 1, delta=0.01)

    def test_anti_alias_pole_biases_a_fit_from_the_step(self):
        settle = filter_fit.SETTLE_CLOCKS
        filter_fit.SETTLE_CLOCKS = 0
        try:
            figures = self.analyse(staircase(DESIGN_POLE, antialias=1.5e-6))
        finally:
            filter_fit.SETTLE_CLOCKS = settle
        self.assertLess(figures["f3db_khz"] / 18.75, 0.95)

    def test_staircase_on_the_rising_edge_reads_the_same(self):
        # OUT held while FCLK is low instead: the samples move by half a period, the pole does not.
        table = staircase(DESIGN_POLE)
        table[:, 1] = 1.8 - table[:, 1]
        figures = self.analyse(table)
        self.assertAlmostEqual(figures["f3db_khz"] / 18.75, 1, delta=0.005)

    def test_dc_error(self):
        figures = self.analyse(staircase(DESIGN_POLE, offset=0.4e-3))
        self.assertAlmostEqual(figures["dc_error_mv"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["f3db_khz"] / 18.75, 1, delta=0.005)

    def test_prints_figures_from_signoff_dir(self):
        write(self.path, staircase(DESIGN_POLE))
        result = run_script(env={**os.environ, "SIGNOFF_DIR": self.folder.name})
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["f3db_khz", "corner_error_pct", "dc_error_mv"])


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "filter.dat")

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, path, reason):
        result = run_script(str(path))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(reason, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        self.assertFails(os.path.join(self.folder.name, "absent.dat"), "cannot read")

    def test_empty_file(self):
        self.assertFails(CASES / "empty.dat", "is empty")

    def test_garbled_line(self):
        self.assertFails(CASES / "garbled.dat", "is not numeric")

    def test_garbled_line_in_a_full_run(self):
        write(self.path, staircase(DESIGN_POLE))
        lines = Path(self.path).read_text().splitlines()
        lines[200] = lines[200][:25] + "#" + lines[200][26:]
        Path(self.path).write_text("\n".join(lines) + "\n")
        self.assertFails(self.path, "is not numeric")

    def test_truncated_line(self):
        write(self.path, staircase(DESIGN_POLE))
        lines = Path(self.path).read_text().splitlines()
        lines[300] = " ".join(lines[300].split()[:2])
        Path(self.path).write_text("\n".join(lines) + "\n")
        self.assertFails(self.path, "fields")

    def test_short_run(self):
        write(self.path, staircase(DESIGN_POLE, cycles=15))
        self.assertFails(self.path, "clocks after the step")

    def test_few_rows(self):
        write(self.path, staircase(DESIGN_POLE)[:20])
        self.assertFails(self.path, "rows, expected at least")

    def test_missing_column(self):
        write(self.path, staircase(DESIGN_POLE)[:, :3], header="time v(fclk) v(out)")
        self.assertFails(self.path, "lacks the columns v(pin)")

    def test_growing_output_is_not_a_pole(self):
        write(self.path, staircase(1.02, cycles=60))
        self.assertFails(self.path, "not a decaying pole")

    def test_output_that_never_moves(self):
        table = staircase(DESIGN_POLE)
        table[:, 2] = 1.1
        write(self.path, table)
        self.assertFails(self.path, "does not move")


if __name__ == "__main__":
    unittest.main()
