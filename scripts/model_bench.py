#!/usr/bin/env python3
"""Dinrex model benches: block readings, then the loop model."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinrex import model, trim  # noqa: E402

RAIL_V = 1.0
LOAD_A = 100e-6
STEP_LOADS_A = (8e-6, 80e-6)
REGULATION_LOADS_A = (8e-6, 20e-6, 40e-6, 60e-6, 80e-6, 100e-6)
MARGIN_LOADS_A = (8e-6, 80e-6, 100e-6)

# VCON levels of the charge bench, one RF cycle each after three at the first
# Each level is set a quarter cycle before its cycle, while the up node is low
# and its ramp precharges, so both halves of the cycle run at that level.
VCON_LEVELS = tuple(round(0.04 * i, 2) for i in range(25))
FIRST_MEASURED = 3
ON_CYCLES = FIRST_MEASURED + len(VCON_LEVELS) + 1
IDLE_CYCLES = (ON_CYCLES + 1, ON_CYCLES + 2)
STOP_CYCLES = ON_CYCLES + 3

# Frequency grids. The transient model's OTA is a one-zero, three-pole fit up
# to FIT_MAX_HZ, above the loop's crossover; the margins use the measured points.
AC_FREQ = "dec 20 10 1g"
FIT_MAX_HZ = 5e6
FIT_ORDER = (1, 3)

# The input pair runs in weak inversion, so its current saturates once the
# differential input passes about 2 n kT/q, with n about 1.5.
SLOPE_FACTOR = 1.5
DIVIDER_RATIO = 0.6
LOOP_FREQ = np.logspace(2, 9, 1401)

# Whole-circuit reference: wait 64 RF cycles from the model's own operating
# point, then read 32 in two halves.
DC_WAIT_US = 64 / 144
DC_WINDOW_US = 32 / 144

TITLE = "Dinrex model, {part}\n.include {header}\n.include {netlist}\n"


class BenchError(Exception):
    pass


# Decks

def deck(part, body, params=None, **text_values):
    """Return a block deck: the corner header, the cells, parameters and a body.

    params become .param lines, and text_values fill {name} places in the body.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = (ROOT / "benches" / "model" / body).read_text()
    for key, value in {"root": ROOT, **text_values}.items():
        text = text.replace("{" + key + "}", str(value))
    lines = "".join(f".param {key} = {value}\n" for key, value in (params or {}).items())
    return TITLE.format(part=part, header=header, netlist=netlist) + lines + text + "\n.end\n"


def run(work, part, text):
    """Run one deck in work and return its log."""
    path = work / f"{part}.sp"
    log = work / f"{part}.log"
    path.write_text(text)
    print(f"model: running {part}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", result.stdout + result.stderr):
        raise BenchError(f"ngspice failed in {part}, see {log}")
    return log.read_text()


def vcon_pwl():
    """Return the PWL points that step VCON through its levels."""
    points = [f"0 {VCON_LEVELS[0]}"]
    for j, level in enumerate(VCON_LEVELS[1:], start=1):
        t = (FIRST_MEASURED + j - 0.25) / model.RF_FREQ
        points.append(f"{t - 50e-12:.6e} {VCON_LEVELS[j - 1]}")
        points.append(f"{t:.6e} {level}")
    return " ".join(points)


def rail_cap_line():
    """Return the rail MIM's instance from the top level, renamed for a bench."""
    text = (ROOT / "spice" / "rectifier.spice").read_text()
    match = re.search(r"(?m)^XCDEC\s+\S+\s+\S+\s+(.*)$", text)
    if not match:
        raise BenchError("the rail MIM XCDEC is missing from spice/rectifier.spice")
    return f"xcap capnode 0 {match[1]}"


# Readings

def load_wrdata(path, width):
    """Return the rows of a wrdata file that must have width columns."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled ({error})") from None
    if data.shape[1] != width or data.shape[0] < 2:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, {width} expected")
    return data


def read_columns(path, count):
    """Return time and count vectors from a wrdata file."""
    data = load_wrdata(path, 2 * count)
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def integrate(t, y, start, stop):
    """Return the integral of y over [start, stop] with linear steps."""
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def crossing(t, y, level, start, stop):
    """Return the first rising crossing of level in [start, stop]."""
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    for i in inside[:-1]:
        if y[i] < level <= y[i + 1]:
            return float(t[i] + (t[i + 1] - t[i]) * (level - y[i]) / (y[i + 1] - y[i]))
    raise BenchError(f"no rising crossing of {level} V between {start:.3e} and {stop:.3e} s")


def charge_table(t, columns, rail_v):
    """Return the charge table and the comparator's delay from the charge run."""
    i_rail, forward, reverse, on, full, long, trip, rf = columns
    period = model.RF_PERIOD
    on_pc, reverse_pc, width_ns, full_flags, long_flags = [], [], [], [], []
    for j in range(len(VCON_LEVELS)):
        start = (FIRST_MEASURED + j) * period
        stop = start + period
        on_pc.append(1e12 * integrate(t, i_rail, start, stop))
        reverse_pc.append(1e12 * integrate(t, reverse, start, stop))
        width_ns.append(1e9 * integrate(t, on, start, stop))
        full_flags.append(bool(np.interp(stop - 20e-12, t, full) > rail_v / 2))
        long_flags.append(bool(np.interp(stop - 20e-12, t, long) > rail_v / 2))
    idle = [1e12 * integrate(t, i_rail, c * period, (c + 1) * period) for c in IDLE_CYCLES]

    start = FIRST_MEASURED * period
    delay = crossing(t, trip, rail_v / 2, start, start + period / 2) - \
        crossing(t, rf, rail_v, start, start + period / 2)
    table = model.ChargeTable(list(VCON_LEVELS), on_pc, reverse_pc, width_ns, full_flags,
                              long_flags, float(np.mean(idle)))
    return table, delay


