"""Command bench: the model's code against the transistors' calibration, one corner and seed.

Runs benches/model_blocks.sp and benches/model_cal.sp on signoff's header and netlist in
$SIGNOFF_DIR, feeds the first to model/elmcal_model.py and prints model_code, spice_code and
code_error, then the hysteresis width of setting 3 from the model and from the transistors.
With --blocks it stops after the block terms, for the histogram's seeds.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import elmcal_model  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")
IMAGE = re.compile(r'"\$ROOT/([^"]+\.vvp)"')
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def local_images(line, root, folder):
    """The line with each Icarus image under $ROOT copied into folder and named relative to it.

    ngspice lowers the case of a model card's strings, so an absolute path with a capital letter
    would not be found. The copy takes a lower-case name.
    """
    def copy(match):
        name = Path(match.group(1)).name.lower()
        shutil.copyfile(root / match.group(1), folder / name)
        return f'"./{name}"'
    return IMAGE.sub(copy, line)


def flatten(path, out, folder):
    """Copy a deck with the project's includes written inline and $ROOT filled in."""
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(cells/\S+)", line, re.IGNORECASE)
        if match:
            flatten(ROOT / match.group(1), out, folder)
        else:
            out.append(local_images(line, ROOT, folder).replace("$ROOT", str(ROOT)))


def kit_cells():
    """The kit's standard cells that the logic's output drivers use."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SystemExit(f"error: {name} not found in {library}")
        cells.append(match.group(0))
    return "\n".join(cells)


def run(deck, folder, name, extra="", parameters=""):
    """One ngspice run of a bench deck behind the corner's header and netlist.

    parameters go after the deck's own .param lines, so they override its defaults.
    """
    lines = []
    flatten(deck, lines, folder)
    if parameters:
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
        lines.insert(end, parameters)
    title, body = lines[0], lines[1:]
    text = "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      extra] + body) + "\n"
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0 or re.search(r"^\s*error", output, re.MULTILINE | re.IGNORECASE):
        print(output[-3000:], file=sys.stderr)
        raise SystemExit(f"error: ngspice run {name} failed, see {log}")
    return output.splitlines()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", action="store_true", help="block terms only")
    args = parser.parse_args()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"error: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # BLOCK TERMS
    lines = run(ROOT / "benches/model_blocks.sp", folder, "blocks")
    try:
        blocks = elmcal_model.read_blocks(lines, float(os.environ["SIGNOFF_TEMP"]))
    except ValueError as problem:
        raise SystemExit(f"error: {problem}")
    for line in lines:
        if re.match(r"^\w+ = \S+$", line):
            print(line)
    print(f"step_mv = {elmcal_model.step(blocks) * 1e3:.4f}")
    print(f"noise_ktc_uv = {elmcal_model.noise_ktc(blocks) * 1e6:.1f}")
    print(f"vn_uv = {elmcal_model.input_noise(blocks) * 1e6:.1f}")
    print(f"ripple_shift_uv = {elmcal_model.ripple_shift(blocks, 0.1) * 1e6:.2f}")
    for setting in (1, 2, 3):
        width = elmcal_model.hysteresis_width(blocks, setting)
        print(f"hyst_width_model_mv_{setting} = {width * 1e3:.3f}")
    if args.blocks:
        return 0

    # MODEL AND TRANSISTORS
    model_code = elmcal_model.calibrate(blocks, random.Random(seed))
    print(f"model_code = {model_code}")
    print(f"model_residual_mv = {elmcal_model.residual(blocks, model_code) * 1e3:.4f}")
    lines = run(ROOT / "benches/model_cal.sp", folder, "calibration", kit_cells())
    codes = [line.split("=")[1] for line in lines if line.startswith("spice_code =")]
    if len(codes) != 1:
        raise SystemExit("error: the transistors' calibration printed no code")
    spice_code = int(round(float(codes[0])))
    print(f"spice_code = {spice_code}")
    print(f"code_error = {abs(model_code - spice_code)}")

    # HYSTERESIS, MODEL BESIDE TRANSISTORS
    lines = run(ROOT / "benches/hyst.sp", folder, "hysteresis", parameters=".param hyst=3")
    widths = [line.split("=")[1] for line in lines if line.startswith("width_mv =")]
    if len(widths) != 1:
        raise SystemExit("error: the transistors' hysteresis run printed no width")
    print(f"hyst_width_spice_mv_3 = {float(widths[0]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
