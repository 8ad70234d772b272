import os
import sys

import numpy as np

from filter_fit import FitError, crossings, read_waveform

COLUMNS = ("time", "v(xdut.phase1)", "v(xdut.sample)")
PHASES = 4
SETTLE = 5e-6  # s before the first sample is taken, while the anti-alias sections settle
MIN_SAMPLES = 3


def held_level(path):
    """Mean of C1 at the falling edges of phase 1 after the settling time."""
    waveform = read_waveform(path, COLUMNS)
    time, phase = waveform["time"], waveform["v(xdut.phase1)"]
    if phase.max() - phase.min() < 0.5:
        raise FitError(f"{path}: phase 1 does not switch")
    level = (phase.min() + phase.max()) / 2
    instants = crossings(time, phase, level, rising=False)
    instants = instants[instants > SETTLE]
    if len(instants) < MIN_SAMPLES:
        raise FitError(f"{path}: {len(instants)} samples after {SETTLE * 1e6:g} us, expected at least {MIN_SAMPLES}")
    return float(np.mean(np.interp(instants, time, waveform["v(xdut.sample)"])))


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
