#!/usr/bin/env python3
"""Dinrex trim: one reading at 27 C, then the trimmed rail at the corner."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinrex import trim  # noqa: E402

READING_TEMP = 27
READING_AMP = 1.45

# Measurement windows in us from the presets, as (start, middle, stop)
# The loop's slow tail decays with about 0.3 us (whole circuit at tt, VCON
# preset 60 mV from its settled value). Both runs start from presets and
# still wait three such time constants. Their 32 RF cycles split into two
# halves of whole pulse periods at every rate.
RF_PERIOD_US = 1 / 144
LOOP_TAU_US = 0.3
WAIT_US = 3 * LOOP_TAU_US
READING_WINDOW = (WAIT_US, WAIT_US + 16 * RF_PERIOD_US, WAIT_US + 32 * RF_PERIOD_US)
TRIMMED_WINDOW = READING_WINDOW

# Devices whose mismatch draws identify the sample in both logs
PROBES = [
    "@m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]",
    "@m.xdut.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]",
]

DECK = """Dinrex {part}
.include {header}
.include {netlist}
.param trim_code = {code}
.include {root}/benches/settled.inc
{presets}iload vdd 0 100u
.control
set num_threads=1
save vdd xdut.r144 xdut.r36 xdut.r18
tran 50p {stop} 0 50p
meas tran vdd_first avg v(vdd) from={start} to={middle}
meas tran vdd_second avg v(vdd) from={middle} to={stop}
meas tran rail_mean avg v(vdd) from={start} to={stop}
let drift_mv = 1000*abs(vdd_second - vdd_first)
echo "sample identity:"
print {probes}
echo "window drift $&drift_mv mV"
if drift_mv gt 1
  echo "rail unsettled"
else
  let vrail = rail_mean
  print vrail
end
.endc
.end
"""


def header_at(header_text, temp, amp):
    """Return the corner header with its temperature and amplitude replaced."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", header_text)
    text, amps = re.subn(r"(?m)^\.param amp=.*$", f".param amp={amp}", text)
    if temps != 1 or amps != 1:
        raise SystemExit("dc_trim: the corner header has no single .temp and amp line")
    return text


def deck_text(part, header, netlist, code, window, rail_v=None):
    """Return a whole-circuit deck measuring over window; rail_v presets the rail."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < trim.CODES:
        raise ValueError(f"trim code is not one of 0 to {trim.CODES - 1}: {code!r}")
    start, middle, stop = window
    if not 0 < start < middle < stop:
        raise ValueError(f"window is not in order: {window!r}")

    # Preset the rail only when asked, else settled.inc takes the corner's vdd.
    # The reading runs at 27 C and 1.45 V, so its VCON starts from the tt row.
    presets = ""
    if rail_v is None:
        presets = ".param preset_vcon = {tt_vcon}\n"
    else:
        if isinstance(rail_v, bool) or not isinstance(rail_v, (int, float)) or not 0.5 < rail_v < 1.5:
            raise ValueError(f"rail preset is not a voltage near 1 V: {rail_v!r}")
        presets = f".param preset_vdd = {rail_v:.6f}\n"

    return DECK.format(part=part, header=header, netlist=netlist, code=code, root=ROOT,
                       probes=" ".join(PROBES), presets=presets, start=f"{start:.6g}u",
                       middle=f"{middle:.6g}u", stop=f"{stop:.6g}u")


def trimmed_start(reading_v):
    """Return the code for a code-16 reading and the rail that the code implies."""
    code = trim.pick_code(reading_v)
    return code, trim.setting(reading_v, code)


def simulate(work, part, header, netlist, code, window, rail_v=None):
    """Run one whole-circuit deck and return its log."""
    deck = work / f"{part}.sp"
    log = work / f"{part}.log"
    deck.write_text(deck_text(part, header, netlist, code, window, rail_v))
    print(f"dc_trim: running {part} at code {code} to {window[2]:.3f} us", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"dc_trim: ngspice failed in {part}, see {log}")
    return log.read_text()


def reading_of(log_text, part):
    """Return the rail's mean from a log, or stop when the run printed none."""
    try:
        return trim.parse_reading(log_text, "vrail")
    except ValueError as error:
        raise SystemExit(f"dc_trim: the {part} gave no rail figure ({error})") from None


def identity(log_text):
    """Return the probed mismatch draws as printed in a log."""
    values = []
    for line in log_text.splitlines():
        if line.startswith("@m."):
            values.append(line.split("=")[1].strip())
    if len(values) != len(PROBES):
        raise SystemExit("dc_trim: the sample identity is missing from a log")
    return values


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Read the untrimmed rail at 27 C and 1.45 V
    reading_header = work / "header_reading.spice"
    reading_header.write_text(header_at(header_path.read_text(), READING_TEMP, READING_AMP))
    reading_log = simulate(work, "reading", reading_header, netlist, trim.CENTRE_CODE, READING_WINDOW)
    reading_v = reading_of(reading_log, "reading")

    # Pick the code and the rail it implies
    try:
        code, rail_v = trimmed_start(reading_v)
    except ValueError as error:
        raise SystemExit(f"dc_trim: no code for the reading ({error})") from None
    print(f"dc_trim: {corner} reading {reading_v:.4f} V at code 16 gives code {code}, "
          f"rail preset {rail_v:.4f} V")

    # Continue the same sample at the corner with that code
    trimmed_log = simulate(work, "trimmed", header_path, netlist, code, TRIMMED_WINDOW, rail_v)
    trimmed_v = reading_of(trimmed_log, "trimmed run")

    first, second = identity(reading_log), identity(trimmed_log)
    print(f"dc_trim: mismatch draws, reading {' '.join(first)}; trimmed {' '.join(second)}")
    if first != second:
        raise SystemExit("dc_trim: the two runs are not the same sample")

    print(f"untrimmed_mv = {1000 * abs(reading_v - trim.TARGET_V):.3f}")
    print(f"code = {code}")
    print(f"error_mv = {1000 * abs(trimmed_v - trim.TARGET_V):.3f}")


if __name__ == "__main__":
    main()
