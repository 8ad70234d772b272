import math
import os
import sys

import numpy as np

COLUMNS = ("time", "v(fclk)", "v(out)", "v(pin)")
DESIGN_POLE = 8 / 9
MIN_ROWS = 50
MIN_PAIRS = 8
MAX_RESIDUAL = 0.01  # of the step, rms over the fitted samples
SETTLE_CLOCKS = 8  # after the step, left out while the anti-alias sections settle


class FitError(Exception):
    pass


def read_waveform(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise FitError(f"{path} lacks the columns {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path}:{number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number} is not numeric: {line.strip()[:60]}")
    if len(rows) < MIN_ROWS:
        raise FitError(f"{path} has {len(rows)} rows, expected at least {MIN_ROWS}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds a value that is not finite")
    waveform = {name: table[:, header.index(name)] for name in columns}
    # Printed times can repeat at ten digits inside an edge, so only a step back is garbage.
    if np.any(np.diff(waveform["time"]) < 0):
        raise FitError(f"{path} has time that runs backwards")
    return waveform


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(waveform):
    """OUT once a clock, halfway through FCLK high, when the share of that phase has settled."""
    time, clock = waveform["time"], waveform["v(fclk)"]
    level = (clock.min() + clock.max()) / 2
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < 2 or len(falls) < 2:
        raise FitError("FCLK has too few edges")

    period = float(np.median(np.diff(rises)))
    starts, stops = [], []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) and after[0] - rise < period:
            starts.append(rise)
            stops.append(after[0])
    instants = (np.array(starts) + np.array(stops)) / 2
    return 1 / period, instants, np.interp(instants, time, waveform["v(out)"])


def step_time(waveform):
    time, pin = waveform["time"], waveform["v(pin)"]
    swing = pin[-1] - pin[0]
    if abs(swing) < 1e-3:
        raise FitError("the pin does not step")
    moved = np.flatnonzero(np.abs(pin - pin[0]) > abs(swing) / 2)
    return time[moved[0]]


def fit_pole(values):
    """Least squares on v[n+1] = p v[n] + c."""
    before, after = values[:-1], values[1:]
    if len(before) < MIN_PAIRS:
        raise FitError(f"only {len(before)} clocks after the step, expected at least {MIN_PAIRS}")
    swing = values.max() - values.min()
    if swing < 1e-3:
        raise FitError("OUT does not move after the step")

    design = np.column_stack([before, np.ones_like(before)])
    (pole, offset), *_ = np.linalg.lstsq(design, after, rcond=None)
    residual = after - (pole * before + offset)
    rms = float(np.sqrt(np.mean(residual**2)))
    if not 0 < pole < 1:
        raise FitError(f"fitted pole {pole:.6f} is not a decaying pole")
    if rms > MAX_RESIDUAL * swing:
        raise FitError(f"OUT is not a single pole: rms residual {rms * 1e3:.3f} mV")
    return float(pole)


def analyse(path):
    waveform = read_waveform(path)
    clock_rate, instants, values = held_samples(waveform)
    after = values[instants > step_time(waveform) + SETTLE_CLOCKS / clock_rate]
    pole = fit_pole(after)

    f3db = clock_rate * math.log(1 / pole) / (2 * math.pi)
    corner = clock_rate * math.log(1 / DESIGN_POLE) / (2 * math.pi)
    return {
        "f3db_khz": f3db / 1e3,
        "corner_error_pct": 100 * abs(f3db / corner - 1),
        "dc_error_mv": 1e3 * abs(values[-1] - waveform["v(pin)"][-1]),
    }


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "filter.dat")
    try:
        figures = analyse(path)
    except FitError as error:
        print(f"filter_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
