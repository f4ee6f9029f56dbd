"""Tests of the logic flow's report parsing."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "logic_flow.py"
spec = importlib.util.spec_from_file_location("logic_flow", SCRIPT)
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

# Cut from a timing report of the routed selector at the slow corner
TIMING = """[INFO ORD-0030] Using 1 thread(s).
design: 60 cells, die 60.00 x 60.00 um
section: checks
section: setup
Startpoint: rail_ok (input port clocked by clk)
Endpoint: r36$_DFFE_NN0P_ (recovery check against falling-edge clock clk)
Path Group: asynchronous
Path Type: max
-------------------------------------------------------------
             4.3766   data required time
            -3.1137   data arrival time
-------------------------------------------------------------
             1.2629   slack (MET)


Startpoint: wake$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: wake (output port clocked by clk)
Path Group: clk
Path Type: max
-------------------------------------------------------------
             1.8000   data required time
            -1.9109   data arrival time
-------------------------------------------------------------
            -0.1109   slack (VIOLATED)


section: hold
Startpoint: count[0]$_DFF_NN0_ (falling edge-triggered flip-flop clocked by clk)
Endpoint: count[0]$_DFF_NN0_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
-------------------------------------------------------------
             4.1807   data required time
            -4.7753   data arrival time
-------------------------------------------------------------
             0.5946   slack (MET)


section: end
"""

DRC = """violation type: Short
\tsrcs: net12 net17
\tbbox = ( 20.4, 31.6 ) - ( 20.6, 31.8 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VDD
\tbbox = ( 8.1, 12.2 ) - ( 8.3, 12.3 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_known_report_gives_its_slacks():
    print("slow-corner report with a violated output path")
    slacks = logic_flow.parse_timing(TIMING)
    assert slacks["setup_slack_ns"] == pytest.approx(-0.1109, abs=1e-6)
    assert slacks["hold_slack_ns"] == pytest.approx(0.5946, abs=1e-6)


def test_worst_corner_in_either_order():
    print("two corners, each worst in one slack, in both orders")
    slow = {"setup_slack_ns": 0.1775, "hold_slack_ns": 0.6052}
    fast = {"setup_slack_ns": 0.9724, "hold_slack_ns": 0.1603}
    expected = {"setup_slack_ns": 0.1775, "hold_slack_ns": 0.1603}
    assert logic_flow.worst_corner([slow, fast]) == expected
    assert logic_flow.worst_corner([fast, slow]) == expected


def test_no_corner_fails():
    print("no corner timed")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_corner([])


def test_missing_report_fails(tmp_path):
    print("timing report that was never written")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_report(tmp_path / "timing_slow.rpt")


@pytest.mark.parametrize(
    "old, new",
    [
        ("-0.1109   slack (VIOLATED)", "-0.11O9   slack (VIOLATED)"),
        ("-0.1109   slack (VIOLATED)", "0.1109   slack (VIOLATED)"),
        ("section: hold\n", ""),
        ("section: end\n", ""),
        ("section: checks\n", "section: checks\nWarning: There are 2 unconstrained endpoints.\n"),
        ("design:", "[WARNING STA-0337] port 'flag' not found.\ndesign:"),
    ],
)
def test_garbled_timing_report_fails(old, new):
    print(f"timing report with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_timing(TIMING.replace(old, new))


def test_section_without_paths_fails():
    print("hold section with no paths")
    hold = TIMING.index("section: hold\n") + len("section: hold\n")
    end = TIMING.index("section: end")
    text = TIMING[:hold] + "No paths found.\n" + TIMING[end:]
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_timing(text)


def test_drc_count():
    print("two listed violations against the log's final count")
    assert logic_flow.parse_drc(DRC, ROUTE_LOG) == 2
    print("clean route with an empty report")
    assert logic_flow.parse_drc("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize(
    "report, log",
    [
        (DRC, ""),
        ("", ROUTE_LOG),
        (DRC, ROUTE_LOG.replace("= 2.", "= 0.")),
        ("bbox on Layer met1\n", ROUTE_LOG),
    ],
)
def test_drc_mismatch_fails(report, log):
    print("DRC report and log that disagree or can't be read")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc(report, log)


def test_antenna_count():
    print("last antenna check clean")
    assert logic_flow.parse_antennas("", ROUTE_LOG) == 0
    print("last antenna check with 1 net and 2 pins")
    log = ROUTE_LOG + "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
    assert logic_flow.parse_antennas("Net: net7\n", log) == 2


@pytest.mark.parametrize(
    "report, log",
    [
        ("", ""),
        ("Net: net7\n", ROUTE_LOG),
        ("", ROUTE_LOG + "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"),
        ("Net: net7\n", ROUTE_LOG + "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"),
    ],
)
def test_antenna_mismatch_fails(report, log):
    print("antenna report and log that disagree or can't be read")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_antennas(report, log)


def test_corner_liberty_from_config():
    print("Liberty names of both corners from the flow's config")
    config = logic_flow.DESIGN_CONFIG.read_text()
    files = logic_flow.corner_liberty(config)
    assert files == {
        "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
        "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    }
    print("config without its fast corner")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.corner_liberty(config.replace("FAST_LIB_FILES", "FAST_LIBS"))
