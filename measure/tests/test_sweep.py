import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))
import sweep_l  # noqa: E402
from sweep_l import SweepError  # noqa: E402


# WRITE CROSSING
# Q falls linearly from 0.45 V to 0 over 1 us and QB rises from 0 to 0.3 V, so they meet at
# 0.45 - 0.45 t = 0.3 t, t = 0.6 us.

def ramps(points=1001):
    time = np.linspace(0, 1e-6, points)
    return time, 0.45 * (1 - time / 1e-6), 0.3 * time / 1e-6


def test_crossing_known():
    time, q, qb = ramps()
    assert sweep_l.crossing(time, q, qb, 0) == pytest.approx(0.6e-6, rel=1e-3)


def test_crossing_swapped_curves():
    # QB starts below Q, so with the roles swapped the first point already counts
    time, q, qb = ramps()
    assert sweep_l.crossing(time, qb, q, 0.1e-6) == pytest.approx(0.1e-6, abs=2e-9)


def test_crossing_respects_start():
    time, q, qb = ramps()
    assert sweep_l.crossing(time, q, qb, 0.8e-6) == pytest.approx(0.801e-6, abs=2e-9)


def test_crossing_none():
    time, q, _ = ramps()
    assert sweep_l.crossing(time, q, np.full_like(time, -0.1), 0) is None


def test_crossing_garbled():
    time, q, qb = ramps()
    with pytest.raises(SweepError):
        sweep_l.crossing(time[::-1], q, qb, 0)
    with pytest.raises(SweepError):
        sweep_l.crossing(time, q[:-5], qb, 0)


# DRAIN LOAD
# A node of 50 fF falling by 100 mV over 1 us draws 5 nA out of it, on top of a 1 nA leak.

def ramp_current(capacitance, leak=1e-9):
    time = np.linspace(0, 3e-6, 3001)
    start, end, fall = sweep_l.RAMP
    current = np.full_like(time, leak)
    current[(time > start) & (time < end)] -= capacitance * fall / (end - start)
    return time, current


def test_ramp_capacitance_known():
    assert sweep_l.ramp_capacitance(*ramp_current(50e-15)) == pytest.approx(50e-15, rel=1e-6)


def test_ramp_capacitance_ordered():
    small, large = sweep_l.ramp_capacitance(*ramp_current(20e-15)), sweep_l.ramp_capacitance(*ramp_current(80e-15))
    assert large == pytest.approx(4 * small, rel=1e-6)


def test_ramp_capacitance_sign():
    # a current that charges the node while it is said to fall reads as a negative capacitance
    time, current = ramp_current(50e-15, leak=0)
    assert sweep_l.ramp_capacitance(time, -current) < 0


def test_ramp_capacitance_short_transient():
    time, current = ramp_current(50e-15)
    keep = time < 0.9e-6
    with pytest.raises(SweepError):
        sweep_l.ramp_capacitance(time[keep], current[keep])


# DEVELOPMENT

def test_development_known():
    # 100 fF on 5 nA is 20 ns per mV
    assert sweep_l.development([60e-15, 10e-15, 30e-15], 5e-9) * 1e6 == pytest.approx(20)


def test_development_rejects_no_current():
    with pytest.raises(SweepError):
        sweep_l.development([60e-15], 0)


# TABLES

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads(tmp_path):
    data = sweep_l.table(write(tmp_path / "a.dat", " time v(a) \n 0 1 \n 1e-9 2 \n"), "time", 2)
    assert data.shape == (2, 2)


@pytest.mark.parametrize("text", [
    " time v(a) \n 0 1 \n 1e-9 \n",            # truncated row
    " time v(a) \n 0 1 \n 1e-9 x \n",          # garbled number
    " v-sweep v(a) \n 0 1 \n 1e-9 2 \n",       # wrong scale
    " time v(a) \n 0 1 \n",                    # one row only
    " time v(a) \n 0 1 \n 1e-9 nan \n",        # not finite
])
def test_table_fails(tmp_path, text):
    with pytest.raises(SweepError):
        sweep_l.table(write(tmp_path / "a.dat", text), "time", 2)


def test_table_missing(tmp_path):
    with pytest.raises(SweepError):
        sweep_l.table(tmp_path / "none.dat", "time")


# CELL VARIANTS

def test_variant_pull_up_fingers():
    text = sweep_l.variant("probe", (7.0, 0.75), (7.0, 0.6), (0.8, 0.2, 3))
    pull_ups = [line for line in text.splitlines() if line.lstrip().lower().startswith("xpu")]
    assert len(pull_ups) == 6
    assert all(" w=0.8 " in line and " l=0.2 " in line for line in pull_ups)
    assert sum(" Q QB VDD " in line for line in pull_ups) == 3


def test_variant_shares_bitline_drain():
    text = sweep_l.variant("probe", (8.0, 0.75), (8.0, 0.5))
    passes = [line for line in text.splitlines() if line.lstrip().lower().startswith("xna")]
    assert passes and all(" ad=1.16 " in line and " as=2.32 " in line and " pd=8.29 " in line for line in passes)
