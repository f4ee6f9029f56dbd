"""Model bench readings"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402
from dinrex import model  # noqa: E402


def test_integral_of_a_known_current():
    # 1 mA for 1 ns is 1 pC, whatever the time steps inside
    t = np.array([0.0, 0.3e-9, 0.35e-9, 1e-9, 2e-9])
    i = np.full(t.size, 1e-3)
    assert model_bench.integrate(t, i, 0.0, 1e-9) == pytest.approx(1e-12)
    assert model_bench.integrate(t, -i, 0.5e-9, 1.5e-9) == pytest.approx(-1e-12)


def test_rising_crossing_is_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.4, 0.8, 1.2])
    assert model_bench.crossing(t, v, 0.6, 0.0, 3e-9) == pytest.approx(1.5e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossing(t, -v, 0.6, 0.0, 3e-9)


def test_wrdata_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(garbled, 1)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(narrow, 1)
    assert model_bench.read_columns(narrow, 2)[1][1][0] == 2


def test_charge_table_of_a_synthetic_run():
    # Each measured cycle carries 0.1 pC more than the one before, and the
    # idle cycles draw 0.2 pC; full is set for the first three levels only.
    period = model.RF_PERIOD
    levels = len(model_bench.VCON_LEVELS)
    t = np.linspace(0, model_bench.STOP_CYCLES * period, 40 * model_bench.STOP_CYCLES + 1)
    cycle = np.minimum(np.floor(t / period), model_bench.STOP_CYCLES - 1).astype(int)
    level = cycle - model_bench.FIRST_MEASURED
    current = np.where((level >= 0) & (level < levels), 0.1e-12 * np.maximum(level, 0) / period, 0.0)
    current = np.where(cycle >= model_bench.IDLE_CYCLES[0], -0.2e-12 / period, current)
    full = np.where((level >= 0) & (level < 3), 1.0, 0.0)
    rf = np.sin(2 * np.pi * t / period) * 1.3
    trip = np.where(np.sin(2 * np.pi * (t - 0.1e-9) / period) * 1.3 > 1.0, 1.0, 0.0)
    zeros = np.zeros(t.size)
    columns = [current, zeros, zeros, zeros, full, full, trip, rf]
    table, delay = model_bench.charge_table(t, columns, 1.0)
    assert table.on_pc[4] == pytest.approx(0.4, abs=0.01)
    assert table.on_pc[0] == pytest.approx(0.0, abs=0.01)
    assert table.idle_pc == pytest.approx(-0.2, abs=0.01)
    assert table.full[:4] == [True, True, True, False]
    assert 0 < delay < 0.3e-9
