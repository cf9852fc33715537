#!/usr/bin/env python3
"""Sweep of the bitcell's NMOS gate length: read SNM, read current, leakage and write time at the cell's corners."""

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
PULL_DOWN_RATIO = 4 / 3       # pull-down width over pass width, as in the cell
DIFFUSION = 0.29              # contacted diffusion length of every device in the cell
BITLINE_CAP = 30e-15
SENSE_MARGIN = 0.02
WORDLINE_PULSE = 500e-9
UNSELECTED = 15
ROWS = 16
RAMP = (1e-6, 2e-6, 0.1)      # start, end and fall of the BL ramp that measures a cell's drain load
FORCE_GAIN = 1                # siemens, as in bench/snm.sp
SAMPLES = 20
SEED = 11

CORNERS = {
    "tt": ("tt", 0.45, 27),
    "sf_cold": ("sf", 0.45, 0),
    "fs_cold": ("fs", 0.45, 0),
    "ff_hot": ("ff", 0.55, 70),
}


class SweepError(Exception):
    pass


# CELL VARIANTS

def cell_text():
    text = (ROOT / "spice" / "bitcell.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+bitcell\b.*?^\.ends\b.*?$", text)
    if not body:
        raise SweepError("spice/bitcell.spice holds no subcircuit bitcell")
    return body[0]


def sized(line, width, length):
    for key, value in (("w", width), ("l", length), ("ad", width * DIFFUSION), ("as", width * DIFFUSION),
                       ("pd", 2 * (width + DIFFUSION)), ("ps", 2 * (width + DIFFUSION))):
        line, count = re.subn(rf"(?i)(\s{key}=)[^\s$]+", rf"\g<1>{value:.4g}", line)
        if count != 1:
            raise SweepError(f"device line without exactly one {key}=: {line.strip()}")
    return line


def variant(name, length, pass_width):
    """The cell with its pass and pull-down devices at one L, and the pull-ups as drawn."""
    lines = []
    for line in cell_text().splitlines():
        if re.match(r"(?i)\s*xna", line):
            line = sized(line, pass_width, length)
        elif re.match(r"(?i)\s*xnd", line):
            line = sized(line, pass_width * PULL_DOWN_RATIO, length)
        lines.append(line)
    return re.sub(r"(?i)^\.subckt\s+bitcell\b", f".subckt {name}", "\n".join(lines), count=1)


def drawn_sizes():
    sizes = {}
    for role, pattern in (("pass", r"xna"), ("pull_down", r"xnd")):
        match = re.search(rf"(?im)^\s*{pattern}\S*\s.*?\sw=(\S+)\s+l=(\S+)", cell_text())
        if not match:
            raise SweepError(f"no {role} device in spice/bitcell.spice")
        sizes[role] = (float(match[1]), float(match[2]))
    return sizes


# DECKS

def deck(corner, cells, mismatch=False):
    """One deck for every cell: butterfly, read current, leakage and a long write at fs_cold."""
    process, vdd, temp = CORNERS[corner]
    copies = SAMPLES if mismatch else 1
    lines = [f"* bitcell sweep at {corner}", f".lib {LIBRARY} {process}{'_mm' if mismatch else ''}",
             f".temp {temp}", f".param vdd={vdd}", f".option seed={SEED}",
             "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
             "bwl wl 0 v=v(wordline)*{vdd}", "vwordline wordline 0 dc 1",
             "vsweep sweep 0 0", "vforceq forceq 0 1", "vforceqb forceqb 0 0",
             "vwrite blw 0 pwl(0 {vdd} 100n {vdd} 101n 0)", "vwrite_wl wlw 0 pwl(0 0 100n 0 101n {vdd})"]
    start, end, fall = RAMP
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
                  f"vload{index} load{index} 0 pwl(0 {{vdd}} {start} {{vdd}} {end} {{vdd-{fall}}})",
                  f"xc{index} load{index} blb 0 vdd 0 {name}"]
        states += [f"v(xr{index}.q)=0", f"v(xr{index}.qb)={{vdd}}", f"v(xl{index}.q)=0", f"v(xl{index}.qb)={{vdd}}",
                   f"v(xw{index}.q)={{vdd}}", f"v(xw{index}.qb)=0", f"v(xc{index}.q)={{vdd}}", f"v(xc{index}.qb)=0"]
        currents += [f"i(vread{index})", f"i(vleak{index})", f"i(vleakb{index})", f"i(vsupply{index})",
                     f"v(xw{index}.q)", f"v(xw{index}.qb)", f"i(vload{index})"]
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


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", done.stdout + done.stderr):
        raise SweepError(f"ngspice failed in {folder}, see run.log")


def table(path, first):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[0] != first:
        raise SweepError(f"{path} has no {first} column")
    try:
        return np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SweepError(f"{path} is not numeric") from None


# FIGURES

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


