"""Tests of the logic bench's result parsing."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "logic_bench.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

GOOD_LOG = """test: reset with the clock stopped, then running
test: 40000 random cycles
coverage: rail drops 16
result: samples 89040
result: failures 3
result: unknown_outputs 0
result: finished
"""


def test_good_log_gives_both_figures():
    print("complete log with 3 failures")
    assert logic_bench.parse(GOOD_LOG) == {"failures": 3, "unknown_outputs": 0}


def test_missing_line_fails():
    print("log without its unknown_outputs line")
    log = GOOD_LOG.replace("result: unknown_outputs 0\n", "")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_garbled_line_fails():
    print("log with a garbled failures line")
    log = GOOD_LOG.replace("result: failures 3", "result: failures x3")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_unfinished_run_fails():
    print("log cut before the testbench finished")
    log = GOOD_LOG.replace("result: finished\n", "watchdog: the run did not finish\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_repeated_line_fails():
    print("log with two failures lines")
    log = GOOD_LOG.replace("result: failures 3\n", "result: failures 0\nresult: failures 3\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)
