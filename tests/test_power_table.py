"""Tests of the power bench's metered top level and its readings."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "power_table.py"
spec = importlib.util.spec_from_file_location("power_table", SCRIPT)
power_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_table)

CELLS = """.subckt latch rf trip
+ vcon vdd vss
.ends
.subckt driver trip gate vmax vdd vss
.ends
.subckt switch rf gate out vdd vss
.ends
"""

TOP = """.subckt top rfp vdd vdd_ctl vss
XCDEC vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
xlat_up rfp trip vcon vdd_ctl vss latch size=2
xdrv_up trip gate vmax
+ vdd vss driver
xsw_up rfp gate vdd vdd vss switch
.ends
"""


def test_ports_join_continuation_lines():
    print("latch ports over two lines")
    ports = power_table.subckt_ports(CELLS)
    assert ports["latch"] == ["rf", "trip", "vcon", "vdd", "vss"]
    assert ports["switch"] == ["rf", "gate", "out", "vdd", "vss"]


def test_meter_goes_in_the_vdd_port_only():
    print("switch has out and vdd on the rail; only vdd is metered")
    top, meters = power_table.metered_top(TOP, power_table.subckt_ports(CELLS))
    lines = top.splitlines()
    assert meters == ["xlat_up", "xdrv_up", "xsw_up"]
    assert "xlat_up rfp trip vcon vdd_xlat_up vss latch size=2" in lines
    assert "vm_xlat_up vdd_ctl vdd_xlat_up 0" in lines
    assert "xsw_up rfp gate vdd vdd_xsw_up vss switch" in lines
    assert "vm_xsw_up vdd vdd_xsw_up 0" in lines
    assert "xdrv_up trip gate vmax vdd_xdrv_up vss driver" in lines
    assert any(line.startswith("XCDEC vdd vss sky130_fd_pr__cap_mim_m3_1") for line in lines)


def test_unknown_block_fails():
    print("a block with no subcircuit")
    with pytest.raises(power_table.PowerError, match="no subcircuit"):
        power_table.metered_top("xtimer clk vdd vss window_timer\n", power_table.subckt_ports(CELLS))


def test_wrong_net_count_fails():
    print("a driver instance with a net missing")
    with pytest.raises(power_table.PowerError, match="4 nets"):
        power_table.metered_top("xdrv_up trip gate vdd vss driver\n", power_table.subckt_ports(CELLS))


def test_groups_add_both_halves():
    print("latches 30 + 12 uA, rail 1.0 V, sense 5 uW, clock 2 uW, vdd_ctl 50 uA")
    values = {"xlat_up_a": 30e-6, "xlat_dn_a": 12e-6, "xsw_up_a": 4e-6,
              "sense_w": 5e-6, "clock_w": 2e-6, "ctl_a": 50e-6, "rail_v": 1.0}
    figures = power_table.table(values, ["xlat_up", "xlat_dn", "xsw_up"])
    assert figures["latches_ua"] == pytest.approx(42.0)
    assert figures["switch_ports_ua"] == pytest.approx(4.0)
    assert figures["control_uw"] == pytest.approx(57.0)


def test_block_outside_every_group_fails():
    print("a metered block that no group names")
    values = {"xnew_a": 1e-6, "sense_w": 0, "clock_w": 0, "ctl_a": 0, "rail_v": 1.0}
    with pytest.raises(power_table.PowerError, match="xnew"):
        power_table.table(values, ["xnew"])


def test_readings_parse_and_garbled_fails():
    print("a measured current, then a garbled and a missing one")
    log = ("xlat_up_a           =  3.000000e-05 from=  8.888900e-07 to=  1.555560e-06\n"
           "rail_v              =  9.980000e-01 from=  8.888900e-07 to=  1.555560e-06\n")
    values = power_table.read_values(log, ["xlat_up_a", "rail_v"])
    assert values == {"xlat_up_a": 3e-05, "rail_v": 0.998}
    with pytest.raises(power_table.PowerError, match="garbled"):
        power_table.read_values("ctl_a = nan(x)\n", ["ctl_a"])
    with pytest.raises(power_table.PowerError, match="found 0"):
        power_table.read_values(log, ["ctl_a"])
