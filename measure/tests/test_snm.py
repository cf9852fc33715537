import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))
import snm  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "snm.py"
VDD = 0.45
POINTS = 201
HEADER = " v-sweep           v(xcell.q)        v(xcell.qb)      \n"
FAMILY_HEADER = " v-sweep           v(bl)             v(xcell.q)        v(xcell.qb)      \n"


# SYNTHETIC CURVES
# Ideal inverters that switch at a fixed input give rectangular lobes. With Q switching at
# a and QB at b, the lobe with Q low is min(a, VDD - b) on a side and the lobe with Q high
# min(VDD - a, b). Each step falls across one sweep step, so a side can read up to 2.25 mV long.

def step_curves(q_step, qb_step, q_high=VDD):
    sweep = np.linspace(0, 1, POINTS)
    forced = sweep * VDD
    forced_q = np.column_stack([sweep, forced, np.where(forced <= q_step + 1e-12, VDD, 0.0)])
    forced_qb = np.column_stack([sweep, np.where(forced <= qb_step + 1e-12, q_high, 0.0), forced])
    return forced_q, forced_qb


def write_table(path, table, header=HEADER):
    path.write_text(header + "".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in table))
    return path


def write_pair(folder, name, q_step, qb_step):
    forced_q, forced_qb = step_curves(q_step, qb_step)
    return write_table(folder / f"{name}_q.dat", forced_q), write_table(folder / f"{name}_qb.dat", forced_qb)


def write_family(folder, name, q_step, qb_step, offset, levels=21):
    """Write curves whose Q-high level is BL + offset, so the state with Q high is lost once BL falls below q_step - offset."""
    rows_q, rows_qb = [], []
    for bitline in np.linspace(VDD, 0, levels):
        forced_q, forced_qb = step_curves(q_step, qb_step, q_high=min(VDD, bitline + offset))
        level = np.full((POINTS, 1), bitline)
        rows_q.append(np.hstack([forced_q[:, :1], level, forced_q[:, 1:]]))
        rows_qb.append(np.hstack([forced_qb[:, :1], level, forced_qb[:, 1:]]))
    return (write_table(folder / f"{name}_q.dat", np.vstack(rows_q), FAMILY_HEADER),
            write_table(folder / f"{name}_qb.dat", np.vstack(rows_qb), FAMILY_HEADER))


def brute_force(q_path, qb_path):
    """Largest square in each lobe by direct search over corners, a different method from snm.butterfly."""
    forced_q, forced_qb = np.loadtxt(q_path, skiprows=1), np.loadtxt(qb_path, skiprows=1)
    f = lambda x: np.interp(x, forced_q[:, 1], forced_q[:, 2])
    g = lambda y: np.interp(y, forced_qb[:, 2], forced_qb[:, 1])
    sides = np.linspace(0, VDD, 4501)
    grid = np.linspace(0, VDD, 1501)
    # Q low: lower-left corner on the forced-QB curve, upper-right corner under the forced-Q curve
    q_low = max(sides[sides + y <= f(g(y) + sides)].max(initial=0) for y in grid)
    # Q high: lower-left corner on the forced-Q curve, upper-right corner left of the forced-QB curve
    q_high = max(sides[sides + x <= g(f(x) + sides)].max(initial=0) for x in grid)
    return q_low, q_high


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# KNOWN SQUARES

@pytest.mark.parametrize("q_step, qb_step, q_low, q_high", [
    (0.2475, 0.2925, 0.1575, 0.2025),
    (0.2925, 0.2475, 0.2025, 0.1575),
])
def test_step_butterfly(tmp_path, q_step, qb_step, q_low, q_high):
    first, second = write_pair(tmp_path, "read", q_step, qb_step)
    lobes = snm.butterfly(snm.load_curve(first), snm.load_curve(second))
    assert lobes[0] == pytest.approx(q_low, abs=2.5e-3)
    assert lobes[1] == pytest.approx(q_high, abs=2.5e-3)
    assert snm.snm(first, second) == pytest.approx(0.1575, abs=2.5e-3)


@pytest.mark.parametrize("q_step, qb_step", [(0.2475, 0.2925), (0.2925, 0.2475)])
def test_swapped_curves(tmp_path, q_step, qb_step):
    first, second = write_pair(tmp_path, "read", q_step, qb_step)
    forward = snm.butterfly(snm.load_curve(first), snm.load_curve(second))
    backward = snm.butterfly(snm.load_curve(second), snm.load_curve(first))
    assert backward == pytest.approx(forward, abs=1e-12)
    assert snm.snm(second, first) == pytest.approx(0.1575, abs=2.5e-3)