def currents(folder, count):
    data = table(folder / "tran.dat", "time")
    time = data[:, 0]
    window = (time > 2e-6) & (time < 3e-6)
    start, end, fall = RAMP
    still = (time > start / 2) & (time < start)
    ramp = (time > start + 0.1 * (end - start)) & (time < end - 0.1 * (end - start))
    figures = []
    for index in range(count):
        base = 1 + 7 * index
        read, leak, leakb, supply, q, qb, ramp_current = (data[:, base + offset] for offset in range(7))
        flipped = np.where(q < qb)[0]
        figures.append({
            "read": -read[window].mean(),
            "bitline_leak": -leak[window].mean(),
            "cell_leak": -(leak + leakb + supply)[window].mean(),
            "write_ns": (time[flipped[0]] - 100e-9) * 1e9 if len(flipped) else None,
            "drain_load": (ramp_current[ramp].mean() - ramp_current[still].mean()) * (end - start) / fall,
        })
    return figures


def widths(work):
    """Pass width at each L that gives the target read current at fs_cold.

    The current is scaled from a trial cell near the final size, because narrow nfet_01v8 devices
    carry less current per um than wide ones."""
    cells = [(f"trial{index}", variant(f"trial{index}", length, TRIAL_WIDTH)) for index, length in enumerate(LENGTHS)]
    simulate(work / "trial", deck("fs_cold", cells))
    trial = currents(work / "trial", len(LENGTHS))
    return [math.ceil(TRIAL_WIDTH * TARGET_READ / figure["read"] / 0.25) * 0.25 for figure in trial]


def sweep(work, jobs):
    pass_widths = widths(work)
    cells = [(f"cell{index}", variant(f"cell{index}", length, width)) for index, (length, width) in enumerate(zip(LENGTHS, pass_widths))]
    cells.append(("drawn", re.sub(r"(?i)^\.subckt\s+bitcell\b", ".subckt drawn", cell_text(), count=1)))

    runs = {corner: (work / corner, deck(corner, cells)) for corner in CORNERS}
    runs["mismatch"] = (work / "mismatch", deck("tt", cells, mismatch=True))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for outcome in [pool.submit(simulate, *run) for run in runs.values()]:
            outcome.result()

    results = {corner: {"snm": read_snm(work / corner, len(cells)), "currents": currents(work / corner, len(cells))} for corner in CORNERS}
    samples = read_snm(work / "mismatch", len(cells), SAMPLES)
    drawn = drawn_sizes()
    rows = []
    for index in range(len(cells)):
        if index < len(LENGTHS):
            pass_size = (pass_widths[index], LENGTHS[index])
            pull_down = (pass_widths[index] * PULL_DOWN_RATIO, LENGTHS[index])
        else:
            pass_size, pull_down = drawn["pass"], drawn["pull_down"]
        fs, ff = results["fs_cold"]["currents"][index], results["ff_hot"]["currents"][index]
        rows.append({
            "pass": pass_size, "pull_down": pull_down,
            "snm": {corner: results[corner]["snm"][index][0] for corner in ("tt", "sf_cold", "fs_cold")},
            "mean": float(np.mean(samples[index])), "sigma": float(np.std(samples[index], ddof=1)),
            "read_fs": fs["read"], "develop_ns": BITLINE_CAP * SENSE_MARGIN / fs["read"] * 1e9,
            "column_load": ROWS * fs["drain_load"],
            "read_to_leak": ff["read"] / (UNSELECTED * ff["bitline_leak"]),
            "leak_pa": ff["cell_leak"] * 1e12, "write_ns": fs["write_ns"],
        })
    return rows


# REPORT

