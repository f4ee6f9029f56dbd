"""Trim code selection from one untrimmed reading."""

import math

CODES = 32
CENTRE_CODE = 16
TARGET_V = 1.0

# Each code adds one segment to the upper leg, so the output moves by the
# segment over the whole string at code 16 (0.67 %) a code.
SEGMENT_OHM = 3.5e3
UPPER_LEG_OHM = 200e3
LOWER_LEG_OHM = 320e3
STEP_RATIO = SEGMENT_OHM / (UPPER_LEG_OHM + LOWER_LEG_OHM)


def pick_code(reading_v, target_v=TARGET_V, step_ratio=STEP_RATIO):
    """Return the trim code that brings a rail read at code 16 nearest target_v.

    The rail scales as reading_v * (1 + step_ratio * (code - 16)). A reading
    that is missing, not a finite positive voltage, or outside what the 32
    codes can correct raises ValueError.
    """
    if isinstance(reading_v, bool) or not isinstance(reading_v, (int, float)):
        raise ValueError(f"reading is not a number: {reading_v!r}")
    if not math.isfinite(reading_v) or reading_v <= 0:
        raise ValueError(f"reading is not a positive voltage: {reading_v!r}")

    # Solve for the code, then round to the nearest one
    exact = CENTRE_CODE + (target_v / reading_v - 1) / step_ratio
    code = round(exact)
    if code < 0 or code >= CODES:
        raise ValueError(
            f"reading {reading_v:.4f} V needs code {exact:.1f}, outside 0 to {CODES - 1}")
    return code


def setting(reading_v, code, step_ratio=STEP_RATIO):
    """Return the rail expected at a code, from the code-16 reading."""
    return reading_v * (1 + step_ratio * (code - CENTRE_CODE))


def parse_reading(text, name="vrail"):
    """Return the value of `name = number` in an ngspice log, or raise ValueError."""
    values = []
    for line in text.splitlines():
        left, sep, right = line.partition("=")
        if sep and left.strip() == name:
            token = right.split()[0] if right.split() else ""
            try:
                values.append(float(token))
            except ValueError:
                raise ValueError(f"garbled reading line: {line.strip()!r}") from None
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    return values[0]
