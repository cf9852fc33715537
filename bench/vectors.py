#!/usr/bin/env python3
"""Writes the access sequences of the benches as PWL sources, and the stored words as .ic lines, for tests/cases."""
import os
import sys
from random import Random

PERIOD = 2e-6
HIGH = 1.4e-6  # access phase, 70% of the cycle; precharge takes the rest
START = 2e-6  # CLK rise of cycle 0
WIDTH = 16
ROWS = 16
CHECKERBOARD = 0x5555
STORED = 0x9A5C
SEED = 1616
ACCESSES = 110
SPACING = 50  # write-to-read spacing t_WR of 100 us in cycles, counted from the CLK rise of the write


def complement(value):
    return value ^ 0xFFFF


# SEQUENCES

def pattern():
    """Checkerboard and inverse on every word, each read after other data, then a lone 1 walked down column 0."""
    cycles = []
    for inverse in (False, True):
        words = {}
        for word in range(ROWS):
            data = CHECKERBOARD if word % 2 == 0 else complement(CHECKERBOARD)
            words[word] = complement(data) if inverse else data
            cycles.append(("write", word, words[word]))
        cycles += [("read", word, words[word]) for word in range(ROWS)]
    # only the words that hold a 1 in column 0 need clearing
    for word in range(ROWS):
        if words[word] & 1:
            words[word] = 0x0000
            cycles.append(("write", word, 0x0000))
    for word in range(ROWS):
        other = (word + 1) % ROWS
        cycles += [("write", word, 0x0001), ("read", other, words[other]), ("read", word, 0x0001),
                   ("write", word, 0x0000)]
        words[word] = 0x0000
    return cycles


def access():
    """Two reads whose Q moves the whole way, each after the other word's data and at the spacing after its own write."""
    idle = [("idle",)] * (SPACING - 2)
    return [("write", 5, 0xFFFF), ("write", 10, 0x0000)] + idle + [("read", 5, 0xFFFF), ("read", 10, 0x0000)]


def power():
    """Every write flips its word, and reads of opposite data follow writes of other data, so every access swings the bitlines and Q."""
    flipped, steady_one, steady_two = 3, 12, 6
    data = CHECKERBOARD
    cycles = [("write", flipped, data), ("write", steady_one, data), ("write", steady_two, complement(data))]
    for _ in range(2):
        cycles += [("write", flipped, complement(data)), ("read", steady_one, data),
                   ("write", flipped, data), ("read", steady_two, complement(data))]
    return cycles


