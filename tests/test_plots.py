"""Tests of the datasheet plot readers."""

import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "doc" / "plots" / "make_plots.py"
spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def write_wrdata(path, axis, *traces):
    lines = []
    for index, point in enumerate(axis):
        fields = []
        for trace in traces:
            fields += [f"{point:.10e}", f"{trace[index]:.10e}"]
        lines.append(" " + "  ".join(fields) + " ")
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_pairs_read_by_name(tmp_path):
    print("two vectors on one time axis")
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, 1.0 + time * 1e6, 0.5 - time * 1e6)
    axis, wave = make_plots.read_wrdata(path, ("vdd", "vcon"))
    assert axis == pytest.approx(time)
    assert wave["vdd"][-1] == pytest.approx(1.001)
    assert wave["vcon"][-1] == pytest.approx(0.499)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(make_plots.PlotError, match="missing"):
        make_plots.read_wrdata(tmp_path / "absent.txt", ("vdd",))


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-12 nan?\n")
    with pytest.raises(make_plots.PlotError, match="not a row of numbers"):
        make_plots.read_wrdata(path, ("vdd",))


def test_wrdata_wrong_column_count_fails(tmp_path):
    print("one vector written, two expected")
    path = tmp_path / "wave.txt"
    write_wrdata(path, np.linspace(0, 1, 5), np.ones(5))
    with pytest.raises(make_plots.PlotError, match="columns"):
        make_plots.read_wrdata(path, ("vdd", "wake"))


def test_wrdata_truncated_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(make_plots.PlotError, match="fewer than two rows"):
        make_plots.read_wrdata(path, ("vdd",))


def test_printed_value_read_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pce_pct = 2.2300000000e+01\nvcon_v = 7.1e-01\n")
    assert make_plots.read_printed(log, "pce_pct") == pytest.approx(22.3)


def test_printed_value_absent_fails(tmp_path):
    print("regulate printed no figure")
    log = tmp_path / "run.log"
    log.write_text("regulate: the rail moved between the window's halves, so no figure is printed\n")
    with pytest.raises(make_plots.PlotError, match="prints no pce_pct"):
        make_plots.read_printed(log, "pce_pct")


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ntrim_step,7.2\n")
    with pytest.raises(make_plots.PlotError, match="columns"):
        make_plots.read_values(path)


def test_crossing_known_answer():
    # sen is 0.6 of the supply, so it passes 0.6 V at exactly 1.0 V
    supply = np.arange(0.8, 1.2 + 1e-9, 0.5e-3)
    assert make_plots.crossing(supply, 0.6 * supply, 0.6) == pytest.approx(1.0, abs=1e-9)
    assert make_plots.crossing(supply, 0.3 * supply + 0.3, 0.6) == pytest.approx(1.0, abs=1e-9)


def test_crossing_absent_fails():
    supply = np.linspace(0.8, 1.2, 81)
    with pytest.raises(make_plots.PlotError):
        make_plots.crossing(supply, 0.4 * supply, 0.6)
    with pytest.raises(make_plots.PlotError):
        make_plots.crossing(supply, 0.7 + 0 * supply, 0.6)


def test_largest_step_in_both_orders():
    print("steps of 7 and 3 mV, then reversed")
    step, code = make_plots.largest_step(np.array([1.000, 1.007, 1.010]))
    assert step == pytest.approx(0.007)
    assert code == 0
    step, code = make_plots.largest_step(np.array([1.010, 1.007, 1.000]))
    assert step == pytest.approx(0.007)
    assert code == 1


def test_pulse_rate_known_answers():
    # wake high every other RF cycle reads 72 MHz, wake always high 144 MHz
    cycle = 1 / 144e6
    sample = np.arange(10000)
    time = sample * cycle / 50
    rail = np.full_like(time, 0.98)
    alternate = np.where(sample // 50 % 2 == 0, 0.98, 0.0)
    _, rate = make_plots.pulse_rate(time, alternate, rail, 8 * cycle)
    assert rate == pytest.approx(72, abs=1)
    _, rate = make_plots.pulse_rate(time, rail.copy(), rail, 8 * cycle)
    assert rate == pytest.approx(144, abs=1e-6)


def test_pulse_rate_short_trace_fails():
    time = np.linspace(0, 1e-9, 20)
    with pytest.raises(make_plots.PlotError, match="shorter"):
        make_plots.pulse_rate(time, np.ones(20), np.ones(20), 1e-8)


def test_moving_average_known_answer():
    # a 0 to 1 V square wave at 144 MHz averages to 0.5 V over eight cycles
    cycle = 1 / 144e6
    sample = np.arange(4000)
    time = sample * cycle / 40
    square = np.where(sample // 20 % 2 == 0, 1.0, 0.0)
    _, mean = make_plots.moving_average(time, square, 8 * cycle)
    assert mean == pytest.approx(0.5, abs=0.02)


def write_values(path, text):
    path.write_text("row,where,value,unit,netlist\n" + text)
    return make_plots.read_values(path)


def test_figure_read_at_its_place(tmp_path):
    values = write_values(tmp_path / "values.csv",
                          "efficiency,tt amp=1.3,29.186,%,schematic\nefficiency,tt amp=1.6,21.442,%,schematic\n")
    assert make_plots.figure_at(values, "efficiency", "tt amp=1.6") == pytest.approx(21.442)
    assert make_plots.figure_at(values, "efficiency", "tt amp=1.3") == pytest.approx(29.186)


def test_figure_absent_or_garbled_fails(tmp_path):
    print("a row missing, a place missing, a value that is not a number")
    values = write_values(tmp_path / "values.csv", "startup_time,tt,2.1,us,schematic\ntrim_step,tt,n/a,mV,schematic\n")
    with pytest.raises(make_plots.PlotError, match="no row startup_peak"):
        make_plots.figure_at(values, "startup_peak", "tt")
    with pytest.raises(make_plots.PlotError, match="not at ss_0c_rf1v3"):
        make_plots.figure_at(values, "startup_time", "ss_0c_rf1v3")
    with pytest.raises(make_plots.PlotError, match="n/a"):
        make_plots.figure_at(values, "trim_step", "tt")


def test_netlist_label(tmp_path):
    netlists = tmp_path / "netlists"
    with pytest.raises(make_plots.PlotError, match="no netlists"):
        make_plots.netlist_label(tmp_path)
    netlists.mkdir()
    (netlists / "ota.schematic.spice").write_text("")
    assert make_plots.netlist_label(tmp_path) == "schematic"
    (netlists / "delay_latch.spice").write_text("")
    assert make_plots.netlist_label(tmp_path) == "extracted core"
