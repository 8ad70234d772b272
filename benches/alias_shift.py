import os
import sys

import numpy as np

from filter_fit import FitError, crossings, read_waveform

HALVES = (("v(xdut.phase1)", "v(xdut.sample1)"), ("v(xdut.phase2)", "v(xdut.sample2)"))
COLUMNS = ("time",) + tuple(name for half in HALVES for name in half)
PHASES = 4
SETTLE_CLOCKS = 5  # before the first sample is taken, while the anti-alias sections settle
MIN_SAMPLES = 1


def falling_edges(path, time, phase):
    if phase.max() - phase.min() < 0.5:
        raise FitError(f"{path}: a phase does not switch")
    return crossings(time, phase, (phase.min() + phase.max()) / 2, rising=False)


def held_level(path):
    """Mean of the two halves of C1, each taken as its sampling switch opens, after the settling time.

    Each half gives the same number of samples, so that both weigh the same, as they do in C2.
    """
    waveform = read_waveform(path, COLUMNS)
    time = waveform["time"]
    edges = [falling_edges(path, time, waveform[phase]) for phase, _ in HALVES]
    if len(edges[0]) < 2:
        raise FitError(f"{path}: phase 1 has too few edges")

    settle = SETTLE_CLOCKS * float(np.median(np.diff(edges[0])))
    edges = [instants[instants > settle] for instants in edges]
    count = min(len(instants) for instants in edges)
    if count < MIN_SAMPLES:
        raise FitError(f"{path}: {count} samples a half after {SETTLE_CLOCKS} clocks, expected at least {MIN_SAMPLES}")
    levels = [np.mean(np.interp(instants[:count], time, waveform[sample])) for instants, (_, sample) in zip(edges, HALVES)]
    return float(np.mean(levels))


def shifts(folder):
    reference = held_level(os.path.join(folder, "alias_reference.dat"))
    return [held_level(os.path.join(folder, f"alias_phase{quarter}.dat")) - reference for quarter in range(PHASES)]


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = shifts(folder)
    except FitError as error:
        print(f"alias_shift: {error}", file=sys.stderr)
        return 1
    for quarter, value in enumerate(values):
        print(f"shift_phase{quarter}_mv = {value * 1e3:.6g}")
    print(f"shift_mv = {max(abs(value) for value in values) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
