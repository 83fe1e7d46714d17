#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Datasheet curves from sign-off run folders
# ==============================================================================
"""Draw the datasheet's curves from signoff sim run folders.

    datasheet_plots.py butterfly NOMINAL_RUN SAMPLES_FOLDER OUT.png
    datasheet_plots.py waves BITLINE_RUN OUT.png
    datasheet_plots.py shmoo OUT.png PATTERN_FOLDER...

A run folder is one deck's folder under spec/BENCH/ of a signoff sim output.
The waves plot reruns that folder's deck with the waveforms written out, since
the bench itself saves only what its measures need.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from flebit import DataError, read_table
from flebit.butterfly import COLUMNS as SNM_COLUMNS, margin_file

CORNERS = ("tt", "ss", "ff", "sf", "fs")
WAVE_VECTORS = ("v(clk)", "v(pre_b)", "v(wl_en)", "v(wl15)", "v(sae)", "v(bl0)", "v(blb0)", "v(q0)")
READ_WINDOW_NS = (64.0, 76.0)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------

def butterfly_curves(path):
    table = read_table(path, SNM_COLUMNS)
    left_in, left_out, right_in, right_out = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    # Q up and QB across, as in the margin extraction
    return (left_in, left_out), (right_out, right_in)


def worst_sample(folder):
    runs = sorted(path.parent for path in Path(folder).glob("*/snm_read.txt"))
    if not runs:
        raise DataError(f"{folder}: no sample folder holds snm_read.txt")
    margins = [(margin_file(run / "snm_read.txt"), run) for run in runs]
    return min(margins, key=lambda item: item[0]), len(runs)


def butterfly(nominal_run, samples_folder, out):
    nominal = margin_file(Path(nominal_run) / "snm_read.txt")
    (worst, worst_run), count = worst_sample(samples_folder)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 4.2))
    for run, margin, style, label in ((Path(nominal_run), nominal, "-", "nominal"),
                                      (worst_run, worst, "--", f"worst of {count} samples")):
        left, right = butterfly_curves(run / "snm_read.txt")
        axes.plot(*left, style, color="tab:blue")
        axes.plot(*right, style, color="tab:red")
        axes.plot([], [], style, color="black", label=f"{label}, SNM {1000 * margin:.0f} mV")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Read butterfly, fs, 1.08 V, 85 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"butterfly: nominal {1000 * nominal:.1f} mV, worst {1000 * worst:.1f} mV ({worst_run.name})")


# ------------------------------------------------------------------------------
# Bitline and Q waveforms
# ------------------------------------------------------------------------------

def wave_deck(text, output):
    lines = text.split("\n")
    tran = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    run = [index for index, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(tran) != 1 or len(run) != 1:
        raise DataError("the deck must hold exactly one .tran line and one run command")
    lines[run[0] + 1:run[0] + 1] = ["set wr_singlescale", "set wr_vecnames",
                                    f"wrdata {output} " + " ".join(WAVE_VECTORS)]
    lines.insert(tran[0], ".save " + " ".join(WAVE_VECTORS))
    return "\n".join(lines)


def start_up_folder(folder):
    """The spice/ folder of the signoff output that holds a run, with ngspice's start-up file."""
    for parent in Path(folder).resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise DataError(f"{folder}: no signoff output folder with spice/.spiceinit above it")


def rerun_with_waves(folder):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DataError(f"{folder}: no run.sp")
    written = folder / "waves.txt"
    if written.is_file() and written.stat().st_mtime > deck.stat().st_mtime:
        print(f"waves: {written} is newer than run.sp and is read again")
        return written
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up_folder(folder)))
    waves = folder / "waves.sp"
    waves.write_text(wave_deck(deck.read_text(), "waves.txt"))
    result = subprocess.run(["ngspice", "-b", waves.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "waves.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(f"{folder}: ngspice failed on waves.sp, see waves.log")
    return folder / "waves.txt"


def waves(run_folder, out):
    table = read_table(rerun_with_waves(run_folder), ["time"] + list(WAVE_VECTORS))
    time = table[:, 0] * 1e9
    window = (time >= READ_WINDOW_NS[0]) & (time <= READ_WINDOW_NS[1])
    if not window.any():
        raise DataError(f"{run_folder}: the waveforms do not reach {READ_WINDOW_NS[0]} ns")
    column = {name: table[window, index + 1] for index, name in enumerate(WAVE_VECTORS)}
    time = time[window]

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True)
    for name, label in (("v(clk)", "CLK"), ("v(pre_b)", "PRE_B"), ("v(wl15)", "WL15"),
                        ("v(sae)", "SAE"), ("v(q0)", "Q0")):
        upper.plot(time, column[name], label=label)
    upper.set_ylabel("V")
    upper.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(time, column["v(bl0)"], label="BL0")
    lower.plot(time, column["v(blb0)"], label="BLB0")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    lower.grid(alpha=0.3)
    upper.set_title(f"Second read of row 15, every Q toggling, {Path(run_folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"waves: {len(time)} points from {run_folder}")


# ------------------------------------------------------------------------------
# Shmoo
# ------------------------------------------------------------------------------

ERRORS = re.compile(r"^\s*errors\s*=\s*(\d+)\s*$", re.M)
POINT = re.compile(r"^(tt|ss|ff|sf|fs)_vdd_([0-9.]+)$")


def shmoo_points(folders):
    points = {}
    for folder in folders:
        runs = [path for path in Path(folder).iterdir() if path.is_dir()] if Path(folder).is_dir() else []
        if not runs:
            raise DataError(f"{folder}: no pattern run folders")
        for run in runs:
            match = POINT.match(run.name)
            if not match:
                raise DataError(f"{run}: folder name is not CORNER_vdd_VOLTS")
            log = run / "post.log"
            found = ERRORS.findall(log.read_text()) if log.is_file() else []
            # a run that printed no error count stands as a point without a result
            points[(match.group(1), float(match.group(2)))] = int(found[-1]) if found else None
    return points


def shmoo(out, folders):
    points = shmoo_points(folders)
    supplies = sorted({vdd for _corner, vdd in points})
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.6, 2.8))
    for row, corner in enumerate(CORNERS):
        for column, vdd in enumerate(supplies):
            if (corner, vdd) not in points:
                continue
            errors = points[(corner, vdd)]
            colour = "tab:gray" if errors is None else ("tab:green" if errors == 0 else "tab:red")
            text = "no result" if errors is None else ("pass" if errors == 0 else f"{errors} err")
            axes.add_patch(plt.Rectangle((column - 0.45, row - 0.4), 0.9, 0.8, color=colour, alpha=0.6))
            axes.text(column, row, text, ha="center", va="center", fontsize=7)
    axes.set_xticks(range(len(supplies)), [f"{vdd:.2f}" for vdd in supplies])
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(supplies) - 0.4)
    axes.set_ylim(len(CORNERS) - 0.5, -0.5)
    axes.set_xlabel("VDD (V)")
    axes.set_title("Pattern errors, 96 accesses at 100 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    for (corner, vdd), errors in sorted(points.items()):
        print(f"shmoo: {corner} {vdd:.2f} V errors {errors if errors is not None else 'no count'}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "butterfly":
            butterfly(argv[1], argv[2], argv[3])
        elif len(argv) == 3 and argv[0] == "waves":
            waves(argv[1], argv[2])
        elif len(argv) >= 3 and argv[0] == "shmoo":
            shmoo(argv[1], argv[2:])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (DataError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
