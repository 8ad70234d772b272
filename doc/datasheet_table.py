"""Write the datasheet's electrical table from a signoff report of the whole IP.

    python3 doc/datasheet_table.py build/signoff/elmcal COMMIT doc/datasheet_table.rst

The rows are those of the configuration and the file it includes; the limit, the worst figure,
where it stands and the range over the runs come from signoff's table of the run
(spec/table.md) and its verdict from report.json. What each row's bench held (model,
schematic or extracted) is written here, since signoff calls every row "on the schematic" whose
bench holds a cell with no layout, the kit's own standard cells included. A row missing from the table, or a line that does not read, stops the
script.
"""

import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "elmcal.toml"

CAL = ("every analog block extracted; logic co-simulated in Icarus, its output buffers the kit's "
       "cells")
NOISE = "every analog block extracted"
GATES = "every analog block extracted; the logic's kit cells from the kit's netlist"
FILTER = "filter and preamp extracted"
DRAWN = "preamp, DAC, latch and bias extracted"

# Where for the rows whose runs simulate no corner, in place of signoff's nominal tt
NO_CORNER = {
    "logic_bench": "no corner",
    "logic_reset": "no corner",
    "logic_route": "no corner",
    "logic_setup_slack": "flow's slow corner",
    "logic_hold_slack": "flow's fast corner",
}

# row: parameter, conditions, source
ROWS = {
    "residual_offset": ("Residual offset after calibration", "6 seeds a corner", CAL),
    "pretrim_offset": ("Offset before calibration", "6 seeds a corner, reported", CAL),
    "cal_strobes": ("Strobes from reset release to DONE", "every corner", CAL),
    "decision_errors": ("Wrong decisions at 5 mV", "100 strobes without ripple, 200 with 100 mVpp "
                        "3.3 MHz ripple, VCM 1.0 and 1.4 V", CAL),
    "strobe_delay": ("STROBE to OUT delay", "10 mV overdrive, VCM 1.0 V, ss_cold", DRAWN),
    "filter_corner": ("Filter corner, error against design", "FCLK 1 MHz and 250 kHz", FILTER),
    "filter_dc_error": ("Filter DC error", "1.2 V, both clocks", FILTER),
    "alias_shift": ("Filtered level shift under interference", "100 mVpp square at 0.25, 0.5, "
                    "1, 2, 5 and 16 MHz, both clocks (project row)", FILTER),
    "trim_span_typical": ("Trim half-range", "tt", DRAWN),
    "trim_span_min": ("Trim reach, shorter side", "every corner", DRAWN),
    "trim_span_max": ("Trim reach, longer side", "every corner", DRAWN),
    "supply_current": ("Supply current", "10 MHz STROBE, 1 MHz FCLK, after calibration, tt",
                       GATES),
    "function_typical": ("Whole IP, wrong decisions (typical row)", "tt", CAL),
    "function_corners": ("Whole IP, wrong decisions (corners row)", "every corner", CAL),
    "bias_startup": ("Bias settling within 2%", "supply on, 1 us and 1 ms ramps", "extracted"),
    "model_code": ("Model's trim code against the transistors'", "6 seeds a corner",
                   "model from block runs; " + CAL),
    "logic_bench": ("Logic bench failures", "the model's cases", "RTL"),
    "logic_reset": ("Unknown outputs after reset", "Icarus", "RTL"),
    "logic_route": ("Logic routing violations", "stock OpenROAD flow, sky130hd", "routed layout"),
    "logic_setup_slack": ("Logic setup slack", "slow and fast corners, 5% derate, 100 ns clock",
                          "routed layout, nominal RC"),
    "logic_hold_slack": ("Logic hold slack", "slow and fast corners, 5% derate",
                         "routed layout, nominal RC"),
    "hysteresis_width": ("Hysteresis width, error against the setting", "settings 1, 2 and 3 (10, "
                         "20 and 40 mV), static, steering forced each way (project row)", DRAWN),
    "hysteresis_off": ("Hysteresis width, setting 0", "static, steering forced each way (project "
                       "row)", DRAWN),
    "hysteresis_switching": ("Hysteresis width with OUT steering, error", "setting 3 after "
                             "calibration, 0.8 mV staircase, 6 seeds a corner (project row)", CAL),
    "hysteresis_centre": ("Hysteresis centre against VREF", "setting 3 after calibration, 6 seeds "
                          "a corner (project row)", CAL),
    "wake_up": ("EN rise to the first of 20 right decisions", "5 mV past VREF, pin moved 100 mV "
                "while EN was low, codes 2 and 58, nominal devices (project row)", CAL),
    "supply_off": ("Supply current with EN low", "STROBE and FCLK stopped, tt (project row)", GATES),
    "supply_off_hot": ("Supply current with EN low, hot", "STROBE and FCLK stopped, ff_hot, "
                       "reported (project row)", GATES),
    "noise": ("Input-referred noise (estimate)", ".noise of the preamp and the latch's input "
              "stage plus the filter's kT/C; the StrongARM's regeneration left out", NOISE),
    "drift": ("Offset drift, -40 to 105 C", "calibrated once at 27 C; the latch's offset left "
              "out", DRAWN),
}


def specs():
    """Spec rows of the configuration and of the files it includes, by name."""
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def table(path):
    """signoff's table of spec rows (spec/table.md beside the report), by the row's about text."""
    lines = path.read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != wanted:
        sys.exit(f"error: {path} has the columns {header}, not {wanted}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(wanted):
            sys.exit(f"error: cannot read the line {line!r} of {path}")
        rows[cells[0]] = dict(zip(wanted, cells))
    return rows


def number(text):
    try:
        return f"{float(text):.3g}"
    except ValueError:
        sys.exit(f"error: {text!r} is not a number")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_table.py build/signoff/elmcal COMMIT OUT.rst")
    folder, commit, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    verdict = json.loads((folder / "report.json").read_text())["verdict"]
    found = table(folder / "spec" / "table.md")
    rows = specs()
    missing = set(rows) - set(ROWS)
    if missing:
        sys.exit("error: rows without a datasheet line: " + " ".join(sorted(missing)))

    lines = [
        f".. Generated by doc/datasheet_table.py from signoff's run of commit {commit}; not edited.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 22 12 10 16 20",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Limit",
        "     - Worst",
        "     - Where (range)",
        "     - Source",
    ]
    for name, (parameter, conditions, source) in ROWS.items():
        if name not in rows:
            sys.exit(f"error: row {name} is not in the configuration")
        about = rows[name]["about"]
        if about not in found:
            sys.exit(f"error: row {name} is not in signoff's table")
        row = found[about]
        unit = f" {row['Unit']}" if row["Unit"] else ""
        limit = row["Limit"] + unit if row["Limit"] != "no limit" else "none (reported)"
        if rows[name].get("stretch") and row["Limit"] != "no limit":
            limit += ", stretch"
        where = NO_CORNER.get(name, row["Where"])
        if row["Least"] != row["Greatest"]:
            where += f" ({number(row['Least'])} to {number(row['Greatest'])})"
        lines += [
            f"   * - {parameter}",
            f"     - {conditions}",
            f"     - {limit}",
            f"     - {number(row['Worst'])}{unit}",
            f"     - {where}",
            f"     - {source}",
        ]
    lines += ["", f"From ``signoff run signoff/elmcal.toml`` in the CI run of commit {commit};",
              f"signoff's verdict on it: SIGNOFF {verdict}.", ""]
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