def ota_dc(path):
    t, (vcon, current) = read_columns(path, 2)
    return list(t), list(vcon), float(-np.interp(RAIL_V, t, current))


def complex_columns(path, count):
    """Return frequency and complex vectors from a wrdata file of an .ac run."""
    data = load_wrdata(path, 3 * count)
    return data[:, 0], [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(count)]


def log_value(log, name):
    try:
        return trim.parse_reading(log, name)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# Blocks

def blocks_at_corner(work):
    """Simulate the blocks at this corner and return the model's readings."""
    params = dict(rail_v=RAIL_V, on_cycles=ON_CYCLES, stop_cycles=STOP_CYCLES)
    run(work, "charge", deck("charge", "charge.inc", params, vcon_pwl=vcon_pwl()))
    run(work, "selector", deck("selector", "selector.inc", dict(rail_v=RAIL_V)))
    run(work, "rail_cap", deck("rail_cap", "rail_cap.inc", rail_cap=rail_cap_line()))

    # Static transfer, then the small signal at the 100 uA operating point
    dc_run = "dc vrail 0.9 1.1 0.0005\nwrdata ota_dc.txt v(vcon) i(vrail)"
    run(work, "ota_dc", deck("ota_dc", "ota.inc", dict(rail_v=RAIL_V), runs=dc_run))
    rail_op = operating_rail(work)
    ac_runs = "\n".join([
        "ac " + AC_FREQ,
        "wrdata ota_ac.txt v(vcon)",
        "option sparse",
        "noise v(vcon) vrail " + AC_FREQ.replace("10 1g", "100 100meg"),
        "setplot noise1",
        "wrdata ota_noise.txt inoise_spectrum",
    ])
    run(work, "ota_ac", deck("ota_ac", "ota.inc", dict(rail_v=f"{rail_op:.6f}"), runs=ac_runs))
    return read_blocks(work, float(os.environ.get("SIGNOFF_TEMP", "27")), report=True)


def static_readings(work):
    """Return the charge table, comparator delay, static OTA and control current."""
    t, columns = read_columns(work / "charge_cycles.txt", 8)
    table, delay = charge_table(t, columns, RAIL_V)
    rail_dc, vcon_dc, ota_a = ota_dc(work / "ota_dc.txt")
    selector_a = -log_value((work / "selector.log").read_text(), "rail_current")
    return table, delay, rail_dc, vcon_dc, ota_a, selector_a


def operating_rail(work):
    """Return the rail at which the OTA holds the 100 uA operating VCON."""
    table, delay, rail_dc, vcon_dc, ota_a, selector_a = static_readings(work)
    first = model.Blocks(table, model.Ota(rail_dc, vcon_dc, (1.0,), (1e-6,)), 1e-9,
                         ota_a + selector_a, delay)
    vcon_op = model.operating_vcon(first, LOAD_A, 144)
    if vcon_op is None:
        raise BenchError("no VCON carries 100 uA at 144 MHz")
    return first.ota.rail_for(vcon_op)


