"""Tests of the trim command bench's decks."""

import importlib.util
import math
import pathlib
import re

import pytest

from dinrex import trim

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "dc_trim.py"
spec = importlib.util.spec_from_file_location("dc_trim", SCRIPT)
dc_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_trim)


def window_of(deck):
    """Return the tran stop and the measured window's start in us."""
    stop = float(re.search(r"(?m)^tran \S+ (\S+)u ", deck)[1])
    start = float(re.search(r"(?m)^meas tran rail_mean avg v\(vdd\) from=(\S+)u ", deck)[1])
    return start, stop


def test_high_reading_presets_trimmed_rail():
    # code 10 is six steps down: 1.0436 * (1 - 6 * 3.5/520) = 1.00146 V
    print("reading 43.6 mV high")
    code, rail_v = dc_trim.trimmed_start(1.0436)
    assert code == 10
    assert rail_v == pytest.approx(1.00146, abs=1e-5)


def test_low_reading_presets_trimmed_rail():
    # code 21 is five steps up: 0.965 * (1 + 5 * 3.5/520) = 0.99748 V
    print("reading 35 mV low")
    code, rail_v = dc_trim.trimmed_start(0.965)
    assert code == 21
    assert rail_v == pytest.approx(0.99748, abs=1e-5)


def test_trimmed_deck_carries_the_preset():
    print("trimmed deck at code 10")
    deck = dc_trim.deck_text("trimmed", "header.spice", "cells.spice", 10,
                             dc_trim.TRIMMED_WINDOW, 1.0014615)
    assert re.search(r"(?m)^\.param preset_vdd = 1\.001462$", deck)
    assert deck.index("benches/settled.inc") < deck.index("preset_vdd")
    assert ".param trim_code = 10" in deck


def test_reading_deck_keeps_corner_rail():
    print("reading deck at code 16")
    deck = dc_trim.deck_text("reading", "header.spice", "cells.spice", 16, dc_trim.READING_WINDOW)
    assert "preset_vdd" not in deck
    assert re.search(r"(?m)^\.param preset_vcon = \{tt_vcon\}$", deck)
    assert deck.index("benches/settled.inc") < deck.index("preset_vcon")
    assert window_of(deck) == pytest.approx((0.9, 0.9 + 32 / 144), abs=1e-4)


def test_trimmed_window_after_three_time_constants():
    print("trimmed window")
    deck = dc_trim.deck_text("trimmed", "header.spice", "cells.spice", 16, dc_trim.TRIMMED_WINDOW, 1.0)
    start, stop = window_of(deck)
    assert dc_trim.LOOP_TAU_US == pytest.approx(0.3)
    assert start == pytest.approx(0.9)
    assert (stop - start) * 144 == pytest.approx(32, abs=1e-3)
    assert stop < 1.2


@pytest.mark.parametrize("rail_v", [math.nan, math.inf, "1.0", True, 0.0, -1.0, 2.0])
def test_garbled_rail_preset_fails(rail_v):
    with pytest.raises(ValueError):
        dc_trim.deck_text("trimmed", "header.spice", "cells.spice", 16, dc_trim.TRIMMED_WINDOW, rail_v)


@pytest.mark.parametrize("code", [-1, 32, 16.0, "16", None])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        dc_trim.deck_text("reading", "header.spice", "cells.spice", code, dc_trim.READING_WINDOW)


def test_window_out_of_order_fails():
    with pytest.raises(ValueError):
        dc_trim.deck_text("reading", "header.spice", "cells.spice", 16, (2.0, 1.5, 1.0))


@pytest.mark.parametrize("reading_v", [math.nan, None, 1.3])
def test_unusable_reading_gives_no_start(reading_v):
    with pytest.raises(ValueError):
        dc_trim.trimmed_start(reading_v)


def test_missing_identity_fails():
    print("log without the probed draws")
    with pytest.raises(SystemExit):
        dc_trim.identity("sample identity:\nvrail = 1.0\n")


def test_missing_rail_figure_fails():
    print("log of an unsettled rail")
    with pytest.raises(SystemExit):
        dc_trim.reading_of("window drift 3.2 mV\nrail unsettled\n", "trimmed run")


def test_header_without_temperature_fails():
    with pytest.raises(SystemExit):
        dc_trim.header_at(".param vdd=1.0\n.param amp=1.45\n", 27, 1.45)
