"""Post of the loaded_centre bench: the buffer-loaded bridge centre at the corner's supply and at
both ends, its change between the ends in ppm, and at the corner's supply its pull from the centre of
the bridge alone in ppm."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

SUPPLIES = ("corner", "low", "high")
TABLES = SUPPLIES + ("alone",)


def centre(path):
    """Centre from a wrdata table of frequency and phase; a garbled or short table fails."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.shape[1] < 2:
        raise measure.MeasureError(f"{path}: needs a frequency and a phase column")
    return measure.phase_zero(table[:, 0], table[:, 1])


def main(folder):
    found = {name: centre(Path(folder) / f"centre_{name}.txt") for name in TABLES}
    for name, hertz in found.items():
        print(f"f_{name}_khz = {hertz * 1e-3:.4f}")
    print(f"shift_ppm = {(found['high'] / found['low'] - 1) * 1e6:.1f}")
    print(f"pull_ppm = {(found['corner'] / found['alone'] - 1) * 1e6:.1f}")


if __name__ == "__main__":
    spicerun.guarded(main, "loaded centre post", os.environ.get("SIGNOFF_DIR", "."))
