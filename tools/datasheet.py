"""Datasheet curves from the model bench's run folders.

Usage: python3 tools/datasheet.py MODEL_RUNS OUT_FOLDER

MODEL_RUNS holds one folder a corner and sample (tt, tt_sample_1, ..., slow, fast, ...), as
signoff leaves them under build/signoff/cistherm/spec/model. The curves are written as PNG
files into OUT_FOLDER.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = {"tt": ("tt, 1.2 V", "tab:green"), "slow": ("ss, 1.08 V", "tab:blue"),
           "fast": ("ff, 1.32 V", "tab:red")}
CORNER_C = {"tt": 27, "slow": -40, "fast": 125}
LIMIT_C = 2.0
RUN = re.compile(r"^(tt|slow|fast)(?:_sample_(\d+))?$")


def runs(folder):
    """Return (corner, sample or None, path) for every run folder, nominal runs first."""
    found = []
    for name in sorted(os.listdir(folder)):
        match = RUN.match(name)
        if match and os.path.isdir(os.path.join(folder, name)):
            sample = int(match[2]) if match[2] else None
            found.append((match[1], sample, os.path.join(folder, name)))
    if not found:
        sys.exit(f"error: {folder} holds no model run folders")
    return sorted(found, key=lambda run: (run[1] is not None, run[0], run[1] or 0))


def table(path):
    """Return the columns of a file with one header line of names."""
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing; the run did not finish")
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        sys.exit(f"error: {path} is garbled")
    return {name: values[:, index] for index, name in enumerate(names)}


def legend_once(corner, labelled):
    label = None if corner in labelled else CORNERS[corner][0]
    labelled.add(corner)
    return label


def temperature_curves(all_runs, column, ylabel, path, limits=()):
    """Plot one column of errors.dat against temperature, every corner and sample."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    labelled = set()
    for corner, sample, folder in all_runs:
        errors = table(os.path.join(folder, "errors.dat"))
        axis.plot(errors["temperature"], errors[column], color=CORNERS[corner][1],
                  linewidth=1.6 if sample is None else 0.6, alpha=1.0 if sample is None else 0.6,
                  label=legend_once(corner, labelled))
    for level in limits:
        axis.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel(ylabel)
    axis.set_xlim(-40, 125)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def noise_curves(all_runs, path):
    """Plot the element's noise density of Vptat - mu*Vref at each nominal corner."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for corner, sample, folder in all_runs:
        if sample is not None:
            continue
        noise = table(os.path.join(folder, "element_noise.dat"))
        axis.loglog(noise["frequency"], noise["onoise_spectrum"] * 1e9, color=CORNERS[corner][1],
                    label=f"{CORNERS[corner][0]}, {CORNER_C[corner]} °C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise of Vptat − μ·Vref (nV/√Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    all_runs = runs(argv[1])
    os.makedirs(argv[2], exist_ok=True)
    print(f"read {len(all_runs)} model runs from {argv[1]}")
    temperature_curves(all_runs, "error_c", "reading error after trim (°C)",
                       os.path.join(argv[2], "datasheet_error.png"), (-LIMIT_C, LIMIT_C))
    temperature_curves(all_runs, "mu", "μ = Vptat / Vref", os.path.join(argv[2], "datasheet_ratio.png"))
    noise_curves(all_runs, os.path.join(argv[2], "datasheet_noise.png"))


if __name__ == "__main__":
    main(sys.argv)
