#!/usr/bin/env python3
"""Fit the curvature constant of the reading to one temperature sweep.

Usage: python3 tools/fit_curvature.py TEMPERATURE_DAT

The sweep must come from the element at the typical corner with nominal devices. The
kappa that gives the smallest residual_c is written to python/cistherm/curvature.py.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from cistherm import element  # noqa: E402
from cistherm.waves import WaveError  # noqa: E402

OUTPUT = ROOT / "python" / "cistherm" / "curvature.py"
COARSE = np.linspace(-5.0, 5.0, 10001)
FINE_POINTS = 4001


def fit(sweep, coarse=COARSE):
    """Return the minimax kappa and the residual it leaves, in degC."""
    residual = element.residual_c(sweep, coarse)
    best = int(np.argmin(residual))
    if not np.isfinite(residual[best]):
        raise WaveError("no kappa in the scanned range gives a finite trim gain")
    if best in (0, coarse.size - 1):
        raise WaveError(f"the best kappa lies at the edge of the scan, {coarse[best]:g}")

    # refine over the two coarse steps either side
    step = coarse[1] - coarse[0]
    fine = np.linspace(coarse[best] - 2 * step, coarse[best] + 2 * step, FINE_POINTS)
    residual = element.residual_c(sweep, fine)
    best = int(np.argmin(residual))
    return float(fine[best]), float(residual[best])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    path = argv[1]
    try:
        sweep = element.read_sweep(path)
        kappa, _ = fit(sweep)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Round before reporting, so that the residual printed is the one the module will see.
    kappa = float(f"{kappa:.6f}")
    residual = float(element.residual_c(sweep, kappa))
    low, high = sweep.temperature.min(), sweep.temperature.max()
    OUTPUT.write_text(
        f'"""Written by tools/fit_curvature.py from {path} ({low:g} to {high:g} degC)."""\n'
        f"\nKAPPA = {kappa:.6f}\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}", flush=True)
    print(f"kappa = {kappa:.6f}", flush=True)
    print(f"residual_c = {residual:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
