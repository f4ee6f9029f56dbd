"""Model records"""

import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_records  # noqa: E402


def test_dc_reading_of_a_log():
    log = "model: running charge\nmodel: DC 0.9972 V at 144 MHz, trim code 16, trimmed 0.9972 V\n"
    assert model_records.dc_reading(log) == pytest.approx(0.9972)


def test_missing_or_repeated_reading_fails():
    with pytest.raises(model_records.RecordError):
        model_records.dc_reading("model: running charge\n")
    with pytest.raises(model_records.RecordError):
        model_records.dc_reading("model: DC 0.99 V at 144 MHz\nmodel: DC 0.98 V at 36 MHz\n")
    with pytest.raises(model_records.RecordError):
        model_records.dc_reading("model: DC nan V at 144 MHz\n")


def test_code_from_the_reading_is_held_over_temperature():
    # A 1 % low reading takes code 17 or 18; the same code moves every temperature alike
    code, trimmed = model_records.residues({0: 0.985, 27: 0.990, 70: 0.995})
    assert code > 16
    assert trimmed[27] == pytest.approx(1.0, abs=0.004)
    assert trimmed[0] < trimmed[27] < trimmed[70]
    with pytest.raises(model_records.RecordError):
        model_records.residues({0: 0.99, 70: 0.99})
