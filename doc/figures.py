"""Datasheet curves from the runs that make datasheet leaves under build/datasheet."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#2c5d8f", "ss_cold": "#3a8f5c", "ff_hot": "#b0452c"}
DRAWN = "blocks extracted from their layouts"


def figures(run):
    """Every 'name = number' line of a run's log and of its post script's log, if it has one."""
    values = {}
    lines = (run / "run.log").read_text().splitlines()
    if (run / "post.log").exists():
        lines += (run / "post.log").read_text().splitlines()
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as the run's folder name writes it, with a SPICE suffix or none."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|k|m|u|n|p|f)?", text, re.IGNORECASE)
    if not match:
        raise SystemExit(f"error: {text} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def runs(folder, bench):
    """Run folders of a bench with the corner and the swept parameters read from their names."""
    found = []
    for run in sorted((folder / bench / "spec" / bench).iterdir()):
        corner = next((c for c in CORNERS if run.name == c or run.name.startswith(c + "_")), None)
        if corner is None:
            raise SystemExit(f"error: no corner in {run}")
        rest = run.name[len(corner) + 1:].split("_")
        parameters = {}
        index = 0
        while index + 1 < len(rest):
            parameters[rest[index]] = spice_number(rest[index + 1])
            index += 2
        found.append((corner, parameters, run))
    if not found:
        raise SystemExit(f"error: no runs of {bench} under {folder}")
    return found


def need(values, name, run):
    if name not in values:
        raise SystemExit(f"error: {run} printed no {name}")
    return values[name]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def filter_step(folder, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, parameters, run in runs(folder, "filter"):
        clock = parameters["fclk"]
        data = np.loadtxt(run / "filter.dat", skiprows=1)
        time, output = data[:, 0], data[:, 2]
        start = 10.37 / clock
        keep = time > start - 5 / clock
        corner_khz = need(figures(run), "f3db_khz", run)
        axes.plot((time[keep] - start) * 1e6, (output[keep] - 1.1) * 1e3,
                  label=f"FCLK {clock / 1e6:g} MHz, corner {corner_khz:.2f} kHz")
    axes.set_xlabel("time after the pin step (us)")
    axes.set_ylabel("filter output - 1.1 V (mV)")
    axes.set_title("Filter step, 1.1 to 1.2 V, filter and preamp extracted, tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "filter_step.png")


def interference(folder, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    curves = {}
    for corner, parameters, run in runs(folder, "alias"):
        shift = need(figures(run), "shift_mv", run)
        curves.setdefault(parameters["fclk"], []).append((parameters["finterference"], shift))
    frequencies = {p[0] for points in curves.values() for p in points}
    for clock, points in curves.items():
        if {p[0] for p in points} != frequencies or len(points) != len(frequencies):
            raise SystemExit(f"error: the alias runs at FCLK {clock:g} do not cover the sweep")
    for clock, points in sorted(curves.items(), reverse=True):
        points.sort()
        axes.loglog([p[0] / 1e6 for p in points], [p[1] for p in points], "o-",
                      label=f"FCLK {clock / 1e6:g} MHz")
    axes.axhline(5, color="#b03030", linestyle="--", linewidth=1, label="project limit 5 mV")
    axes.set_xlabel("interference frequency (MHz), 100 mVpp square")
    axes.set_ylabel("worst shift of the filtered level (mV)")
    axes.set_title("Interference on the pin, worst of four phases, filter and preamp extracted, tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "interference.png")


def trim_transfer(folder, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(64)
    for corner, parameters, run in runs(folder, "transfer"):
        values = figures(run)
        threshold = np.array([need(values, f"threshold_{code}", run) for code in codes])
        step = (threshold[-1] - threshold[0]) / 63
        upper.plot(codes, threshold, color=COLOURS[corner], label=f"{corner}, step {step:.3f} mV")
        lower.plot(codes[1:], np.diff(threshold) / step - 1, ".-", color=COLOURS[corner])
    upper.set_ylabel("threshold (mV)")
    upper.set_title(f"Trim transfer with CAL low, nominal devices\n({DRAWN})", fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_xlabel("trim code")
    lower.set_ylabel("DNL (steps)")
    lower.grid(alpha=0.3)
    save(figure, out / "trim_transfer.png")


def hysteresis_curve(folder, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    steps = np.arange(121)
    level = np.where(steps <= 60, -30 + steps, 30 - (steps - 60))
    widths = {0: "off", 1: "10 mV", 2: "20 mV", 3: "40 mV"}
    for corner, parameters, run in runs(folder, "hyst_curve"):
        if corner != "tt":
            continue
        setting = int(parameters["hyst"])
        values = figures(run)
        output = np.array([need(values, f"out_{k}", run) for k in steps])
        width = need(values, "upper_mv", run) - need(values, "lower_mv", run)
        base = 1.5 * setting
        axes.step(level[:61], base + output[:61], where="post", color="#2c5d8f",
                  label="rising input" if setting == 0 else None)
        axes.step(level[60:], base + output[60:], where="pre", color="#b0452c", linestyle="--",
                  label="falling input" if setting == 0 else None)
        axes.text(-29, base + 0.45, f"setting {setting} ({widths[setting]}): {width:.1f} mV", fontsize=8)
    axes.set_yticks([])
    axes.set_xlabel("preamp input - VREF (mV), 1 mV a strobe")
    axes.set_ylabel("OUT, one trace per setting")
    axes.set_title(f"Hysteresis, code 100000, tt\n({DRAWN})", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, out / "hysteresis_curve.png")


def delay(folder, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    curves = {}
    for corner, parameters, run in runs(folder, "delay"):
        curves.setdefault(corner, []).append((parameters["overdrive"],
                                              need(figures(run), "tpd_ns", run)))
    for corner in CORNERS:
        points = sorted(curves.get(corner, []))
        if points:
            axes.semilogx([p[0] * 1e3 for p in points], [p[1] for p in points], "o-",
                          color=COLOURS[corner], label=corner)
    axes.set_xlabel("overdrive about the preamp's threshold (mV)")
    axes.set_ylabel("STROBE to OUT, worst edge (ns)")
    axes.set_title(f"Delay against overdrive\n({DRAWN})", fontsize=9)
    ticks = sorted({p[0] * 1e3 for points in curves.values() for p in points})
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "delay_overdrive.png")


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    filter_step(folder, out)
    interference(folder, out)
    trim_transfer(folder, out)
    hysteresis_curve(folder, out)
    delay(folder, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
