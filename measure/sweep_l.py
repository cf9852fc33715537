#!/usr/bin/env python3
"""Sweep of the bitcell: NMOS gate length, and the pull-up against the pass width, with read SNM, development, leakage and the write at fs_cold."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import snm

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
LENGTHS = [0.25, 0.35, 0.5, 0.75, 1.0, 1.5]
TARGET_READ = 6e-9            # the 4 nA floor at fs_cold with 50% margin
TRIAL_WIDTH = 8.0
DIFFUSION = 0.29              # contacted diffusion length of every device in the cell
PULL_UPS = [(1.0, 0.17, 1), (1.0, 0.18, 1), (1.0, 0.19, 2), (0.75, 0.19, 2), (1.0, 0.2, 2)]   # W, L and fingers a side
PASS_WIDTHS = [6.0, 6.5, 7.0, 8.0]
WIRE_CAP = 10e-15             # estimated bitline wire, as in spice/sram_array.spice
UNSELECTED = 15
ROWS = 16
SELECTED = 5
RAMP = (1e-6, 2e-6, 0.1)      # start, end and fall of the BL ramp that measures a drain load
FORCE_GAIN = 1                # siemens, as in bench/snm.sp
SAMPLES = 20
SEED = 11
COLUMNS_PER_DECK = 8
VIO = 1.6                     # the logic supply at fs_cold
CLOCK_RISE = 600e-9           # CLK rise in the write deck, after one precharge phase
WRITE_START = 20e-9           # WDEN and the wordline rise together this long after CLK
EDGE = 10e-9

CORNERS = {
    "tt": ("tt", 0.45, 27),
    "sf_cold": ("sf", 0.45, 0),
    "sf_hot": ("sf", 0.45, 70),
    "fs_cold": ("fs", 0.45, 0),
    "ff_hot": ("ff", 0.55, 70),
}
SNM_CORNERS = ("tt", "sf_cold", "sf_hot", "fs_cold")


class SweepError(Exception):
    pass


# CELL VARIANTS

def cell_text():
    text = (ROOT / "spice" / "bitcell.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+bitcell\b.*?^\.ends\b.*?$", text)
    if not body:
        raise SweepError("spice/bitcell.spice holds no subcircuit bitcell")
    return body[0]


def sized(line, width, length, shared_drain=False):
    """A device line at a new W and L. A shared drain carries half the area and perimeter."""
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    drain = (area / 2, perimeter / 2) if shared_drain else (area, perimeter)
    for key, value in (("w", width), ("l", length), ("ad", drain[0]), ("as", area), ("pd", drain[1]), ("ps", perimeter)):
        line, count = re.subn(rf"(?i)(\s{key}=)[^\s$]+", rf"\g<1>{value:.4g}", line)
        if count != 1:
            raise SweepError(f"device line without exactly one {key}=: {line.strip()}")
    return line


def variant(name, pass_size, pull_down, pull_up=None):
    """The cell with new pass and pull-down sizes, and new pull-ups as (W, L, fingers a side) if given."""
    lines, sides = [], {}
    for line in cell_text().splitlines():
        if re.match(r"(?i)\s*xna", line):
            line = sized(line, *pass_size, shared_drain=True)
        elif re.match(r"(?i)\s*xnd", line):
            line = sized(line, *pull_down)
        elif pull_up and re.match(r"(?i)\s*xpu", line):
            side = re.match(r"(?i)\s*xpu(\d)", line)
            if not side:
                raise SweepError(f"pull-up without a side digit: {line.strip()}")
            if side[1] not in sides:
                width, length, fingers = pull_up
                sides[side[1]] = True
                base = sized(re.sub(r"\s*\$.*", "", line), width, length)
                lines += [re.sub(r"(?i)^(\s*xpu\d)\S*", rf"\g<1>f{finger}", base) for finger in range(fingers)]
            continue
        lines.append(line)
    if pull_up and sorted(sides) != ["0", "1"]:
        raise SweepError("spice/bitcell.spice needs pull-ups named xpu0 and xpu1")
    return re.sub(r"(?i)^\.subckt\s+bitcell\b", f".subckt {name}", "\n".join(lines), count=1)


def drawn_sizes():
    sizes = {}
    for role, pattern in (("pass", r"xna"), ("pull_down", r"xnd"), ("pull_up", r"xpu0")):
        found = re.findall(rf"(?im)^\s*{pattern}\S*\s.*?\sw=(\S+)\s+l=(\S+)", cell_text())
        if not found:
            raise SweepError(f"no {role} device in spice/bitcell.spice")
        sizes[role] = (float(found[0][0]), float(found[0][1]))
        if role == "pull_up":
            sizes[role] += (len(found),)
    return sizes


# DECKS

def deck(corner, cells, mismatch=False, periphery=False):
    """One deck for every cell: butterfly, read current, leakage, drain load and a write with BL forced to 0."""
    process, vdd, temp = CORNERS[corner]
    copies = SAMPLES if mismatch else 1
    lines = [f"* bitcell sweep at {corner}", f".lib {LIBRARY} {process}{'_mm' if mismatch else ''}",
             f".temp {temp}", f".param vdd={vdd}", f".option seed={SEED}",
             "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
             "bwl wl 0 v=v(wordline)*{vdd}", "vwordline wordline 0 dc 1",
             "vsweep sweep 0 0", "vforceq forceq 0 1", "vforceqb forceqb 0 0",
             "vwrite blw 0 pwl(0 {vdd} 100n {vdd} 101n 0)", "vwrite_wl wlw 0 pwl(0 0 100n 0 101n {vdd})"]
    start, end, fall = RAMP
    ramp = f"pwl(0 {{vdd}} {start} {{vdd}} {end} {{vdd-{fall}}})"
    nodes, currents, states = [], [], []
    for index, (name, text) in enumerate(cells):
        lines.append(text)
        for copy in range(copies):
            instance = f"xs{index}_{copy}"
            lines += [f"{instance} bl blb wl vdd 0 {name}",
                      f"bfq{index}_{copy} 0 {instance}.q i=v(forceq)*{FORCE_GAIN}*(v(sweep)*{{vdd}}-v({instance}.q))",
                      f"bfqb{index}_{copy} 0 {instance}.qb i=v(forceqb)*{FORCE_GAIN}*(v(sweep)*{{vdd}}-v({instance}.qb))"]
            nodes += [f"v({instance}.q)", f"v({instance}.qb)"]
        if mismatch:
            continue
        lines += [f"vread{index} read{index} 0 {{vdd}}", f"xr{index} read{index} blb wl vdd 0 {name}",
                  f"vleak{index} leak{index} 0 {{vdd}}", f"vleakb{index} leakb{index} 0 {{vdd}}",
                  f"vsupply{index} supply{index} 0 {{vdd}}", f"xl{index} leak{index} leakb{index} 0 supply{index} 0 {name}",
                  f"xw{index} blw blb wlw vdd 0 {name}",
                  f"vload{index} load{index} 0 {ramp}",
                  f"xc{index} load{index} blb 0 vdd 0 {name}"]
        states += [f"v(xr{index}.q)=0", f"v(xr{index}.qb)={{vdd}}", f"v(xl{index}.q)=0", f"v(xl{index}.qb)={{vdd}}",
                   f"v(xw{index}.q)={{vdd}}", f"v(xw{index}.qb)=0", f"v(xc{index}.q)={{vdd}}", f"v(xc{index}.qb)=0"]
        currents += [f"i(vread{index})", f"i(vleak{index})", f"i(vleakb{index})", f"i(vsupply{index})",
                     f"v(xw{index}.q)", f"v(xw{index}.qb)", f"i(vload{index})"]
    if periphery:
        # Both blocks sit in their read state: WDEN low with the CLK footer on, and the precharge off.
        lines += [f".include {ROOT / 'spice' / 'write_driver.spice'}", f".include {ROOT / 'spice' / 'precharge.spice'}",
                  f"vio vio 0 {VIO}", f"vdriver driver 0 {ramp}", f"vprecharge precharge 0 {ramp}",
                  "xdriver driver blb 0 0 0 vio vio vdd vdd 0 write_driver", "xprecharge precharge blb vio vdd precharge"]
        currents += ["i(vdriver)", "i(vprecharge)"]
    if states:
        lines.append(".ic " + " ".join(states))

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes),
               "dc vsweep 0 1 0.005", "wrdata read_q.dat " + " ".join(nodes),
               "alter vforceq dc=0", "alter vforceqb dc=1",
               "dc vsweep 0 1 0.005", "wrdata read_qb.dat " + " ".join(nodes)]
    if currents:
        # The butterfly cells stay forced to Q = 0 through the transient, so none of them floats.
        control += ["alter vforceqb dc=0", "alter vforceq dc=1", "save " + " ".join(currents), "tran 5n 3u", "linearize",
                    "wrdata tran.dat " + " ".join(currents)]
    return "\n".join(lines + control + [".endc", ".end", ""])


def column_deck(cells):
    """A write of 0 at fs_cold into one cell of a whole column per cell: 16 cells, wire, precharge,
    sense amplifier and the write driver, with WDEN and the wordline rising together."""
    process, vdd, temp = CORNERS["fs_cold"]
    rise = CLOCK_RISE + WRITE_START
    lines = [f"* column writes at fs_cold", f".lib {LIBRARY} {process}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in ("write_driver", "precharge", "sense_amp")]
    lines += ["vdd vdd 0 {vdd}", "vzero zero 0 0",
              f"vclk clk 0 pwl(0 0 {CLOCK_RISE} 0 {CLOCK_RISE + 5e-9} {VIO})",
              f"vlatch latch 0 pwl(0 {{vdd}} {CLOCK_RISE - 40e-9} {{vdd}} {CLOCK_RISE - 30e-9} 0)",
              f"vwden wden 0 pwl(0 0 {rise} 0 {rise + EDGE} {{vdd}})",
              f"vselect select 0 pwl(0 0 {rise} 0 {rise + EDGE} {{vdd}})"]
    states, saved = [], ["v(select)", "v(wden)"]
    for index, (name, text) in enumerate(cells):
        bl, blb = f"bl{index}", f"blb{index}"
        lines += [text, f"cbl{index} {bl} 0 {WIRE_CAP}", f"cblb{index} {blb} 0 {WIRE_CAP}",
                  f"xpre{index} {bl} {blb} clk vdd precharge",
                  f"xwrite{index} {bl} {blb} zero latch wden clk clk vdd vdd 0 write_driver",
                  f"xsense{index} {bl} {blb} zero zero sensed{index} vdd 0 sense_amp"]
        for row in range(ROWS):
            cell = f"xm{index}_{row}"
            lines.append(f"{cell} {bl} {blb} {'select' if row == SELECTED else 'zero'} vdd 0 {name}")
            high = row == SELECTED or row % 2
            states += [f"v({cell}.q)={{vdd}}" if high else f"v({cell}.q)=0", f"v({cell}.qb)=0" if high else f"v({cell}.qb)={{vdd}}"]
        states += [f"v({bl})={{vdd}}", f"v({blb})={{vdd}}"]
        saved += [f"v({bl})", f"v(xm{index}_{SELECTED}.q)", f"v(xm{index}_{SELECTED}.qb)"]
    lines.append(".ic " + " ".join(states))
    control = [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(saved), "tran 2n 3u", "linearize", "wrdata column.dat " + " ".join(saved)]
    return "\n".join(lines + control + [".endc", ".end", ""])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", done.stdout + done.stderr):
        raise SweepError(f"ngspice failed in {folder}, see run.log")


def table(path, first, columns=None):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path} can't be read ({error})") from None
    if not lines or lines[0].split()[0] != first:
        raise SweepError(f"{path} has no {first} column")
    width = len(lines[0].split())
    if columns is not None and width != columns:
        raise SweepError(f"{path} has {width} columns, not {columns}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != width for row in rows):
        raise SweepError(f"{path} is truncated")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SweepError(f"{path} is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds a value that is not finite")
    return data


# FIGURES

def crossing(time, falling, rising, after):
    """First time after `after` at which `falling` has dropped below `rising`, or None."""
    time, falling, rising = (np.asarray(values, dtype=float) for values in (time, falling, rising))
    if not (len(time) == len(falling) == len(rising)) or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SweepError("a waveform is garbled: time must rise and every vector must have its length")
    below = np.where((time > after) & (falling < rising))[0]
    if not len(below):
        return None
    index = below[0]
    if index == 0 or time[index - 1] <= after:
        return time[index]
    # interpolate between the last sample above and the first below
    gap_before = falling[index - 1] - rising[index - 1]
    gap_after = falling[index] - rising[index]
    return time[index - 1] + (time[index] - time[index - 1]) * gap_before / (gap_before - gap_after)


def ramp_capacitance(time, current, ramp=RAMP):
    """Capacitance that draws `current` (into the node) while the node falls by the ramp, less the still current."""
    start, end, fall = ramp
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    still = (time > start / 2) & (time < start)
    falling = (time > start + 0.1 * (end - start)) & (time < end - 0.1 * (end - start))
    if not still.any() or not falling.any():
        raise SweepError("the ramp is not covered by the transient")
    # A falling node gives up charge, so the current into it is negative while it ramps.
    return -(current[falling].mean() - current[still].mean()) * (end - start) / fall


def development(parts, read):
    """Time per volt of split for a bitline of the given capacitances discharged by the read current."""
    if read <= 0:
        raise SweepError(f"read current {read:g} A is not positive")
    return sum(parts) / read


def read_snm(folder, count, copies=1):
    forced_q, forced_qb = table(folder / "read_q.dat", "v-sweep"), table(folder / "read_qb.dat", "v-sweep")
    margins = []
    for index in range(count):
        samples = []
        for copy in range(copies):
            column = 1 + 2 * (index * copies + copy)
            first = snm.curve(folder, forced_q[:, column], forced_q[:, column + 1])
            second = snm.curve(folder, forced_qb[:, column], forced_qb[:, column + 1])
            samples.append(min(snm.butterfly(first, second)))
        margins.append(samples)
    return margins


def currents(folder, count, periphery=False):
    data = table(folder / "tran.dat", "time", 1 + 7 * count + (2 if periphery else 0))
    time = data[:, 0]
    window = (time > 2e-6) & (time < 3e-6)
    figures = []
    for index in range(count):
        base = 1 + 7 * index
        read, leak, leakb, supply, q, qb, load = (data[:, base + offset] for offset in range(7))
        flip = crossing(time, q, qb, 100e-9)
        figures.append({
            "read": -read[window].mean(),
            "bitline_leak": -leak[window].mean(),
            "cell_leak": -(leak + leakb + supply)[window].mean(),
            "forced_write_ns": (flip - 100e-9) * 1e9 if flip is not None else None,
            # the source current is that into the node with its sign reversed
            "drain_load": ramp_capacitance(time, -load),
        })
    if periphery:
        return figures, {"driver": ramp_capacitance(time, -data[:, -2]), "precharge": ramp_capacitance(time, -data[:, -1])}
    return figures


def column_writes(folder, count, vdd):
    data = table(folder / "column.dat", "time", 3 + 3 * count)
    time, select, wden = data[:, 0], data[:, 1], data[:, 2]
    half = np.full_like(time, vdd / 2)
    line = crossing(time, half, select, 0)
    enable = crossing(time, half, wden, 0)
    if line is None or enable is None:
        raise SweepError(f"{folder}: the wordline or WDEN never rises")
    figures = []
    for index in range(count):
        bitline, q, qb = (data[:, 3 + 3 * index + offset] for offset in range(3))
        flip = crossing(time, q, qb, line)
        low = crossing(time, bitline, np.full_like(time, 0.1 * vdd), enable)
        figures.append({"write_ns": (flip - line) * 1e9 if flip is not None else None,
                        "bitline_low_ns": (low - enable) * 1e9 if low is not None else None,
                        "window_ns": (time[-1] - line) * 1e9})
    return figures


def widths(work):
    """Pass width at each L that gives the target read current at fs_cold.

    The current is scaled from a trial cell near the final size, because narrow nfet_01v8 devices
    carry less current per um than wide ones."""
    ratio = drawn_sizes()["pull_down"][0] / drawn_sizes()["pass"][0]
    cells = [(f"trial{index}", variant(f"trial{index}", (TRIAL_WIDTH, length), (TRIAL_WIDTH * ratio, length)))
             for index, length in enumerate(LENGTHS)]
    simulate(work / "trial", deck("fs_cold", cells))
    trial = currents(work / "trial", len(LENGTHS))
    return [math.ceil(TRIAL_WIDTH * TARGET_READ / figure["read"] / 0.25) * 0.25 for figure in trial]


def sweep(work, jobs):
    drawn = drawn_sizes()
    ratio = drawn["pull_down"][0] / drawn["pass"][0]
    pass_widths = widths(work)

    # ROWS OF THE TABLE
    # Part one sets pass and pull-down to one L with the pull-ups as drawn. Part two keeps the drawn
    # lengths and sweeps the pull-up against the pass width, with the pull-down at the drawn ratio.
    sizes = [("length", (width, length), (width * ratio, length), drawn["pull_up"]) for length, width in zip(LENGTHS, pass_widths)]
    sizes += [("pull_up", (width, drawn["pass"][1]), (width * ratio, drawn["pull_down"][1]), pull_up)
              for pull_up in PULL_UPS for width in PASS_WIDTHS]
    sizes.append(("drawn", drawn["pass"], drawn["pull_down"], drawn["pull_up"]))
    cells = []
    for index, (part, pass_size, pull_down, pull_up) in enumerate(sizes):
        name = f"cell{index}"
        if part == "drawn":
            cells.append((name, re.sub(r"(?i)^\.subckt\s+bitcell\b", f".subckt {name}", cell_text(), count=1)))
        elif part == "length":
            cells.append((name, variant(name, pass_size, pull_down)))
        else:
            cells.append((name, variant(name, pass_size, pull_down, pull_up)))
    mismatched = [index for index, size in enumerate(sizes) if size[0] != "pull_up"]

    runs = {corner: (work / corner, deck(corner, cells, periphery=corner == "fs_cold")) for corner in CORNERS}
    runs["mismatch"] = (work / "mismatch", deck("tt", [cells[index] for index in mismatched], mismatch=True))
    chunks = [cells[first:first + COLUMNS_PER_DECK] for first in range(0, len(cells), COLUMNS_PER_DECK)]
    for number, chunk in enumerate(chunks):
        runs[f"columns{number}"] = (work / f"columns{number}", column_deck(chunk))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for outcome in [pool.submit(simulate, *run) for run in runs.values()]:
            outcome.result()

    snms = {corner: read_snm(work / corner, len(cells)) for corner in SNM_CORNERS}
    fs, periphery = currents(work / "fs_cold", len(cells), periphery=True)
    ff = currents(work / "ff_hot", len(cells))
    writes = [figure for number, chunk in enumerate(chunks) for figure in column_writes(work / f"columns{number}", len(chunk), CORNERS["fs_cold"][1])]
    samples = dict(zip(mismatched, read_snm(work / "mismatch", len(mismatched), SAMPLES)))
    rows = []
    for index, (part, pass_size, pull_down, pull_up) in enumerate(sizes):
        cells_load = ROWS * fs[index]["drain_load"]
        rows.append({
            "part": part, "pass": pass_size, "pull_down": pull_down, "pull_up": pull_up,
            "snm": {corner: snms[corner][index][0] for corner in SNM_CORNERS},
            "mean": float(np.mean(samples[index])) if index in samples else None,
            "sigma": float(np.std(samples[index], ddof=1)) if index in samples else None,
            "read_fs": fs[index]["read"], "cells_load": cells_load,
            "bitline": cells_load + WIRE_CAP + periphery["driver"] + periphery["precharge"],
            "ns_per_mv": development([cells_load, WIRE_CAP, periphery["driver"], periphery["precharge"]], fs[index]["read"]) * 1e6,
            "read_to_leak": ff[index]["read"] / (UNSELECTED * ff[index]["bitline_leak"]),
            "leak_256_na": ROWS * ROWS * ff[index]["cell_leak"] * 1e9,
            "write_ns": writes[index]["write_ns"], "forced_write_ns": fs[index]["forced_write_ns"],
            "bitline_low_ns": writes[index]["bitline_low_ns"], "window_ns": writes[index]["window_ns"],
        })
    return rows, periphery


# REPORT

def note(rows, periphery):
    def size(device):
        return f"{device[0]:.2f} / {device[1]:.2f}" + (f" x {device[2]}" if len(device) > 2 else "")

    def figure(value, digits=0, none="-"):
        return none if value is None else f"{value:.{digits}f}"

    def row(item, label):
        snm_mv = " | ".join(f"{item['snm'][corner] * 1e3:.1f}" for corner in SNM_CORNERS)
        mismatch = f"{item['mean'] * 1e3:.1f} / {item['sigma'] * 1e3:.1f}" if item["mean"] is not None else "-"
        late = f"over {item['window_ns']:.0f}"
        return (f"| {label} | {size(item['pass'])} | {size(item['pull_down'])} | {size(item['pull_up'])} | {snm_mv} | {mismatch} | "
                f"{item['read_fs'] * 1e9:.2f} | {item['bitline'] * 1e15:.0f} | {item['ns_per_mv']:.1f} | "
                f"{figure(item['write_ns'], none=late)} | {item['read_to_leak']:.0f} | {item['leak_256_na']:.1f} |")

    header = ("| row | pass W / L (um) | pull-down W / L (um) | pull-up W / L (um) x fingers | read SNM tt (mV) | sf_cold (mV) | "
              "sf 70 C (mV) | fs_cold (mV) | mean / sigma at tt (mV) | read current fs_cold (nA) | bitline (fF) | "
              "development fs_cold (ns/mV) | write fs_cold (ns) | read over leak, ff_hot | 256 cells ff_hot (nA) |")
    rule = "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    lengths = [item for item in rows if item["part"] == "length"]
    trade = [item for item in rows if item["part"] == "pull_up"]
    drawn = rows[-1]
    limit = 55e-3
    passing = [item for item in trade if min(item["snm"]["sf_cold"], item["snm"]["sf_hot"]) >= limit and item["leak_256_na"] <= 25
               and item["write_ns"] is not None]
    fastest = min(passing, key=lambda item: item["write_ns"], default=None)
    lines = [
        "# Sweep of cell L and pull-up",
        "",
        "This note is generated by `make sweep-l` (`python3 measure/sweep_l.py`), so edit the script rather than the note.",
        "",
        "The sweep varies the devices of spice/bitcell.spice in two parts. In the first, the pass and pull-down devices share "
        "one gate length L with the pull-ups as drawn, and at each L the pass device is widened, in steps of 0.25 um, until the "
        f"read current at fs_cold reaches {TARGET_READ * 1e9:.0f} nA. In the second, the pass and pull-down keep their drawn lengths, "
        "and the pull-up's W, L and finger count are swept against the pass width. The pull-down keeps the drawn ratio of its width "
        "to the pass width in both parts, and the last row is the drawn cell.",
        "",
        "The figures come from plain ngspice on the PDK's combined models, at tt (0.45 V, 27 C), sf_cold and fs_cold "
        "(0.45 V, 0 C), sf at 0.45 V and 70 C, and ff_hot (0.55 V, 70 C):",
        "- read SNM is the side of the largest square in the smaller butterfly lobe, with the wordline and both bitlines at VDD;",
        f"- the mismatch columns are the mean and sigma of the read SNM over {SAMPLES} fixed-seed samples at tt, for the rows of the first part and the drawn cell;",
        "- the read current flows from a bitline held at VDD into a cell holding 0, at fs_cold;",
        f"- the bitline is the drain load of {ROWS} cells, {WIRE_CAP * 1e15:.0f} fF of wire, and the drains of one write driver and one precharge, "
        "each measured at fs_cold from the current into it while its node falls by 100 mV over 1 us, with the bitline contact "
        "of every pass device shared between mirrored cells;",
        "- the development time is that bitline over the read current, per mV of split;",
        f"- the write time runs from the wordline rising to Q falling below QB at fs_cold, in a column of {ROWS} cells with its wire, "
        "precharge, sense amplifier and write driver, with WDEN and the wordline rising together;",
        f"- read over leak is the read current at ff_hot over the leakage of {UNSELECTED} unselected cells into the same bitline;",
        "- the last column is the current of 256 idle cells from VDD and both bitlines at ff_hot, 0.55 V.",
        "",
        "## Cell L",
        "",
        header, rule,
    ]
    lines += [row(item, f"L = {item['pass'][1]:.2f}") for item in lengths]
    lines += [row(drawn, "drawn cell"), "", "## Pull-up against pass width", "", header, rule]
    lines += [row(item, f"pull-up {index + 1}") for index, item in enumerate(trade)]
    lines += [row(drawn, "drawn cell")]
    lines += [
        "",
        "## Observations",
        "",
        f"- The drawn cell has {drawn['snm']['sf_cold'] * 1e3:.1f} mV of read SNM at sf_cold and {drawn['snm']['sf_hot'] * 1e3:.1f} mV "
        f"at sf and 70 C, against the specification's 45 mV. Its write takes {figure(drawn['write_ns'], none='longer than the transient')} ns "
        f"at fs_cold, and the write driver takes BL below 10% of VDD {figure(drawn['bitline_low_ns'])} ns after WDEN rises. "
        f"With BL forced to 0 the cell alone flips in {figure(drawn['forced_write_ns'])} ns.",
        f"- Its bitline at fs_cold is {drawn['cells_load'] * 1e15:.1f} fF of cells, {WIRE_CAP * 1e15:.0f} fF of wire, "
        f"{periphery['driver'] * 1e15:.1f} fF of write driver and {periphery['precharge'] * 1e15:.1f} fF of precharge, "
        f"so its {drawn['read_fs'] * 1e9:.2f} nA of read current needs {drawn['ns_per_mv']:.1f} ns per mV of split, before the sense amplifier's own load.",
        "- A stronger pull-up raises the read SNM at sf_cold and slows the write at fs_cold, and a wider pass does the reverse. "
        "The pull-up also sets most of the leakage at ff_hot, so the leakage budget caps how strong it can be.",
    ]
    if fastest:
        lines.append(f"- Among the rows of the second part with at least 55 mV at sf_cold and at 70 C and at most 25 nA for 256 cells, "
                     f"the fastest write is {fastest['write_ns']:.0f} ns (pass {size(fastest['pass'])}, pull-up {size(fastest['pull_up'])}).")
    else:
        lines.append("- No row of the second part has at least 55 mV at sf_cold and at 70 C with at most 25 nA for 256 cells.")
    lines += [
        f"- The read current stays above {min(item['read_to_leak'] for item in rows):.0f} times the leakage of {UNSELECTED} cells at ff_hot.",
        "",
        "![Read SNM against L, and the pull-up trade](snm_vs_l.png)",
        "",
    ]
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    lengths = [item for item in rows if item["part"] == "length"]
    for corner, marker in (("tt", "o"), ("sf_cold", "s"), ("fs_cold", "^")):
        left.plot([item["pass"][1] for item in lengths], [item["snm"][corner] * 1e3 for item in lengths], marker=marker, label=corner)
    left.axhline(45, color="black", linestyle="--", linewidth=0.8, label="limit")
    left.set_xlabel("pass and pull-down L (um)")
    left.set_ylabel("read SNM (mV)")
    left.set_ylim(bottom=0)

    for pull_up in PULL_UPS:
        group = [item for item in rows if item["part"] == "pull_up" and item["pull_up"] == pull_up and item["write_ns"] is not None]
        right.plot([item["write_ns"] for item in group], [item["snm"]["sf_cold"] * 1e3 for item in group], marker="o",
                   label=f"pull-up {pull_up[0]:g} / {pull_up[1]:g} x {pull_up[2]}")
    drawn = rows[-1]
    if drawn["write_ns"] is not None:
        right.plot([drawn["write_ns"]], [drawn["snm"]["sf_cold"] * 1e3], marker="*", markersize=12, color="black", linestyle="none", label="drawn cell")
    right.axhline(45, color="black", linestyle="--", linewidth=0.8)
    right.set_xlabel("write at fs_cold (ns), pass wider to the left")
    right.set_ylabel("read SNM at sf_cold (mV)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "sweep_l"), help="folder for decks and logs")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for cell_sweep.md and snm_vs_l.png")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        rows, periphery = sweep(Path(args.work), args.jobs)
    except (SweepError, snm.CurveError) as error:
        print(f"sweep_l.py: {error}", file=sys.stderr)
        return 1
    doc = Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "cell_sweep.md").write_text(note(rows, periphery))
    plot(rows, doc / "snm_vs_l.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