def read_blocks(work, temp_c, report=False):
    """Return the blocks and the rail-referred noise from a folder of block runs."""
    table, delay, rail_dc, vcon_dc, ota_a, selector_a = static_readings(work)
    freq, (response,) = complex_columns(work / "ota_ac.txt", 1)
    band = freq <= FIT_MAX_HZ
    numerator, denominator = model.fit_ota(freq[band], response[band], *FIT_ORDER)
    ota = model.Ota(rail_dc, vcon_dc, numerator, denominator, tuple(freq), tuple(response))
    thermal_v = 8.617e-5 * (273.15 + temp_c)
    network = model.OtaNetwork.from_fit(numerator, denominator,
                                        2 * SLOPE_FACTOR * thermal_v / DIVIDER_RATIO)
    cap = log_value((work / "rail_cap.log").read_text(), "rail_cap_f")
    noise_f, (noise_v,) = read_columns(work / "ota_noise.txt", 1)
    blocks = model.Blocks(table, ota, cap, ota_a + selector_a, delay, network)
    if report:
        print("model: VCON (V), cycle charge (pC), reverse (pC), width (ns), full, long")
        for row in zip(table.vcon_v, table.on_pc, table.reverse_pc, table.width_ns, table.full,
                       table.long):
            print("model:   %.2f %8.4f %8.4f %6.3f %d %d" % row)
        print(f"model: idle cycle {table.idle_pc:.4f} pC, comparator delay {1e12 * delay:.1f} ps")
        print(f"model: OTA and divider {1e6 * ota_a:.2f} uA, selector {1e6 * selector_a:.2f} uA")
        print(f"model: rail MIM {1e9 * cap:.4f} nF")
        fit_error = np.abs(ota.fitted(freq[band]) / response[band] - 1).max()
        print(f"model: A(0) {ota.dc_gain:.3f}, fit within {100 * fit_error:.1f} % up to "
              f"{1e-6 * FIT_MAX_HZ:.0f} MHz; poles {1e-3 / (6.2832 * network.tau_in):.0f} kHz "
              f"(input), zero {1e-3 / (6.2832 * network.tau_z):.0f} kHz")
    return blocks, (noise_f, noise_v)


# Commands

def loop(work):
    blocks, (noise_f, noise_v) = blocks_at_corner(work)

    # Operating points, margins and ripple at each rate and load
    for load in MARGIN_LOADS_A:
        for rate in model.RATES_MHZ:
            gain = model.loop_gain(blocks, load, rate, LOOP_FREQ)
            if gain is None:
                print(f"model: {1e6 * load:.0f} uA at {rate} MHz: no operating point")
                continue
            margin, f_cross = model.phase_margin(LOOP_FREQ, gain)
            vcon = model.operating_vcon(blocks, load, rate)
            ripple = model.ripple(blocks, load, rate)
            print(f"model: {1e6 * load:.0f} uA at {rate} MHz: VCON {vcon:.3f} V, margin "
                  f"{margin:.1f} deg at {1e-3 * f_cross:.1f} kHz, ripple {1e3 * ripple:.2f} mV")
    margin, load, rate, f_cross = model.least_margin(blocks, MARGIN_LOADS_A, LOOP_FREQ)
    noise = model.rail_noise(noise_f, noise_v, f_cross)
    step = model.step_deviation(blocks, *STEP_LOADS_A)
    rail, rate_dc = model.dc_output(blocks, LOAD_A)
    code = trim.pick_code(rail)
    print(f"model: least margin at {1e6 * load:.0f} uA and {rate} MHz")

    # Load regulation, too long for the whole circuit in CI
    for load_a in REGULATION_LOADS_A:
        try:
            rail_load, rate_load = model.dc_output(blocks, load_a)
            print(f"model: load regulation, {1e6 * load_a:.0f} uA: {rail_load:.4f} V at {rate_load} MHz")
        except model.ModelError as error:
            print(f"model: load regulation, {1e6 * load_a:.0f} uA: no figure ({error})")
    print(f"model: rail noise up to {1e-3 * f_cross:.1f} kHz, estimate from .noise, "
          f"{1e6 * noise:.1f} uV rms")
    print(f"model: DC {rail:.4f} V at {rate_dc} MHz, trim code {code}, "
          f"trimmed {trim.setting(rail, code):.4f} V")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"step_dev_mv = {1e3 * step:.3f}")
    print(f"noise_uv = {1e6 * noise:.2f}")


def dc(work):
    blocks, _ = blocks_at_corner(work)
    rail, rate = model.dc_output(blocks, LOAD_A)
    vcon = model.operating_vcon(blocks, LOAD_A, rate)
    print(f"model: DC {rail:.4f} V at {rate} MHz, VCON {vcon:.3f} V")

    # Whole circuit from the model's operating point
    start, middle, stop = DC_WAIT_US, DC_WAIT_US + DC_WINDOW_US / 2, DC_WAIT_US + DC_WINDOW_US
    log = run(work, "whole", deck("whole", "whole.inc", rail=f"{rail:.5f}", vcon=f"{vcon:.4f}",
                                  start=f"{start:.6g}u", middle=f"{middle:.6g}u", stop=f"{stop:.6g}u"))
    if "rail unsettled" in log:
        raise BenchError("the whole circuit's rail moved by more than 1 mV in the window")
    transistors = log_value(log, "vrail")
    print(f"model: whole circuit {transistors:.4f} V")
    print(f"model_dc_v = {rail:.5f}")
    print(f"diff_mv = {1e3 * abs(rail - transistors):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["loop", "dc"])
    command = parser.parse_args().command
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        (loop if command == "loop" else dc)(work)
    except (BenchError, model.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
