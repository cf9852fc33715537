#!/usr/bin/env python3
"""Static noise margins and write trip of the bitcell from the curves that bench/snm.sp writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 21
SPACING_TOLERANCE = 0.05


class CurveError(Exception):
    pass


def read_table(path, first_name, columns):
    """Header and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: can't be read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")

    names = lines[0].split()
    if len(names) != columns or names[0] != first_name:
        raise CurveError(f"{path}: header {lines[0].strip()!r} is not {first_name} and {columns - 1} vectors")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise CurveError(f"{path}: line {number} has {len(words)} columns, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric") from None
        if not all(map(math.isfinite, row)):
            raise CurveError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    return names, np.array(rows)


def check_sweep(path, sweep):
    step = (sweep[-1] - sweep[0]) / (len(sweep) - 1)
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - 1) > 1e-6:
        raise CurveError(f"{path}: sweep runs from {sweep[0]:g} to {sweep[-1]:g}, not 0 to 1 (truncated?)")
    if np.any(np.abs(np.diff(sweep) - step) > SPACING_TOLERANCE * step):
        raise CurveError(f"{path}: sweep steps are uneven (rows missing?)")


def curve(path, q, qb, inverter=True):
    """One half of a butterfly as (kind, q, qb), kind being 'q' or 'qb' for the forced node.

    Under a write bias one side is held down by its bitline, so only a read or hold curve must swing."""
    rising_q, rising_qb = np.all(np.diff(q) > 0), np.all(np.diff(qb) > 0)
    if rising_q == rising_qb:
        raise CurveError(f"{path}: neither Q nor QB alone follows the sweep")
    kind = "q" if rising_q else "qb"
    forced, output = (q, qb) if kind == "q" else (qb, q)
    if inverter and not output[0] > output[-1] + 0.5 * (forced[-1] - forced[0]):
        raise CurveError(f"{path}: the free node does not swing like an inverter output")
    return kind, q, qb


def load_curve(path):
    """The sweep runs from 0 to 1 in equal steps, so a file that stops short is caught here."""
    names, table = read_table(path, "v-sweep", 3)
    if not (names[1].lower().endswith("q)") and names[2].lower().endswith("qb)")):
        raise CurveError(f"{path}: columns {names[1]} {names[2]} are not Q and QB")
    sweep, q, qb = table.T
    check_sweep(path, sweep)
    return curve(path, q, qb)


def load_family(path):
    """Curves of one forced node at a series of BL levels, from a two-level sweep, as {BL: curve}."""
    names, table = read_table(path, "v-sweep", 4)
    if not (names[1].lower() == "v(bl)" and names[2].lower().endswith("q)") and names[3].lower().endswith("qb)")):
        raise CurveError(f"{path}: columns {' '.join(names[1:])} are not v(bl), Q and QB")
    sweep, bitline, q, qb = table.T
    starts = np.where(np.abs(sweep) < 1e-9)[0]
    if not len(starts) or starts[0] != 0:
        raise CurveError(f"{path}: the sweep does not start at 0")
    length = starts[1] if len(starts) > 1 else len(sweep)
    if len(sweep) != length * len(starts) or np.any(np.diff(starts) != length):
        raise CurveError(f"{path}: {len(sweep)} rows do not make whole sweeps of {length} (truncated?)")

    family = {}
    for first in starts:
        block = slice(first, first + length)
        check_sweep(path, sweep[block])
        if np.ptp(bitline[block]) > 1e-6:
            raise CurveError(f"{path}: BL moves within one sweep")
        family[bitline[first]] = curve(path, q[block], qb[block], inverter=False)
    levels = sorted(family)
    if levels[0] > 1e-6:
        raise CurveError(f"{path}: BL never reaches 0 V (truncated?)")
    return family


def rotated(q, qb):
    """Points on the diagonal axes: u across the square's diagonal, d along it, both sorted by u."""
    u = (qb - q) / math.sqrt(2)
    d = (q + qb) / math.sqrt(2)
    order = np.argsort(u)
    u, d = u[order], d[order]
    if np.any(np.diff(u) <= 0):
        raise CurveError("a curve turns back on itself in the rotated frame")
    return u, d


def butterfly(first, second):
    """Side of the largest square in each lobe (volts), as (lobe with Q low, lobe with Q high).

    A cell with no metastable point has no lobes and reads 0 for both. The curves may come in either order."""
    curves = {first[0]: first[1:], second[0]: second[1:]}
    if len(curves) != 2:
        raise CurveError("both curves force the same node")
    forced_q, forced_qb = rotated(*curves["q"]), rotated(*curves["qb"])

    low, high = max(forced_q[0][0], forced_qb[0][0]), min(forced_q[0][-1], forced_qb[0][-1])
    if high <= low:
        raise CurveError("the curves do not overlap")
    u = np.union1d(forced_q[0], forced_qb[0])
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, *forced_q) - np.interp(u, *forced_qb)

    # The gap rises through zero at a metastable point and falls at a stable one. A cell with a
    # weak read can hold a third stable point in the middle, so each data state's lobe reaches
    # only to the metastable point nearest to it.
    positive = gap >= 0
    changes = np.where(positive[:-1] != positive[1:])[0]
    rising = changes[positive[changes + 1]]
    falling = changes[~positive[changes + 1]]
    if not len(rising):
        return 0.0, 0.0

    # u grows with QB - Q, so the first lobe holds Q high and the last one Q low
    first, last = rising[0], rising[-1]
    before = falling[falling < first]
    after = falling[falling > last]
    start = before[-1] + 1 if len(before) else 0
    stop = after[0] + 1 if len(after) else len(u)
    q_high = -gap[start : first + 1].min()
    q_low = gap[last + 1 : stop].max()

    # The gap in d is the square's diagonal, and the side is that over root 2
    return max(q_low, 0.0) / math.sqrt(2), max(q_high, 0.0) / math.sqrt(2)


def snm(first_path, second_path):
    return min(butterfly(load_curve(first_path), load_curve(second_path)))


def write_trip(first_path, second_path):
    """Highest BL level at which the state with Q high is gone, or None if the cell holds it down to 0 V.

    The figure is the midpoint between the last level that still holds the state and the first that
    does not, so it is good to half a BL step."""
    first, second = load_family(first_path), load_family(second_path)
    if sorted(first) != sorted(second):
        raise CurveError(f"{first_path}, {second_path}: the BL levels differ")
    levels = sorted(first, reverse=True)
    held = [butterfly(first[level], second[level])[1] > 0 for level in levels]
    if not held[0]:
        raise CurveError(f"{first_path}: the cell loses Q high with BL at VDD, so it has no read margin")
    for index in range(1, len(levels)):
        if not held[index]:
            return (levels[index - 1] + levels[index]) / 2
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(args.dir)

    try:
        read = snm(folder / "read_q.dat", folder / "read_qb.dat")
        hold = snm(folder / "hold_q.dat", folder / "hold_qb.dat")
        trip = write_trip(folder / "write_q.dat", folder / "write_qb.dat")
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"read_snm_mv = {read * 1e3:.2f}")
    print(f"hold_snm_mv = {hold * 1e3:.2f}")
    if trip is None:
        print("snm.py: the cell did not flip with BL at 0 V, so it can't be written", file=sys.stderr)
        return 1
    print(f"write_trip_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