def note(rows):
    def size(device):
        width, length = device
        return f"{width:.2f} / {length:.2f}"

    def row(item, label):
        snm_mv = " | ".join(f"{item['snm'][corner] * 1e3:.1f}" for corner in ("tt", "sf_cold", "fs_cold"))
        write = f"{item['write_ns']:.0f}" if item["write_ns"] is not None else "no flip in 2.9 us"
        area = item["pass"][0] * item["pass"][1] + item["pull_down"][0] * item["pull_down"][1]
        return (f"| {label} | {size(item['pass'])} | {size(item['pull_down'])} | {area:.2f} | {snm_mv} | "
                f"{item['mean'] * 1e3:.1f} / {item['sigma'] * 1e3:.1f} | {item['read_fs'] * 1e9:.2f} | {item['develop_ns']:.0f} | "
                f"{item['column_load'] * 1e15:.0f} | "
                f"{item['read_to_leak']:.0f} | {item['leak_pa']:.1f} | {write} |")

    weakest = {min(item["snm"], key=item["snm"].get) for item in rows}
    worst = min(rows[:-1], key=lambda item: min(item["snm"].values()))
    worst_corner = min(worst["snm"], key=worst["snm"].get)
    drawn = rows[-1]
    fastest = min((item["write_ns"] for item in rows if item["write_ns"] is not None), default=math.inf)
    drawn_write = f"{drawn['write_ns']:.0f} ns" if drawn["write_ns"] is not None else "no flip within the transient"
    lines = [
        "# Sweep of cell L",
        "",
        "This note is generated by `make sweep-l` (`python3 measure/sweep_l.py`), so edit the script rather than the note.",
        "",
        "The sweep sets the pass and pull-down devices of spice/bitcell.spice to one gate length L and keeps the "
        "pull-ups as drawn. At each L the pass device is widened, in steps of 0.25 um, until the read current at "
        f"fs_cold reaches {TARGET_READ * 1e9:.0f} nA, and the pull-down is {PULL_DOWN_RATIO:.3g} of the pass width, as in the drawn cell. "
        "The last row is the drawn cell itself, whose pass and pull-down lengths differ.",
        "",
        "The figures come from plain ngspice on the PDK's combined models, at tt (0.45 V, 27 C), sf_cold and fs_cold "
        "(0.45 V, 0 C) and ff_hot (0.55 V, 70 C):",
        "- read SNM is the side of the largest square in the smaller butterfly lobe, with the wordline and both bitlines at VDD;",
        f"- the mismatch columns are the mean and sigma of the read SNM over {SAMPLES} fixed-seed samples at tt;",
        "- the read current flows from a bitline held at VDD into a cell holding 0, at fs_cold;",
        f"- the development time is {BITLINE_CAP * 1e15:.0f} fF times {SENSE_MARGIN * 1e3:.0f} mV over that current;",
        f"- the drain load is what {ROWS} idle cells add to a bitline, from the current into one cell's BL as it falls by {RAMP[2] * 1e3:.0f} mV, "
        "with each drain drawn whole (shared contacts between mirrored cells take off part of the junction);",
        f"- read over leak is the read current at ff_hot over the leakage of {UNSELECTED} unselected cells into the same bitline;",
        "- the cell leakage is the current of one idle cell from VDD and both bitlines at ff_hot, 0.55 V;",
        "- the write time is from the wordline rising, with BL at 0 V, to Q falling below QB at fs_cold.",
        "",
        "## Results",
        "",
        "| L or cell | pass W / L (um) | pull-down W / L (um) | pass + pull-down W x L (um2) | read SNM tt (mV) | sf_cold (mV) | fs_cold (mV) | "
        "mean / sigma at tt (mV) | read current fs_cold (nA) | 20 mV on 30 fF (ns) | drain load of 16 cells, fs_cold (fF) | "
        "read over leak, ff_hot | cell leakage ff_hot (pA) | write time fs_cold (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(item, f"L = {item['pass'][1]:.2f}") for item in rows[:-1]]
    lines += [row(drawn, "drawn cell")]
    lines += [
        "",
        "## Observations",
        "",
        f"- The lowest read SNM of every row is at {' and '.join(sorted(weakest))}. The sweep's lowest "
        f"is {worst['snm'][worst_corner] * 1e3:.1f} mV, at L = {worst['pass'][1]:.2f} um, and the drawn cell has "
        f"{min(drawn['snm'].values()) * 1e3:.1f} mV against the specification's 45 mV.",
        f"- {ROWS} drawn cells load a bitline with {drawn['column_load'] * 1e15:.0f} fF before wire, sense amplifier, precharge and write driver, "
        f"so at fs_cold the split reaches {SENSE_MARGIN * 1e3:.0f} mV after {drawn['column_load'] * SENSE_MARGIN / drawn['read_fs'] * 1e9:.0f} ns or more. "
        "Read current and drain load both grow with the pass width, so a wider cell does not shorten it.",
        f"- {'No row' if fastest > WORDLINE_PULSE * 1e9 else 'Not every row'} writes within a {WORDLINE_PULSE * 1e9:.0f} ns wordline at fs_cold. "
        f"The fastest flips after {fastest:.0f} ns and the drawn cell after {drawn_write}.",
        f"- The read current stays above {min(item['read_to_leak'] for item in rows):.0f} times the leakage of {UNSELECTED} cells at ff_hot, "
        f"and 256 drawn cells leak {drawn['leak_pa'] * 256e-3:.1f} nA there.",
        "",
        "![Read SNM against L](snm_vs_l.png)",
        "",
    ]
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    lengths = [item["pass"][1] for item in rows[:-1]]
    for corner, marker in (("tt", "o"), ("sf_cold", "s"), ("fs_cold", "^")):
        axes.plot(lengths, [item["snm"][corner] * 1e3 for item in rows[:-1]], marker=marker, label=corner)
    axes.axhline(45, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("pass and pull-down L (um)")
    axes.set_ylabel("read SNM (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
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
        rows = sweep(Path(args.work), args.jobs)
    except (SweepError, snm.CurveError) as error:
        print(f"sweep_l.py: {error}", file=sys.stderr)
        return 1
    doc = Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "cell_sweep.md").write_text(note(rows))
    plot(rows, doc / "snm_vs_l.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
