# ==============================================================================
# reset.py  Icarus reset test of the controller
# ==============================================================================
"""Run the controller reset test in Icarus and print its figures.

    python3 -m flebit.reset run RUN_FOLDER

The bench runs twice, on the controller source and on its synthesised netlist,
both with the kit's own cell models read in place.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "flebit_ctrl_reset_tb.sv"
TOP = "flebit_ctrl_reset_tb"
DESIGNS = {
    "rtl": ROOT / "rtl" / "flebit_ctrl.sv",
    "netlist": ROOT / "build" / "ctrl" / "flebit_ctrl.v",
}
MODEL_FILES = ("sg13g2_udp.v", "sg13g2_stdcell.v")
FIGURES = ("checks", "wrong_values", "unknown_outputs")

SUMMARY = re.compile(r"^reset\.(\w+)\s*=\s*(\S*)\s*$")


class ResetError(Exception):
    pass


def kit_models(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResetError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in MODEL_FILES]
    for model in models:
        if not model.is_file():
            raise ResetError(f"{model}: no such kit model")
    return models


def parse_summary(text):
    """The bench's figures by name, each printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise ResetError(f"unknown summary line '{line.strip()}'")
        if name in found:
            raise ResetError(f"reset.{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ResetError(f"reset.{name} is not a whole number: '{value}'")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetError("no summary line for " + ", ".join(f"reset.{name}" for name in missing))
    if found["checks"] == 0:
        raise ResetError("the bench made no output checks")
    return found


def run_design(name, source, models, folder):
    """Compile and run the bench around one design, and return its figures."""
    if not source.is_file():
        raise ResetError(f"{source}: no such file")
    image = folder / f"reset_{name}.vvp"
    log = folder / f"reset_{name}.log"
    compile_command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(BENCH), str(source)]
    compile_command += [str(model) for model in models]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ResetError("iverilog is not installed") from None
    # The kit models' specify blocks draw 'sorry' notes for ifnone edge paths. They
    # carry no function, and Icarus ignores specify timing without -gspecify.
    notes = [line for line in compiled.stderr.splitlines() if "ifnone with an edge-sensitive path" not in line]
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed on the {name} design:\n" + "\n".join(notes))
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ResetError("vvp is not installed") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetError(f"vvp exited with {ran.returncode} on the {name} design, see {log}")
    try:
        return parse_summary(ran.stdout)
    except ResetError as error:
        raise ResetError(f"{name} design: {error}, see {log}") from None


def run(folder):
    folder = Path(folder)
    try:
        if not folder.is_dir():
            raise ResetError(f"{folder}: no such run folder")
        models = kit_models()
        results = {name: run_design(name, source, models, folder) for name, source in DESIGNS.items()}
    except (OSError, ResetError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name, figures in results.items():
        for figure in ("unknown_outputs", "wrong_values"):
            print(f"{name}_{figure} = {figures[figure]}")
    for figure, value in worst(results).items():
        print(f"{figure} = {value}")
    return 0


def worst(results):
    """The larger count of each figure over the designs."""
    return {figure: max(figures[figure] for figures in results.values())
            for figure in ("unknown_outputs", "wrong_values")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "run":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return run(argv[1])


if __name__ == "__main__":
    sys.exit(main())