def random():
    """Fixed-seed mix on the whole macro: every word written first, then reads and writes at random."""
    rng = Random(SEED)
    stored, written, cycles = {}, {}, []

    def store(word, data):
        stored[word] = data
        written[word] = len(cycles)
        cycles.append(("write", word, data))

    def readable(word, cycle):
        return cycle - written[word] >= SPACING

    for word in rng.sample(range(ROWS), ROWS):
        store(word, rng.getrandbits(WIDTH))

    # Until the first word has waited SPACING cycles, only writes can follow.
    kinds = ["write"] * max(SPACING - ROWS, 0)
    rest = ACCESSES - ROWS - len(kinds)
    reads = min(ACCESSES // 2, rest)
    tail = ["read"] * reads + ["write"] * (rest - reads)
    rng.shuffle(tail)
    kinds += tail

    planned = None
    for position, kind in enumerate(kinds):
        cycle = len(cycles)
        if kind == "read" and planned is None:
            previous = cycles[-1][2]
            candidates = [word for word in range(ROWS) if readable(word, cycle) and stored[word] != previous]
            due = [word for word in candidates if cycle - written[word] == SPACING]
            if candidates:
                planned = rng.choice(due if due and rng.random() < 0.6 else candidates)
        if kind == "read" and planned is not None:
            cycles.append(("read", planned, stored[planned]))
            planned = None
            continue

        # a read with no word ready becomes a write
        word = rng.randrange(ROWS)
        following = kinds[position + 1] if position + 1 < len(kinds) else None
        inverse = [other for other in range(ROWS) if other != word and readable(other, cycle + 1)]
        if following == "read" and inverse and rng.random() < 1 / 3:
            # the read that follows finds every bitline written the other way
            planned = rng.choice(inverse)
            data = complement(stored[planned])
        elif rng.random() < 0.5:
            data = complement(stored[word])
        else:
            data = rng.getrandbits(WIDTH)
        store(word, data)
    return cycles


def makeup(cycles):
    """Counts of the mix, and a failure for any read that breaks the spacing or misses its word."""
    stored, written = {}, {}
    counts = {"reads": 0, "writes": 0, "spaced": 0, "other": 0, "inverse": 0, "flips": 0}
    previous = None
    for cycle, (kind, word, data) in enumerate(cycles):
        if kind == "write":
            counts["writes"] += 1
            counts["flips"] += word in stored and data == complement(stored[word])
            stored[word], written[word] = data, cycle
        else:
            if word not in stored or data != stored[word]:
                sys.exit(f"cycle {cycle} reads word {word}, which does not hold 0x{data:04X}")
            if cycle - written[word] < SPACING:
                sys.exit(f"cycle {cycle} reads word {word} {cycle - written[word]} cycles after its write")
            counts["reads"] += 1
            counts["spaced"] += cycle - written[word] == SPACING
            counts["other"] += data != previous
            counts["inverse"] += data == complement(previous)
        previous = data
    return counts


def stored_word(word):
    """Even words hold STORED and odd words its complement, so reads that alternate parity flip every bitline."""
    return STORED if word % 2 == 0 else complement(STORED)


# Even and odd words alternate, in an order that is neither ascending nor a fixed stride.
READ_BACK = [0, 9, 4, 13, 2, 11, 6, 15, 8, 1, 12, 5, 10, 3, 14, 7]


def retention():
    """From the stored words and the decayed sleep state: sleep, wake, then every word read back."""
    cycles = [("sleep",)] * 2 + [("idle",)]
    cycles += [("read", word, stored_word(word)) for word in READ_BACK]
    return cycles


# FILE WRITERS

EDGE = 10e-9
INPUTS = ["sleep", "clk", "we", "read"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(WIDTH)]


def events(cycles, period, high):
    """Each input's level at every change, as (time, {net: level}); inputs change at the CLK fall before their cycle."""
    rows = []
    state = {name: 0 for name in INPUTS + ["check"] + [f"expect{bit}" for bit in range(WIDTH)]}

    def set_word(prefix, value):
        for bit in range(WIDTH):
            state[f"{prefix}{bit}"] = (value >> bit) & 1

    for cycle, access in enumerate(cycles):
        kind = access[0]
        state["sleep"] = 1 if kind == "sleep" else 0
        state["read"] = 1 if kind == "read" else 0
        if kind in ("write", "read"):
            state["we"] = 1 if kind == "write" else 0
            for bit in range(4):
                state[f"a{bit}"] = (access[1] >> bit) & 1
            if kind == "write":
                set_word("d", access[2])
        state["clk"] = 0
        rows.append((0.0 if cycle == 0 else START + (cycle - 1) * period + high, dict(state)))
        # the expected word is judged from the CLK rise of its read onwards
        state["check"] = 1 if kind == "read" else 0
        set_word("expect", access[2] if kind == "read" else 0)
        state["clk"] = 1 if kind in ("write", "read") else 0
        rows.append((START + cycle * period, dict(state)))
    state["clk"] = 0
    rows.append((START + (len(cycles) - 1) * period + high, dict(state)))
    return rows


def write(name, cycles, folder, period=PERIOD, high=HIGH, notes=()):
    """PWL sources on the *_src nets at the VIO swing, and the expected word on check and expect0..15 at 1 V."""
    rows = events(cycles, period, high)
    lines = [f"* Generated by bench/vectors.py ({name}); do not edit by hand.",
             f"* {len(cycles)} cycles of {period * 1e6:g} us, CLK high for {high * 1e6:g} us, edges of {EDGE * 1e9:g} ns."]
    lines += [f"* {note}" for note in notes]
    nets = [(net, f"{net}_src", "{vio}") for net in INPUTS]
    nets += [("check", "check", "1")] + [(f"expect{bit}", f"expect{bit}", "1") for bit in range(WIDTH)]
    for net, node, high_level in nets:
        points, level = [], None
        for time, state in rows:
            if level is None:
                points.append((0.0, state[net]))
            elif state[net] != level:
                points += [(time, level), (time + EDGE, state[net])]
            level = state[net]
        if len(points) == 1:
            lines.append(f"v{net} {node} 0 {high_level if points[0][1] else 0}")
            continue
        pairs = [f"{time:.6g} {high_level if value else 0}" for time, value in points]
        lines.append(f"v{net} {node} 0 pwl(" + " ".join(pairs[:8]))
        lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(8, len(pairs), 8)]
        lines[-1] += ")"
    with open(os.path.join(folder, f"{name}_sources.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_stored(folder, instance="xdut"):
    """The stored words as .ic lines on every cell's Q and QB, for decks that start from a long sleep."""
    lines = ["* Generated by bench/vectors.py (stored words); do not edit by hand.",
             "* Even words hold 0x%04X and odd words 0x%04X; bit c of a word is column c." % (STORED, complement(STORED))]
    for row in range(ROWS):
        nodes = []
        for column in range(WIDTH):
            one = (stored_word(row) >> column) & 1
            cell = f"{instance}.xarray.xrow{row}.xcell{column}"
            nodes.append(f"v({cell}.q)={{{'vdd' if one else '0'}}} v({cell}.qb)={{{'0' if one else 'vdd'}}}")
        for half in (nodes[:8], nodes[8:]):
            lines.append(".ic " + " ".join(half))
    with open(os.path.join(folder, "stored_words.ic"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "tests/cases"
    sequences = {"pattern": pattern(), "access": access(), "retention": retention()}
    if len(sequences["pattern"]) != 136:
        sys.exit(f"the pattern must hold 136 accesses, not {len(sequences['pattern'])}")
    for name, cycles in sequences.items():
        write(name, cycles, folder)

    mix = random()
    if len(mix) != ACCESSES:
        sys.exit(f"the random mix must hold {ACCESSES} accesses, not {len(mix)}")
    counts = makeup(mix)
    if counts["other"] != counts["reads"]:
        sys.exit("every read of the random mix must follow other data")
    for key, meaning in (("spaced", "reads at the spacing"), ("inverse", "reads after inverse data"),
                         ("flips", "writes that flip every bit")):
        if not counts[key]:
            sys.exit(f"the random mix holds no {meaning}")
    write("random", mix, folder, notes=[
        f"Seed {SEED}, write-to-read spacing {SPACING} cycles.",
        f"{counts['reads']} reads, each after other data, {counts['spaced']} at the spacing and "
        f"{counts['inverse']} after the inverse word.",
        f"{counts['writes']} writes, {counts['flips']} of them flipping every bit of their word."])
    # the power row is judged at 1 MHz
    write("power", power(), folder, period=1e-6, high=0.7e-6)
    write_stored(folder)


if __name__ == "__main__":
    main()
