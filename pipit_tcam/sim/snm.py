"""Read static noise margin of 6T latches from butterfly curves.

``{tag}_a.txt`` holds the forced node A and the measured node B of one latch, and
``{tag}_b.txt`` the forced B and the measured A, as ngspice ``wrdata`` writes them.
The curves are rotated into w = A - B and s = A + B, where both are single valued, and
the largest square of a lobe has the side |s1(w) - s2(w)| / 2. The sign of s1 - s2 tells
the lobes apart: it turns positive at a stable crossing and negative at the metastable
one. A latch with no metastable crossing is not bistable, and its missing lobe is 0 V.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 10

# gaps below 1 uV count as touching, so that rounding in the printed curves
# cannot fake an extra crossing where the two curves run together
TOUCH_TOLERANCE = 1e-6

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NONFINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class SnmError(Exception):
    """A butterfly curve is missing, unreadable or not usable."""


def _parse_token(token):
    if _NUMBER.fullmatch(token) or _NONFINITE.fullmatch(token):
        return float(token)
    return None


def load_curve(path):
    """Read a two-column wrdata file and return its columns as arrays."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise SnmError(f"{path}: file not found") from None
    except OSError as error:
        raise SnmError(f"{path}: cannot be read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_parse_token(token) for token in tokens]
        if None in values:
            raise SnmError(f"{path}, line {number}: not a row of numbers: {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise SnmError(
                f"{path}, line {number}: row of {len(values)} where the first row has {len(rows[0])}"
            )
        if not rows and len(values) != 2:
            raise SnmError(f"{path}, line {number}: row of {len(values)} numbers, expected 2")
        if not all(math.isfinite(value) for value in values):
            raise SnmError(f"{path}, line {number}: value is not finite: {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise SnmError(f"{path}: file is empty")
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")

    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


def _check_curve(curve, name):
    try:
        x, y = (np.asarray(column, dtype=float) for column in curve)
    except (TypeError, ValueError):
        raise SnmError(f"{name}: expected two numeric columns") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise SnmError(f"{name}: columns must be one-dimensional and of equal length")
    if x.size < 2:
        raise SnmError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SnmError(f"{name}: contains a value that is not finite")
    return x, y


def _rotate(forced, measured, forced_is_a, name):
    order = np.argsort(forced, kind="stable")
    forced = forced[order]
    measured = measured[order]
    if np.any(np.diff(forced) <= 0):
        raise SnmError(f"{name}: the swept column repeats a value")

    a, b = (forced, measured) if forced_is_a else (measured, forced)
    w = a - b
    s = a + b

    # w follows the sweep only while the curve's slope stays below 1
    step = np.diff(w) if forced_is_a else -np.diff(w)
    if np.any(step <= 0):
        raise SnmError(f"{name}: slope of 1 or more, not an inverter transfer curve")
    if forced_is_a:
        return w, s
    return w[::-1], s[::-1]


def _sign_runs(gap):
    # (sign, largest |gap|) per stretch of one sign
    runs = []
    for value in gap:
        if abs(value) <= TOUCH_TOLERANCE:
            continue
        sign = 1 if value > 0 else -1
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(value))
        else:
            runs.append([sign, abs(value)])
    return runs


def butterfly_lobes(curve_ab, curve_ba):
    """Return the square side of each butterfly lobe, in volts.

    curve_ab holds the (A, B) columns of the A-forced sweep and curve_ba the
    (B, A) columns of the B-forced sweep. Lobe 1 lies on the A-low side of
    the metastable crossing and lobe 2 on the A-high side. A lobe that does
    not exist because the cell is not bistable is returned as 0.0.
    """
    forced_a, measured_b = _check_curve(curve_ab, "curve B = f(A)")
    forced_b, measured_a = _check_curve(curve_ba, "curve A = g(B)")

    w1, s1 = _rotate(forced_a, measured_b, True, "curve B = f(A)")
    w2, s2 = _rotate(forced_b, measured_a, False, "curve A = g(B)")

    low = max(w1[0], w2[0])
    high = min(w1[-1], w2[-1])
    if high <= low:
        raise SnmError("the two curves share no range of A - B")

    grid = np.union1d(w1, w2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, w1, s1) - np.interp(grid, w2, s2)
    runs = _sign_runs(gap)

    metastable = [
        index for index in range(len(runs) - 1) if runs[index][0] > 0 and runs[index + 1][0] < 0
    ]
    if len(metastable) > 1:
        raise SnmError(f"{len(metastable)} metastable crossings, expected one")
    if metastable:
        index = metastable[0]
        return float(runs[index][1] / 2), float(runs[index + 1][1] / 2)

    # not bistable
    if not runs:
        return 0.0, 0.0
    sign, peak = max(runs, key=lambda run: run[1])
    if sign > 0:
        return float(peak / 2), 0.0
    return 0.0, float(peak / 2)


def cell_snm(folder, tag):
    """Return the lesser lobe of one cell, in volts."""
    folder = Path(folder)
    curve_ab = load_curve(folder / f"{tag}_a.txt")
    curve_ba = load_curve(folder / f"{tag}_b.txt")
    try:
        return min(butterfly_lobes(curve_ab, curve_ba))
    except SnmError as error:
        raise SnmError(f"cell {tag} in {folder}: {error}") from None


def read_snm(folder, tags):
    """Return the least lobe over every listed cell, in volts."""
    tags = list(tags)
    if not tags:
        raise SnmError("no cells listed")
    return min(cell_snm(folder, tag) for tag in tags)


def main(argv=None):
    """Print ``read_snm_mv = <value>`` for the listed cells and return 0.

    The run folder is --dir, or SIGNOFF_DIR when --dir is not given. On any
    SnmError the message goes to standard error, no figure is printed and
    the return value is 1.
    """
    parser = argparse.ArgumentParser(
        prog="python3 -m pipit_tcam.snm",
        description="Report the read SNM over a set of cells, in millivolts.",
    )
    parser.add_argument("--dir", help="run folder with the curves (default: $SIGNOFF_DIR)")
    parser.add_argument("tags", nargs="+", metavar="TAG", help="cell tag; reads TAG_a.txt and TAG_b.txt")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SnmError("no run folder: give --dir or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise SnmError(f"{folder}: run folder not found")
        value = read_snm(folder, arguments.tags)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