def test_simulated_butterfly_against_brute_force():
    q_path, qb_path = CASES / "snm_sf_cold_read_q.dat", CASES / "snm_sf_cold_read_qb.dat"
    expected = brute_force(q_path, qb_path)
    found = snm.butterfly(snm.load_curve(q_path), snm.load_curve(qb_path))
    assert found == pytest.approx(expected, abs=1e-3)
    assert snm.snm(qb_path, q_path) == pytest.approx(min(expected), abs=1e-3)
    assert 0.03 < min(found) < 0.08


def test_closed_lobe_reads_zero(tmp_path):
    sweep = np.linspace(0, 1, POINTS)
    forced = sweep * VDD
    # Both curves lie on the line Q + QB = VDD, so no lobe is open on either side
    first = write_table(tmp_path / "flat_q.dat", np.column_stack([sweep, forced, VDD - forced]))
    second = write_table(tmp_path / "flat_qb.dat", np.column_stack([sweep, VDD - forced, forced]))
    assert snm.snm(first, second) == 0.0


# WRITE TRIP

def test_write_trip(tmp_path):
    first, second = write_family(tmp_path, "write", 0.2475, 0.2925, offset=0.1)
    # The state with Q high survives while BL + 0.1 > 0.2475, and the levels are 22.5 mV apart
    assert snm.write_trip(first, second) == pytest.approx(0.1475, abs=0.0115)
    assert snm.write_trip(second, first) == pytest.approx(0.1475, abs=0.0115)


def test_unwritable_cell(tmp_path):
    first, second = write_family(tmp_path, "write", 0.2475, 0.2925, offset=0.3)
    assert snm.write_trip(first, second) is None


# COMMAND LINE

def full_run(folder):
    write_pair(folder, "read", 0.2475, 0.2925)
    write_pair(folder, "hold", 0.2025, 0.2475)
    write_family(folder, "write", 0.2475, 0.2925, offset=0.1)


def test_script_prints_figures(tmp_path):
    full_run(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["read_snm_mv"] == pytest.approx(157.5, abs=2.5)
    assert found["hold_snm_mv"] == pytest.approx(202.5, abs=2.5)
    assert found["write_trip_mv"] == pytest.approx(147.5, abs=11.5)


def test_script_fails_when_unwritable(tmp_path):
    full_run(tmp_path)
    write_family(tmp_path, "write", 0.2475, 0.2925, offset=0.3)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "write_trip_mv" not in done.stdout


# BROKEN INPUT

def broken_run(tmp_path, damage):
    full_run(tmp_path)
    path = tmp_path / "read_qb.dat"
    path.write_text(damage(path.read_text()))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    return done


def test_truncated_rows(tmp_path):
    broken_run(tmp_path, lambda text: "".join(text.splitlines(keepends=True)[:120]))


def test_truncated_last_rows(tmp_path):
    broken_run(tmp_path, lambda text: "".join(text.splitlines(keepends=True)[:-8]))


def test_truncated_line(tmp_path):
    broken_run(tmp_path, lambda text: text[: len(text) // 2])


def test_truncated_family(tmp_path):
    full_run(tmp_path)
    path = tmp_path / "write_q.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: 1 + 10 * POINTS]))
    assert run_script(tmp_path).returncode != 0


def test_garbled_number(tmp_path):
    broken_run(tmp_path, lambda text: text.replace("e-01", "e-0l", 1))


def test_garbled_bytes(tmp_path):
    full_run(tmp_path)
    path = tmp_path / "read_q.dat"
    data = bytearray(path.read_bytes())
    data[400:420] = bytes(range(200, 220))
    path.write_bytes(bytes(data))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_row(tmp_path):
    def drop(text):
        lines = text.splitlines(keepends=True)
        return "".join(lines[:50] + lines[51:])
    broken_run(tmp_path, drop)


def test_missing_file(tmp_path):
    full_run(tmp_path)
    (tmp_path / "hold_q.dat").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_no_folder():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_same_node_forced_twice(tmp_path):
    first, _ = write_pair(tmp_path, "read", 0.2475, 0.2925)
    with pytest.raises(snm.CurveError):
        snm.snm(first, first)


def test_swapped_columns(tmp_path):
    first, second = write_pair(tmp_path, "read", 0.2475, 0.2925)
    first.write_text(first.read_text().replace("v(xcell.q) ", "v(xcell.x) ", 1))
    with pytest.raises(snm.CurveError):
        snm.snm(first, second)
